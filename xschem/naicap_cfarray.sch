v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=VCM}
C {ipin.sym} -400 -160 0 0 {name=p6 lab=GAIN4}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=GAIN3}
C {ipin.sym} -400 -80 0 0 {name=p8 lab=GAIN2}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=GAIN1}
C {ipin.sym} -400 0 0 0 {name=p10 lab=GAIN0}
C {iopin.sym} -400 40 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CFP model=cap_cmim w=1.14u l=1.15u m=55 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=OUTN}
T {55 fixed units, 118.3 fF} 30 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CFN model=cap_cmim w=1.14u l=1.15u m=55 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l3 lab=INN}
C {lab_pin.sym} 1200 30 0 0 {name=l4 lab=OUTP}
T {55 fixed units, 118.3 fF} 1230 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CP4 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=BP4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 180 300 0 0 {name=l8 lab=G4}
C {lab_pin.sym} 220 330 0 0 {name=l9 lab=BP4}
C {lab_pin.sym} 220 300 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MPP4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 180 500 0 0 {name=l12 lab=GB4}
C {lab_pin.sym} 220 470 0 0 {name=l13 lab=BP4}
C {lab_pin.sym} 220 500 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MNCP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l15 lab=VCM}
C {lab_pin.sym} 180 700 0 0 {name=l16 lab=GB4}
C {lab_pin.sym} 220 730 0 0 {name=l17 lab=BP4}
C {lab_pin.sym} 220 700 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MPCP4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l19 lab=VCM}
C {lab_pin.sym} 180 900 0 0 {name=l20 lab=G4}
C {lab_pin.sym} 220 870 0 0 {name=l21 lab=BP4}
C {lab_pin.sym} 220 900 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CP3 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l23 lab=INP}
C {lab_pin.sym} 400 30 0 0 {name=l24 lab=BP3}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=G3}
C {lab_pin.sym} 420 330 0 0 {name=l27 lab=BP3}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MPP3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 380 500 0 0 {name=l30 lab=GB3}
C {lab_pin.sym} 420 470 0 0 {name=l31 lab=BP3}
C {lab_pin.sym} 420 500 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MNCP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l33 lab=VCM}
C {lab_pin.sym} 380 700 0 0 {name=l34 lab=GB3}
C {lab_pin.sym} 420 730 0 0 {name=l35 lab=BP3}
C {lab_pin.sym} 420 700 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MPCP3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l37 lab=VCM}
C {lab_pin.sym} 380 900 0 0 {name=l38 lab=G3}
C {lab_pin.sym} 420 870 0 0 {name=l39 lab=BP3}
C {lab_pin.sym} 420 900 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CP2 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l41 lab=INP}
C {lab_pin.sym} 600 30 0 0 {name=l42 lab=BP2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l43 lab=OUTN}
C {lab_pin.sym} 580 300 0 0 {name=l44 lab=G2}
C {lab_pin.sym} 620 330 0 0 {name=l45 lab=BP2}
C {lab_pin.sym} 620 300 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l47 lab=OUTN}
C {lab_pin.sym} 580 500 0 0 {name=l48 lab=GB2}
C {lab_pin.sym} 620 470 0 0 {name=l49 lab=BP2}
C {lab_pin.sym} 620 500 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MNCP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l51 lab=VCM}
C {lab_pin.sym} 580 700 0 0 {name=l52 lab=GB2}
C {lab_pin.sym} 620 730 0 0 {name=l53 lab=BP2}
C {lab_pin.sym} 620 700 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MPCP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l55 lab=VCM}
C {lab_pin.sym} 580 900 0 0 {name=l56 lab=G2}
C {lab_pin.sym} 620 870 0 0 {name=l57 lab=BP2}
C {lab_pin.sym} 620 900 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CP1 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l59 lab=INP}
C {lab_pin.sym} 800 30 0 0 {name=l60 lab=BP1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l61 lab=OUTN}
C {lab_pin.sym} 780 300 0 0 {name=l62 lab=G1}
C {lab_pin.sym} 820 330 0 0 {name=l63 lab=BP1}
C {lab_pin.sym} 820 300 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l65 lab=OUTN}
C {lab_pin.sym} 780 500 0 0 {name=l66 lab=GB1}
C {lab_pin.sym} 820 470 0 0 {name=l67 lab=BP1}
C {lab_pin.sym} 820 500 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MNCP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l69 lab=VCM}
C {lab_pin.sym} 780 700 0 0 {name=l70 lab=GB1}
C {lab_pin.sym} 820 730 0 0 {name=l71 lab=BP1}
C {lab_pin.sym} 820 700 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MPCP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l73 lab=VCM}
C {lab_pin.sym} 780 900 0 0 {name=l74 lab=G1}
C {lab_pin.sym} 820 870 0 0 {name=l75 lab=BP1}
C {lab_pin.sym} 820 900 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CP0 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l77 lab=INP}
C {lab_pin.sym} 1000 30 0 0 {name=l78 lab=BP0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l79 lab=OUTN}
C {lab_pin.sym} 980 300 0 0 {name=l80 lab=G0}
C {lab_pin.sym} 1020 330 0 0 {name=l81 lab=BP0}
C {lab_pin.sym} 1020 300 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MPP0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 0 {name=l83 lab=OUTN}
C {lab_pin.sym} 980 500 0 0 {name=l84 lab=GB0}
C {lab_pin.sym} 1020 470 0 0 {name=l85 lab=BP0}
C {lab_pin.sym} 1020 500 0 0 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MNCP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l87 lab=VCM}
C {lab_pin.sym} 980 700 0 0 {name=l88 lab=GB0}
C {lab_pin.sym} 1020 730 0 0 {name=l89 lab=BP0}
C {lab_pin.sym} 1020 700 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MPCP0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l91 lab=VCM}
C {lab_pin.sym} 980 900 0 0 {name=l92 lab=G0}
C {lab_pin.sym} 1020 870 0 0 {name=l93 lab=BP0}
C {lab_pin.sym} 1020 900 0 0 {name=l94 lab=VDD}
T {units of 2.15 fF, bits weigh 16 8 4 2 1} 230 60 0 0 0.25 0.25 {}
T {to output when the bit is 1} 230 360 0 0 0.25 0.25 {}
T {to VCM when the bit is 0} 230 760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CN4 model=cap_cmim w=1.14u l=1.15u m=16 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l95 lab=INN}
C {lab_pin.sym} 1400 30 0 0 {name=l96 lab=BN4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l97 lab=OUTP}
C {lab_pin.sym} 1380 300 0 0 {name=l98 lab=G4}
C {lab_pin.sym} 1420 330 0 0 {name=l99 lab=BN4}
C {lab_pin.sym} 1420 300 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MPN4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 0 {name=l101 lab=OUTP}
C {lab_pin.sym} 1380 500 0 0 {name=l102 lab=GB4}
C {lab_pin.sym} 1420 470 0 0 {name=l103 lab=BN4}
C {lab_pin.sym} 1420 500 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MNCN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l105 lab=VCM}
C {lab_pin.sym} 1380 700 0 0 {name=l106 lab=GB4}
C {lab_pin.sym} 1420 730 0 0 {name=l107 lab=BN4}
C {lab_pin.sym} 1420 700 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MPCN4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l109 lab=VCM}
C {lab_pin.sym} 1380 900 0 0 {name=l110 lab=G4}
C {lab_pin.sym} 1420 870 0 0 {name=l111 lab=BN4}
C {lab_pin.sym} 1420 900 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CN3 model=cap_cmim w=1.14u l=1.15u m=8 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l113 lab=INN}
C {lab_pin.sym} 1600 30 0 0 {name=l114 lab=BN3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l115 lab=OUTP}
C {lab_pin.sym} 1580 300 0 0 {name=l116 lab=G3}
C {lab_pin.sym} 1620 330 0 0 {name=l117 lab=BN3}
C {lab_pin.sym} 1620 300 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MPN3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 530 0 0 {name=l119 lab=OUTP}
C {lab_pin.sym} 1580 500 0 0 {name=l120 lab=GB3}
C {lab_pin.sym} 1620 470 0 0 {name=l121 lab=BN3}
C {lab_pin.sym} 1620 500 0 0 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MNCN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l123 lab=VCM}
C {lab_pin.sym} 1580 700 0 0 {name=l124 lab=GB3}
C {lab_pin.sym} 1620 730 0 0 {name=l125 lab=BN3}
C {lab_pin.sym} 1620 700 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MPCN3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l127 lab=VCM}
C {lab_pin.sym} 1580 900 0 0 {name=l128 lab=G3}
C {lab_pin.sym} 1620 870 0 0 {name=l129 lab=BN3}
C {lab_pin.sym} 1620 900 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CN2 model=cap_cmim w=1.14u l=1.15u m=4 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l131 lab=INN}
C {lab_pin.sym} 1800 30 0 0 {name=l132 lab=BN2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MNN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l133 lab=OUTP}
C {lab_pin.sym} 1780 300 0 0 {name=l134 lab=G2}
C {lab_pin.sym} 1820 330 0 0 {name=l135 lab=BN2}
C {lab_pin.sym} 1820 300 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MPN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=l137 lab=OUTP}
C {lab_pin.sym} 1780 500 0 0 {name=l138 lab=GB2}
C {lab_pin.sym} 1820 470 0 0 {name=l139 lab=BN2}
C {lab_pin.sym} 1820 500 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MNCN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l141 lab=VCM}
C {lab_pin.sym} 1780 700 0 0 {name=l142 lab=GB2}
C {lab_pin.sym} 1820 730 0 0 {name=l143 lab=BN2}
C {lab_pin.sym} 1820 700 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MPCN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l145 lab=VCM}
C {lab_pin.sym} 1780 900 0 0 {name=l146 lab=G2}
C {lab_pin.sym} 1820 870 0 0 {name=l147 lab=BN2}
C {lab_pin.sym} 1820 900 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CN1 model=cap_cmim w=1.14u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l149 lab=INN}
C {lab_pin.sym} 2000 30 0 0 {name=l150 lab=BN1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MNN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l151 lab=OUTP}
C {lab_pin.sym} 1980 300 0 0 {name=l152 lab=G1}
C {lab_pin.sym} 2020 330 0 0 {name=l153 lab=BN1}
C {lab_pin.sym} 2020 300 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MPN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 530 0 0 {name=l155 lab=OUTP}
C {lab_pin.sym} 1980 500 0 0 {name=l156 lab=GB1}
C {lab_pin.sym} 2020 470 0 0 {name=l157 lab=BN1}
C {lab_pin.sym} 2020 500 0 0 {name=l158 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=MNCN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l159 lab=VCM}
C {lab_pin.sym} 1980 700 0 0 {name=l160 lab=GB1}
C {lab_pin.sym} 2020 730 0 0 {name=l161 lab=BN1}
C {lab_pin.sym} 2020 700 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MPCN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l163 lab=VCM}
C {lab_pin.sym} 1980 900 0 0 {name=l164 lab=G1}
C {lab_pin.sym} 2020 870 0 0 {name=l165 lab=BN1}
C {lab_pin.sym} 2020 900 0 0 {name=l166 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CN0 model=cap_cmim w=1.14u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l167 lab=INN}
C {lab_pin.sym} 2200 30 0 0 {name=l168 lab=BN0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=MNN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l169 lab=OUTP}
C {lab_pin.sym} 2180 300 0 0 {name=l170 lab=G0}
C {lab_pin.sym} 2220 330 0 0 {name=l171 lab=BN0}
C {lab_pin.sym} 2220 300 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=MPN0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 530 0 0 {name=l173 lab=OUTP}
C {lab_pin.sym} 2180 500 0 0 {name=l174 lab=GB0}
C {lab_pin.sym} 2220 470 0 0 {name=l175 lab=BN0}
C {lab_pin.sym} 2220 500 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 700 0 0 {name=MNCN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 670 0 0 {name=l177 lab=VCM}
C {lab_pin.sym} 2180 700 0 0 {name=l178 lab=GB0}
C {lab_pin.sym} 2220 730 0 0 {name=l179 lab=BN0}
C {lab_pin.sym} 2220 700 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=MPCN0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 930 0 0 {name=l181 lab=VCM}
C {lab_pin.sym} 2180 900 0 0 {name=l182 lab=G0}
C {lab_pin.sym} 2220 870 0 0 {name=l183 lab=BN0}
C {lab_pin.sym} 2220 900 0 0 {name=l184 lab=VDD}
T {units of 2.15 fF, bits weigh 16 8 4 2 1} 1430 60 0 0 0.25 0.25 {}
T {to output when the bit is 1} 1430 360 0 0 0.25 0.25 {}
T {to VCM when the bit is 0} 1430 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MIP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l185 lab=GB4}
C {lab_pin.sym} 2580 0 0 0 {name=l186 lab=GAIN4}
C {lab_pin.sym} 2620 -30 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 2620 0 0 0 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l189 lab=GB4}
C {lab_pin.sym} 2580 200 0 0 {name=l190 lab=GAIN4}
C {lab_pin.sym} 2620 230 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2620 200 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 400 0 0 {name=MBP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 430 0 0 {name=l193 lab=G4}
C {lab_pin.sym} 2580 400 0 0 {name=l194 lab=GB4}
C {lab_pin.sym} 2620 370 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 2620 400 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=MBN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l197 lab=G4}
C {lab_pin.sym} 2580 600 0 0 {name=l198 lab=GB4}
C {lab_pin.sym} 2620 630 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 2620 600 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MIP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l201 lab=GB3}
C {lab_pin.sym} 2780 0 0 0 {name=l202 lab=GAIN3}
C {lab_pin.sym} 2820 -30 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 2820 0 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l205 lab=GB3}
C {lab_pin.sym} 2780 200 0 0 {name=l206 lab=GAIN3}
C {lab_pin.sym} 2820 230 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 2820 200 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MBP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 430 0 0 {name=l209 lab=G3}
C {lab_pin.sym} 2780 400 0 0 {name=l210 lab=GB3}
C {lab_pin.sym} 2820 370 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 2820 400 0 0 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MBN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l213 lab=G3}
C {lab_pin.sym} 2780 600 0 0 {name=l214 lab=GB3}
C {lab_pin.sym} 2820 630 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 2820 600 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MIP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l217 lab=GB2}
C {lab_pin.sym} 2980 0 0 0 {name=l218 lab=GAIN2}
C {lab_pin.sym} 3020 -30 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 3020 0 0 0 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l221 lab=GB2}
C {lab_pin.sym} 2980 200 0 0 {name=l222 lab=GAIN2}
C {lab_pin.sym} 3020 230 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 3020 200 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=MBP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 430 0 0 {name=l225 lab=G2}
C {lab_pin.sym} 2980 400 0 0 {name=l226 lab=GB2}
C {lab_pin.sym} 3020 370 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 3020 400 0 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=MBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l229 lab=G2}
C {lab_pin.sym} 2980 600 0 0 {name=l230 lab=GB2}
C {lab_pin.sym} 3020 630 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 3020 600 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MIP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 0 {name=l233 lab=GB1}
C {lab_pin.sym} 3180 0 0 0 {name=l234 lab=GAIN1}
C {lab_pin.sym} 3220 -30 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 3220 0 0 0 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 170 0 0 {name=l237 lab=GB1}
C {lab_pin.sym} 3180 200 0 0 {name=l238 lab=GAIN1}
C {lab_pin.sym} 3220 230 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 3220 200 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 400 0 0 {name=MBP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 430 0 0 {name=l241 lab=G1}
C {lab_pin.sym} 3180 400 0 0 {name=l242 lab=GB1}
C {lab_pin.sym} 3220 370 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 3220 400 0 0 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=MBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 570 0 0 {name=l245 lab=G1}
C {lab_pin.sym} 3180 600 0 0 {name=l246 lab=GB1}
C {lab_pin.sym} 3220 630 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 3220 600 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=MIP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 30 0 0 {name=l249 lab=GB0}
C {lab_pin.sym} 3380 0 0 0 {name=l250 lab=GAIN0}
C {lab_pin.sym} 3420 -30 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 3420 0 0 0 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 200 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 170 0 0 {name=l253 lab=GB0}
C {lab_pin.sym} 3380 200 0 0 {name=l254 lab=GAIN0}
C {lab_pin.sym} 3420 230 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 3420 200 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 400 0 0 {name=MBP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 430 0 0 {name=l257 lab=G0}
C {lab_pin.sym} 3380 400 0 0 {name=l258 lab=GB0}
C {lab_pin.sym} 3420 370 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 3420 400 0 0 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 600 0 0 {name=MBN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 570 0 0 {name=l261 lab=G0}
C {lab_pin.sym} 3380 600 0 0 {name=l262 lab=GB0}
C {lab_pin.sym} 3420 630 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 3420 600 0 0 {name=l264 lab=VSS}
T {two inverters per bit, G and GB for both sides} 2600 700 0 0 0.25 0.25 {}
