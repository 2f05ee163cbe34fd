v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -700 3 0 {name=p1 lab=INP}
C {iopin.sym} 700 -700 3 0 {name=p2 lab=INN}
C {iopin.sym} 280 -700 3 0 {name=p3 lab=OUTP}
C {iopin.sym} -280 -700 3 0 {name=p4 lab=OUTN}
C {ipin.sym} -1000 -600 0 0 {name=p5 lab=VCM}
C {ipin.sym} -1000 -560 0 0 {name=p6 lab=GAIN4}
C {ipin.sym} -1000 -520 0 0 {name=p7 lab=GAIN3}
C {ipin.sym} -1000 -480 0 0 {name=p8 lab=GAIN2}
C {ipin.sym} -1000 -440 0 0 {name=p9 lab=GAIN1}
C {ipin.sym} -1000 -400 0 0 {name=p10 lab=GAIN0}
C {iopin.sym} -1000 -360 0 0 {name=p11 lab=VDD}
C {iopin.sym} -1000 -320 0 0 {name=p12 lab=VSS}
N -700 -700 -700 -600 {}
N -700 -600 -700 -300 {}
N -700 -300 -700 0 {}
N -700 0 -700 300 {}
N -700 300 -700 600 {}
N -700 600 -700 900 {}
N -280 -700 -280 -600 {}
N -280 -600 -280 -340 {}
N -280 -340 -280 -40 {}
N -280 -40 -280 260 {}
N -280 260 -280 560 {}
N -280 560 -280 860 {}
C {sg13g2_pr/cap_cmim.sym} -600 -600 3 0 {name=CFP[48:0] model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
N -700 -600 -630 -600 {}
N -570 -600 -280 -600 {}
T {49 fixed units, 105.3 fF} -710 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -600 -300 3 0 {name=CP4[15:0] model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
N -700 -300 -630 -300 {}
C {xschem/naicap_cfslice.sym} -400 -300 0 0 {name=XP4}
N -570 -300 -460 -300 {}
N -340 -340 -280 -340 {}
N -400 -380 -400 -400 {}
C {lab_pin.sym} -400 -400 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -420 -220 -420 -200 {}
C {lab_pin.sym} -420 -200 0 0 {name=l2 sig_type=std_logic lab=VCM}
N -380 -220 -380 -200 {}
C {lab_pin.sym} -380 -200 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {16 units, bit 4} -700 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -600 0 3 0 {name=CP3[7:0] model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
N -700 0 -630 0 {}
C {xschem/naicap_cfslice.sym} -400 0 0 0 {name=XP3}
N -570 0 -460 0 {}
N -340 -40 -280 -40 {}
N -400 -80 -400 -100 {}
C {lab_pin.sym} -400 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
N -420 80 -420 100 {}
C {lab_pin.sym} -420 100 0 0 {name=l5 sig_type=std_logic lab=VCM}
N -380 80 -380 100 {}
C {lab_pin.sym} -380 100 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {8 units, bit 3} -700 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -600 300 3 0 {name=CP2[3:0] model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
N -700 300 -630 300 {}
C {xschem/naicap_cfslice.sym} -400 300 0 0 {name=XP2}
N -570 300 -460 300 {}
N -340 260 -280 260 {}
N -400 220 -400 200 {}
C {lab_pin.sym} -400 200 0 1 {name=l7 sig_type=std_logic lab=VDD}
N -420 380 -420 400 {}
C {lab_pin.sym} -420 400 0 0 {name=l8 sig_type=std_logic lab=VCM}
N -380 380 -380 400 {}
C {lab_pin.sym} -380 400 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {4 units, bit 2} -700 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -600 600 3 0 {name=CP1[1:0] model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
N -700 600 -630 600 {}
C {xschem/naicap_cfslice.sym} -400 600 0 0 {name=XP1}
N -570 600 -460 600 {}
N -340 560 -280 560 {}
N -400 520 -400 500 {}
C {lab_pin.sym} -400 500 0 1 {name=l10 sig_type=std_logic lab=VDD}
N -420 680 -420 700 {}
C {lab_pin.sym} -420 700 0 0 {name=l11 sig_type=std_logic lab=VCM}
N -380 680 -380 700 {}
C {lab_pin.sym} -380 700 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {2 units, bit 1} -700 640 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -600 900 3 0 {name=CP0 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
N -700 900 -630 900 {}
C {xschem/naicap_cfslice.sym} -400 900 0 0 {name=XP0}
N -570 900 -460 900 {}
N -340 860 -280 860 {}
N -400 820 -400 800 {}
C {lab_pin.sym} -400 800 0 1 {name=l13 sig_type=std_logic lab=VDD}
N -420 980 -420 1000 {}
C {lab_pin.sym} -420 1000 0 0 {name=l14 sig_type=std_logic lab=VCM}
N -380 980 -380 1000 {}
C {lab_pin.sym} -380 1000 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {1 unit, bit 0} -700 940 0 0 0.25 0.25 {}
N 700 -700 700 -600 {}
N 700 -600 700 -300 {}
N 700 -300 700 0 {}
N 700 0 700 300 {}
N 700 300 700 600 {}
N 700 600 700 900 {}
N 280 -700 280 -600 {}
N 280 -600 280 -340 {}
N 280 -340 280 -40 {}
N 280 -40 280 260 {}
N 280 260 280 560 {}
N 280 560 280 860 {}
C {sg13g2_pr/cap_cmim.sym} 600 -600 1 0 {name=CFN[48:0] model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
N 700 -600 630 -600 {}
N 570 -600 280 -600 {}
T {49 fixed units, 105.3 fF} 540 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 1 0 {name=CN4[15:0] model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
N 700 -300 630 -300 {}
C {xschem/naicap_cfslice.sym} 400 -300 0 1 {name=XN4}
N 570 -300 460 -300 {}
N 340 -340 280 -340 {}
N 400 -380 400 -400 {}
C {lab_pin.sym} 400 -400 0 0 {name=l16 sig_type=std_logic lab=VDD}
N 420 -220 420 -200 {}
C {lab_pin.sym} 420 -200 0 1 {name=l17 sig_type=std_logic lab=VCM}
N 380 -220 380 -200 {}
C {lab_pin.sym} 380 -200 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {16 units, bit 4} 540 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 1 0 {name=CN3[7:0] model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
N 700 0 630 0 {}
C {xschem/naicap_cfslice.sym} 400 0 0 1 {name=XN3}
N 570 0 460 0 {}
N 340 -40 280 -40 {}
N 400 -80 400 -100 {}
C {lab_pin.sym} 400 -100 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 420 80 420 100 {}
C {lab_pin.sym} 420 100 0 1 {name=l20 sig_type=std_logic lab=VCM}
N 380 80 380 100 {}
C {lab_pin.sym} 380 100 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {8 units, bit 3} 540 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 1 0 {name=CN2[3:0] model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
N 700 300 630 300 {}
C {xschem/naicap_cfslice.sym} 400 300 0 1 {name=XN2}
N 570 300 460 300 {}
N 340 260 280 260 {}
N 400 220 400 200 {}
C {lab_pin.sym} 400 200 0 0 {name=l22 sig_type=std_logic lab=VDD}
N 420 380 420 400 {}
C {lab_pin.sym} 420 400 0 1 {name=l23 sig_type=std_logic lab=VCM}
N 380 380 380 400 {}
C {lab_pin.sym} 380 400 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {4 units, bit 2} 540 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 1 0 {name=CN1[1:0] model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
N 700 600 630 600 {}
C {xschem/naicap_cfslice.sym} 400 600 0 1 {name=XN1}
N 570 600 460 600 {}
N 340 560 280 560 {}
N 400 520 400 500 {}
C {lab_pin.sym} 400 500 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 420 680 420 700 {}
C {lab_pin.sym} 420 700 0 1 {name=l26 sig_type=std_logic lab=VCM}
N 380 680 380 700 {}
C {lab_pin.sym} 380 700 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {2 units, bit 1} 540 640 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 900 1 0 {name=CN0 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
N 700 900 630 900 {}
C {xschem/naicap_cfslice.sym} 400 900 0 1 {name=XN0}
N 570 900 460 900 {}
N 340 860 280 860 {}
N 400 820 400 800 {}
C {lab_pin.sym} 400 800 0 0 {name=l28 sig_type=std_logic lab=VDD}
N 420 980 420 1000 {}
C {lab_pin.sym} 420 1000 0 1 {name=l29 sig_type=std_logic lab=VCM}
N 380 980 380 1000 {}
C {lab_pin.sym} 380 1000 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {1 unit, bit 0} 540 940 0 0 0.25 0.25 {}
T {2.15 fF units (1.14 x 1.15 um, the smallest MIM), one instance per unit} -640 -820 0 0 0.3 0.3 {}
T {so that each unit draws its own mismatch; top plates on the summing node} -640 -790 0 0 0.3 0.3 {}
T {drawn, each unit carries 0.21 fF more (TopMetal1 over its Metal5 ring), so 49 fixed units put Cf at GAIN = 15 on 150.5 fF} -640 -760 0 0 0.3 0.3 {}
N -340 -300 140 -300 {}
N 140 -300 340 -300 {}
N -340 -260 -20 -260 {}
N -20 -260 340 -260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -190 0 0 {name=MIP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -90 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -120 -190 -120 -140 {}
N -120 -140 -120 -90 {}
N -80 -160 -80 -140 {}
N -80 -140 -80 -120 {}
C {lab_pin.sym} -80 -220 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -190 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -90 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -60 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -190 0 0 {name=MBP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -90 0 0 {name=MBN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 40 -190 40 -140 {}
N 40 -140 40 -90 {}
N 80 -160 80 -140 {}
N 80 -140 80 -120 {}
C {lab_pin.sym} 80 -220 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -190 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -90 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -60 0 1 {name=l38 sig_type=std_logic lab=VSS}
N -160 -140 -120 -140 {}
C {lab_pin.sym} -160 -140 0 0 {name=l39 sig_type=std_logic lab=GAIN4}
N -80 -140 -20 -140 {}
N -20 -140 40 -140 {}
N -20 -140 -20 -260 {}
N 80 -140 140 -140 {}
N 140 -140 140 -300 {}
N -340 0 140 0 {}
N 140 0 340 0 {}
N -340 40 -20 40 {}
N -20 40 340 40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 110 0 0 {name=MIP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 210 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -120 110 -120 160 {}
N -120 160 -120 210 {}
N -80 140 -80 160 {}
N -80 160 -80 180 {}
C {lab_pin.sym} -80 80 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 110 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 210 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 240 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 110 0 0 {name=MBP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 210 0 0 {name=MBN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 40 110 40 160 {}
N 40 160 40 210 {}
N 80 140 80 160 {}
N 80 160 80 180 {}
C {lab_pin.sym} 80 80 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 110 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 210 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 240 0 1 {name=l47 sig_type=std_logic lab=VSS}
N -160 160 -120 160 {}
C {lab_pin.sym} -160 160 0 0 {name=l48 sig_type=std_logic lab=GAIN3}
N -80 160 -20 160 {}
N -20 160 40 160 {}
N -20 160 -20 40 {}
N 80 160 140 160 {}
N 140 160 140 0 {}
N -340 300 140 300 {}
N 140 300 340 300 {}
N -340 340 -20 340 {}
N -20 340 340 340 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 410 0 0 {name=MIP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 510 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -120 410 -120 460 {}
N -120 460 -120 510 {}
N -80 440 -80 460 {}
N -80 460 -80 480 {}
C {lab_pin.sym} -80 380 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 410 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 510 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 540 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 410 0 0 {name=MBP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 510 0 0 {name=MBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 40 410 40 460 {}
N 40 460 40 510 {}
N 80 440 80 460 {}
N 80 460 80 480 {}
C {lab_pin.sym} 80 380 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 410 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 510 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 540 0 1 {name=l56 sig_type=std_logic lab=VSS}
N -160 460 -120 460 {}
C {lab_pin.sym} -160 460 0 0 {name=l57 sig_type=std_logic lab=GAIN2}
N -80 460 -20 460 {}
N -20 460 40 460 {}
N -20 460 -20 340 {}
N 80 460 140 460 {}
N 140 460 140 300 {}
N -340 600 140 600 {}
N 140 600 340 600 {}
N -340 640 -20 640 {}
N -20 640 340 640 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 710 0 0 {name=MIP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 810 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -120 710 -120 760 {}
N -120 760 -120 810 {}
N -80 740 -80 760 {}
N -80 760 -80 780 {}
C {lab_pin.sym} -80 680 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 710 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 810 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 840 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 710 0 0 {name=MBP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 810 0 0 {name=MBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 40 710 40 760 {}
N 40 760 40 810 {}
N 80 740 80 760 {}
N 80 760 80 780 {}
C {lab_pin.sym} 80 680 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 710 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 810 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 840 0 1 {name=l65 sig_type=std_logic lab=VSS}
N -160 760 -120 760 {}
C {lab_pin.sym} -160 760 0 0 {name=l66 sig_type=std_logic lab=GAIN1}
N -80 760 -20 760 {}
N -20 760 40 760 {}
N -20 760 -20 640 {}
N 80 760 140 760 {}
N 140 760 140 600 {}
N -340 900 140 900 {}
N 140 900 340 900 {}
N -340 940 -20 940 {}
N -20 940 340 940 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1010 0 0 {name=MIP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1110 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -120 1010 -120 1060 {}
N -120 1060 -120 1110 {}
N -80 1040 -80 1060 {}
N -80 1060 -80 1080 {}
C {lab_pin.sym} -80 980 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 1010 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 1110 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 1140 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1010 0 0 {name=MBP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1110 0 0 {name=MBN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 40 1010 40 1060 {}
N 40 1060 40 1110 {}
N 80 1040 80 1060 {}
N 80 1060 80 1080 {}
C {lab_pin.sym} 80 980 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1010 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 1110 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1140 0 1 {name=l74 sig_type=std_logic lab=VSS}
N -160 1060 -120 1060 {}
C {lab_pin.sym} -160 1060 0 0 {name=l75 sig_type=std_logic lab=GAIN0}
N -80 1060 -20 1060 {}
N -20 1060 40 1060 {}
N -20 1060 -20 940 {}
N 80 1060 140 1060 {}
N 140 1060 140 900 {}
T {static codes, so the drivers} -150 1150 0 0 0.25 0.25 {}
T {are minimum inverters} -150 1175 0 0 0.25 0.25 {}
