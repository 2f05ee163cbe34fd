v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VCM}
C {ipin.sym} -400 280 0 0 {name=p8 lab=IB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNIB l=8u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {IB diode, W/L 1/8 holds the pin near 0.45 V} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNBA l=8u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=rep_tail}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {folding bias sink, 1 uA} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1R l=0.35u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=VBP1}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=rep_tail}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {input replica at 1 uA, gives MNBA the tail Vds} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPBA l=3u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=VBP1}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=rep_fold}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {replica of MPF at 1 uA} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPBAC l=2u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=rep_fold}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=VBP2}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=VBP1}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {replica cascode, gives MPBA the Vds of MPF} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNBB l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=VBP2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {PMOS cascode bias sink, 0.5 uA} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPR2 l=2u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 sig_type=std_logic lab=rep_casc}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=VBP2}
C {lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=VBP2}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {replica of the MPK density} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPR1 l=2u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=VBP2}
C {lab_pin.sym} 2120 30 0 0 {name=l31 sig_type=std_logic lab=rep_casc}
C {lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {triode, sets the folding source Vds near 5 Vt} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPBC l=3u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=VBP1}
C {lab_pin.sym} 20 430 0 0 {name=l35 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 20 400 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {NMOS cascode bias source, 0.5 uA} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNR2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l37 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 280 400 0 0 {name=l38 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 320 430 0 0 {name=l39 sig_type=std_logic lab=rep_sink}
C {lab_pin.sym} 320 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {replica of the MNK density} 240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNR1 l=10u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l41 sig_type=std_logic lab=rep_sink}
C {lab_pin.sym} 580 400 0 0 {name=l42 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 620 430 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {triode, sets the sink Vds near 0.3 V} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MTAIL l=8u w=14u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l45 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 880 400 0 0 {name=l46 sig_type=std_logic lab=IB}
C {lab_pin.sym} 920 430 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 400 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {tail, 14 uA} 840 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M1 l=0.35u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l49 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1180 400 0 0 {name=l50 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1220 430 0 0 {name=l51 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1220 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {input pair, weak inversion, area set by flicker noise} 1140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=M2 l=0.35u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l53 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1480 400 0 0 {name=l54 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1520 430 0 0 {name=l55 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1520 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {input pair, weak inversion, area set by flicker noise} 1440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M1C l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l57 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1780 400 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 430 0 0 {name=l59 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1820 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {input cascode on VDD, lifts the drain to cut gate leakage} 1740 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=M2C l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l61 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2080 400 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 430 0 0 {name=l63 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2120 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {input cascode on VDD, lifts the drain to cut gate leakage} 2040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPFP l=3u w=97.5u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l66 sig_type=std_logic lab=VBP1}
C {lab_pin.sym} 20 830 0 0 {name=l67 sig_type=std_logic lab=FP}
C {lab_pin.sym} 20 800 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {folding source 6.5 uA, weak inversion for headroom, L=3 for flicker} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MPFN l=3u w=97.5u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 800 0 0 {name=l70 sig_type=std_logic lab=VBP1}
C {lab_pin.sym} 320 830 0 0 {name=l71 sig_type=std_logic lab=FN}
C {lab_pin.sym} 320 800 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {folding source 6.5 uA, weak inversion for headroom, L=3 for flicker} 240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MPCP l=2u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l74 sig_type=std_logic lab=CMY}
C {lab_pin.sym} 620 830 0 0 {name=l75 sig_type=std_logic lab=FP}
C {lab_pin.sym} 620 800 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {CMFB share of the folding current, 1.5 uA} 540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MPCN l=2u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 800 0 0 {name=l78 sig_type=std_logic lab=CMY}
C {lab_pin.sym} 920 830 0 0 {name=l79 sig_type=std_logic lab=FN}
C {lab_pin.sym} 920 800 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {CMFB share of the folding current, 1.5 uA} 840 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPKP l=2u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l81 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1180 800 0 0 {name=l82 sig_type=std_logic lab=VBP2}
C {lab_pin.sym} 1220 830 0 0 {name=l83 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1220 800 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {PMOS cascode 1 uA, weak inversion for headroom} 1140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MPKN l=2u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l85 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1480 800 0 0 {name=l86 sig_type=std_logic lab=VBP2}
C {lab_pin.sym} 1520 830 0 0 {name=l87 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1520 800 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {PMOS cascode 1 uA, weak inversion for headroom} 1440 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MNKP l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l89 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1780 800 0 0 {name=l90 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 1820 830 0 0 {name=l91 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1820 800 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {NMOS cascode 1 uA} 1740 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MNKN l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l93 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2080 800 0 0 {name=l94 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 2120 830 0 0 {name=l95 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2120 800 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {NMOS cascode 1 uA} 2040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNSP l=8u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l97 sig_type=std_logic lab=SP}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 1230 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {sink 1 uA, long L and strong inversion for low noise} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MNSN l=8u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l101 sig_type=std_logic lab=SN}
C {lab_pin.sym} 280 1200 0 0 {name=l102 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 1230 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1200 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {sink 1 uA, long L and strong inversion for low noise} 240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MCTA l=8u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l105 sig_type=std_logic lab=CA}
C {lab_pin.sym} 580 1200 0 0 {name=l106 sig_type=std_logic lab=IB}
C {lab_pin.sym} 620 1230 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {CMFB tail 1 uA} 540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MCTB l=8u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l109 sig_type=std_logic lab=CB}
C {lab_pin.sym} 880 1200 0 0 {name=l110 sig_type=std_logic lab=IB}
C {lab_pin.sym} 920 1230 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1200 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {CMFB tail 1 uA} 840 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MC1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l113 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 1180 1200 0 0 {name=l114 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1220 1230 0 0 {name=l115 sig_type=std_logic lab=CA}
C {lab_pin.sym} 1220 1200 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {CMFB sense, strong inversion for 0.2 V range} 1140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MC2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l117 sig_type=std_logic lab=CMY}
C {lab_pin.sym} 1480 1200 0 0 {name=l118 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1520 1230 0 0 {name=l119 sig_type=std_logic lab=CA}
C {lab_pin.sym} 1520 1200 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {CMFB reference side} 1440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MC3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l121 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 1780 1200 0 0 {name=l122 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1820 1230 0 0 {name=l123 sig_type=std_logic lab=CB}
C {lab_pin.sym} 1820 1200 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {CMFB sense, strong inversion for 0.2 V range} 1740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MC4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l125 sig_type=std_logic lab=CMY}
C {lab_pin.sym} 2080 1200 0 0 {name=l126 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2120 1230 0 0 {name=l127 sig_type=std_logic lab=CB}
C {lab_pin.sym} 2120 1200 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {CMFB reference side} 2040 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPX l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l130 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 20 1630 0 0 {name=l131 sig_type=std_logic lab=CMX}
C {lab_pin.sym} 20 1600 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {balances the DDA drain voltages} -60 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MPY l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1600 0 0 {name=l134 sig_type=std_logic lab=CMY}
C {lab_pin.sym} 320 1630 0 0 {name=l135 sig_type=std_logic lab=cmy_fold}
C {lab_pin.sym} 320 1600 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {CMFB diode, MPC mirrors it 1:1.5} 240 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MPYC l=2u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l137 sig_type=std_logic lab=cmy_fold}
C {lab_pin.sym} 580 1600 0 0 {name=l138 sig_type=std_logic lab=VBP2}
C {lab_pin.sym} 620 1630 0 0 {name=l139 sig_type=std_logic lab=CMY}
C {lab_pin.sym} 620 1600 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {cascode, gives MPY the Vds of MPC} 540 1650 0 0 0.2 0.2 {}