v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1240 -160 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1240 760 0 1 {name=p2 lab=VSS}
C {ipin.sym} -260 380 0 0 {name=p3 lab=INP}
C {ipin.sym} 260 380 0 1 {name=p4 lab=INN}
C {opin.sym} 540 240 0 0 {name=p5 lab=OUTP}
C {opin.sym} -540 240 0 1 {name=p6 lab=OUTN}
C {ipin.sym} -760 260 0 0 {name=p7 lab=VCM}
C {ipin.sym} -980 420 0 0 {name=p8 lab=IB}
N -1240 -160 1240 -160 {}
N -1240 760 1240 760 {}
N -140 290 -140 320 {}
N -140 320 -140 350 {}
N -140 410 -140 440 {}
N -180 380 -260 380 {}
N -420 -30 -420 0 {}
N -420 0 -420 30 {}
N -420 0 -280 0 {}
N -280 0 -140 0 {}
N -140 0 -140 230 {}
N -280 -30 -280 0 {}
N -420 -90 -420 -160 {}
N -280 -90 -280 -160 {}
N -420 90 -420 390 {}
N -420 450 -420 490 {}
N -420 490 -420 530 {}
N -420 590 -420 760 {}
N -420 240 -540 240 {}
N 140 290 140 320 {}
N 140 320 140 350 {}
N 140 410 140 440 {}
N 180 380 260 380 {}
N 420 -30 420 0 {}
N 420 0 420 30 {}
N 420 0 280 0 {}
N 280 0 140 0 {}
N 140 0 140 230 {}
N 280 -30 280 0 {}
N 420 -90 420 -160 {}
N 280 -90 280 -160 {}
N 420 90 420 390 {}
N 420 450 420 490 {}
N 420 490 420 530 {}
N 420 590 420 760 {}
N 420 240 540 240 {}
N -140 440 0 440 {}
N 0 440 140 440 {}
N 0 440 0 490 {}
N 0 550 0 760 {}
N -680 -30 -680 0 {}
N -680 0 -680 30 {}
N -680 90 -680 160 {}
N -680 160 -680 230 {}
N -680 290 -680 410 {}
N -680 410 -680 530 {}
N -680 -90 -680 -160 {}
N -680 590 -680 760 {}
N -680 160 -600 160 {}
N -720 260 -760 260 {}
N -830 -30 -830 0 {}
N -830 0 -830 30 {}
N -830 90 -830 160 {}
N -830 160 -830 300 {}
N -830 300 -830 530 {}
N -830 -90 -830 -160 {}
N -830 590 -830 760 {}
N -870 -60 -890 -60 {}
N -890 -60 -890 160 {}
N -890 160 -830 160 {}
N -870 60 -890 60 {}
N -1130 -30 -1130 160 {}
N -1130 160 -1130 300 {}
N -1130 300 -1130 390 {}
N -1130 450 -1130 490 {}
N -1130 490 -1130 530 {}
N -1130 -90 -1130 -160 {}
N -1130 590 -1130 760 {}
N -1170 560 -1190 560 {}
N -1190 560 -1190 300 {}
N -1190 300 -1130 300 {}
N -1170 420 -1190 420 {}
N -1020 560 -1020 480 {}
N -1020 480 -980 480 {}
N -980 530 -980 420 {}
N -980 480 -740 480 {}
N -740 480 -740 560 {}
N -740 560 -720 560 {}
N -890 480 -890 560 {}
N -890 560 -870 560 {}
N -980 590 -980 760 {}
N 740 410 800 410 {}
N 800 410 860 410 {}
N 800 410 800 450 {}
N 800 450 800 490 {}
N 1020 410 1080 410 {}
N 1080 410 1140 410 {}
N 1080 410 1080 450 {}
N 1080 450 1080 490 {}
N 800 550 800 760 {}
N 1080 550 1080 760 {}
N 740 -30 740 0 {}
N 740 0 740 200 {}
N 740 200 740 350 {}
N 1020 350 1020 200 {}
N 1020 200 880 200 {}
N 880 200 740 200 {}
N 700 -60 700 0 {}
N 700 0 740 0 {}
N 1140 -30 1140 0 {}
N 1140 0 1140 30 {}
N 1140 90 1140 160 {}
N 1140 160 1140 200 {}
N 1140 200 1140 260 {}
N 1140 260 1140 350 {}
N 860 350 860 260 {}
N 860 260 1140 260 {}
N 1100 -60 1080 -60 {}
N 1080 -60 1080 160 {}
N 1080 160 1140 160 {}
N 740 -90 740 -160 {}
N 1140 -90 1140 -160 {}
N 1140 200 1200 200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 380 0 0 {name=M1 l=0.35u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair 40/0.35 at 10.5 uA, weak inversion, L = 0.35 for low gate leakage} -100 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 260 0 0 {name=M1C l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input cascodes, gates on VDD lift the pair drains to cut gate leakage} -100 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -60 0 0 {name=MPFN l=3u w=97.5u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
T {folding 9.7 uA} -410 -52 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -60 0 0 {name=MPCN l=2u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {CMFB share 2.2 uA} -285 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 60 0 0 {name=MPKN l=2u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS cascode 1.5 uA} -410 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 420 0 0 {name=MNKN l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS cascode 1.5 uA} -410 428 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 560 0 0 {name=MNSN l=8u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink 1.5 uA, L = 8 for low noise} -410 568 0 0 0.15 0.15 {}
C {lab_wire.sym} -140 320 0 0 {name=l1 sig_type=std_logic lab=DN}
C {lab_pin.sym} -180 260 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -280 0 0 0 {name=l3 sig_type=std_logic lab=FN}
C {lab_wire.sym} -420 490 0 0 {name=l4 sig_type=std_logic lab=SN}
C {lab_pin.sym} -460 -60 0 0 {name=l5 sig_type=std_logic lab=VBP1}
C {lab_pin.sym} -320 -60 0 0 {name=l6 sig_type=std_logic lab=CMY}
C {lab_pin.sym} -460 60 0 0 {name=l7 sig_type=std_logic lab=VBP2}
C {lab_pin.sym} -460 420 0 0 {name=l8 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} -460 560 0 0 {name=l9 sig_type=std_logic lab=IB}
C {lab_pin.sym} -140 380 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 260 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 420 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 560 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 -60 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -60 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 60 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 380 0 1 {name=M2 l=0.35u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 260 0 1 {name=M2C l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -60 0 1 {name=MPFP l=3u w=97.5u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
T {folding 9.7 uA} 410 -52 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 1 {name=MPCP l=2u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {CMFB share 2.2 uA} 285 -100 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 60 0 1 {name=MPKP l=2u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS cascode 1.5 uA} 410 68 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 420 0 1 {name=MNKP l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS cascode 1.5 uA} 410 428 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 560 0 1 {name=MNSP l=8u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink 1.5 uA, L = 8 for low noise} 410 568 0 1 0.15 0.15 {}
C {lab_wire.sym} 140 320 0 1 {name=l17 sig_type=std_logic lab=DP}
C {lab_pin.sym} 180 260 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 280 0 0 1 {name=l19 sig_type=std_logic lab=FP}
C {lab_wire.sym} 420 490 0 1 {name=l20 sig_type=std_logic lab=SP}
C {lab_pin.sym} 460 -60 0 1 {name=l21 sig_type=std_logic lab=VBP1}
C {lab_pin.sym} 320 -60 0 1 {name=l22 sig_type=std_logic lab=CMY}
C {lab_pin.sym} 460 60 0 1 {name=l23 sig_type=std_logic lab=VBP2}
C {lab_pin.sym} 460 420 0 1 {name=l24 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 460 560 0 1 {name=l25 sig_type=std_logic lab=IB}
C {lab_pin.sym} 140 380 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 260 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 420 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 560 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -60 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -60 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 60 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {folding sources in weak inversion for headroom, L = 3 for flicker} -100 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 520 0 0 {name=MTAIL l=8u w=14u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 21 uA, 14 copies of the sink} 10 528 0 0 0.15 0.15 {}
C {lab_wire.sym} 0 440 0 0 {name=l33 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -40 520 0 0 {name=l34 sig_type=std_logic lab=IB}
C {lab_pin.sym} 0 520 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -60 0 0 {name=MPBA l=3u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of the folding source at 1.5 uA} -670 -52 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 60 0 0 {name=MPBAC l=2u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica cascode, gives MPBA the Vds of MPF} -670 68 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 260 0 0 {name=M1R l=0.35u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input replica at 1.5 uA} -670 268 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 560 0 0 {name=MNBA l=8u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {folding bias sink 1.5 uA} -670 568 0 0 0.15 0.15 {}
C {lab_wire.sym} -680 0 0 1 {name=l36 sig_type=std_logic lab=rep_fold}
C {lab_wire.sym} -680 410 0 1 {name=l37 sig_type=std_logic lab=rep_tail}
C {lab_pin.sym} -720 -60 0 0 {name=l38 sig_type=std_logic lab=VBP1}
C {lab_pin.sym} -720 60 0 0 {name=l39 sig_type=std_logic lab=VBP2}
C {lab_pin.sym} -600 160 0 1 {name=l40 sig_type=std_logic lab=VBP1}
C {lab_pin.sym} -680 -60 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 60 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 260 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 560 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 -60 0 0 {name=MPR1 l=2u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {triode, sets the folding source Vds near 5 Vt} -1010 -118 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 60 0 0 {name=MPR2 l=2u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of the MPK density} -1010 2 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -850 560 0 0 {name=MNBB l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink 0.75 uA} -900 600 0 0 0.15 0.15 {}
C {lab_wire.sym} -830 0 0 1 {name=l45 sig_type=std_logic lab=rep_casc}
C {lab_wire.sym} -830 300 0 1 {name=l46 sig_type=std_logic lab=VBP2}
C {lab_pin.sym} -830 -60 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -830 60 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -830 560 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1150 -60 0 0 {name=MPBC l=3u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {source 0.75 uA} -1120 -52 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1150 420 0 0 {name=MNR2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of the MNK density} -1120 428 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1150 560 0 0 {name=MNR1 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {triode, sets the sink Vds near 0.3 V} -1120 568 0 0 0.15 0.15 {}
C {lab_wire.sym} -1130 160 0 1 {name=l50 sig_type=std_logic lab=VBN2}
C {lab_wire.sym} -1130 490 0 1 {name=l51 sig_type=std_logic lab=rep_sink}
C {lab_pin.sym} -1170 -60 0 0 {name=l52 sig_type=std_logic lab=VBP1}
C {lab_pin.sym} -1130 -60 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1130 420 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1130 560 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 560 0 0 {name=MNIB l=8u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {IB diode, holds the pin near 0.45 V} -1060 600 0 0 0.15 0.15 {}
C {lab_pin.sym} -980 560 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 380 0 0 {name=MC1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sense, strong inversion for 0.2 V range} 560 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 380 0 1 {name=MC2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 380 0 0 {name=MC3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 380 0 1 {name=MC4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 520 0 0 {name=MCTA l=8u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {CMFB tails 1.5 uA, sense pairs 0.73 uA a side} 810 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 520 0 0 {name=MCTB l=8u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -60 0 0 {name=MPX l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {balances the sense drains} 750 -52 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -60 0 0 {name=MPY l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {CMFB diode, MPC mirrors it 1:1.5} 1150 -52 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 60 0 0 {name=MPYC l=2u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode, gives MPY the Vds of MPC} 1150 68 0 0 0.15 0.15 {}
C {lab_wire.sym} 800 450 0 1 {name=l57 sig_type=std_logic lab=CA}
C {lab_wire.sym} 1080 450 0 1 {name=l58 sig_type=std_logic lab=CB}
C {lab_wire.sym} 880 200 0 0 {name=l59 sig_type=std_logic lab=CMX}
C {lab_wire.sym} 1140 0 0 1 {name=l60 sig_type=std_logic lab=cmy_fold}
C {lab_pin.sym} 700 380 0 0 {name=l61 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 900 380 0 1 {name=l62 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 980 380 0 0 {name=l63 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1180 380 0 1 {name=l64 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 760 520 0 0 {name=l65 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1040 520 0 0 {name=l66 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1100 60 0 0 {name=l67 sig_type=std_logic lab=VBP2}
C {sg13g2_pr/rsil.sym} 1230 200 1 0 {name=RCM w=0.5e-6 l=1e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {14 ohm link, where the stability bench breaks the CM loop} 1160 150 0 0 0.15 0.15 {}
C {lab_wire.sym} 1170 200 0 0 {name=l78 sig_type=std_logic lab=cmy_diode}
C {lab_pin.sym} 1260 200 0 1 {name=l68 sig_type=std_logic lab=CMY}
C {lab_pin.sym} 740 380 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 380 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 380 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 380 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 520 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 520 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -60 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -60 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 60 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {currents at tt, 1.2 V, 27 C with the 1.5 uA that naicap_bias gives IB; 31 uA in all} -1060 640 0 0 0.15 0.15 {}
