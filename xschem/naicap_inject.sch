v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=CARB}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=VCM}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=OSIGN}
C {ipin.sym} -400 -160 0 0 {name=p6 lab=OFS3}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=OFS2}
C {ipin.sym} -400 -80 0 0 {name=p8 lab=OFS1}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=OFS0}
C {iopin.sym} -400 0 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCMP model=cap_cmim w=25.775u l=25.775u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=CARB}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CCMN model=cap_cmim w=25.775u l=25.775u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=INN}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=CARB}
T {1 pF each, cancels the carrier on the inputs} 30 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MSIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=OSB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=OSIGN}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MSIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l9 lab=OSB}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=OSIGN}
C {lab_pin.sym} 420 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=COP3 model=cap_cmim w=1.185u l=1.185u m=8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=OP3}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MGAP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l15 lab=ZP3}
C {lab_pin.sym} 780 200 0 0 {name=l16 lab=OSIGN}
C {lab_pin.sym} 820 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MGBP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l19 lab=ZP3}
C {lab_pin.sym} 780 400 0 0 {name=l20 lab=OFS3}
C {lab_pin.sym} 820 370 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 820 400 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MGCP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l23 lab=ZP3}
C {lab_pin.sym} 780 600 0 0 {name=l24 lab=OSIGN}
C {lab_pin.sym} 820 630 0 0 {name=l25 lab=MP3}
C {lab_pin.sym} 820 600 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MGDP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l27 lab=MP3}
C {lab_pin.sym} 780 800 0 0 {name=l28 lab=OFS3}
C {lab_pin.sym} 820 830 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MIPP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l31 lab=SP3}
C {lab_pin.sym} 780 1000 0 0 {name=l32 lab=ZP3}
C {lab_pin.sym} 820 970 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 820 1000 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MINP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l35 lab=SP3}
C {lab_pin.sym} 780 1200 0 0 {name=l36 lab=ZP3}
C {lab_pin.sym} 820 1230 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MNCP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l39 lab=CARB}
C {lab_pin.sym} 780 1400 0 0 {name=l40 lab=SP3}
C {lab_pin.sym} 820 1430 0 0 {name=l41 lab=OP3}
C {lab_pin.sym} 820 1400 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MPCP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1630 0 0 {name=l43 lab=CARB}
C {lab_pin.sym} 780 1600 0 0 {name=l44 lab=ZP3}
C {lab_pin.sym} 820 1570 0 0 {name=l45 lab=OP3}
C {lab_pin.sym} 820 1600 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MNVP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l47 lab=VCM}
C {lab_pin.sym} 780 1800 0 0 {name=l48 lab=ZP3}
C {lab_pin.sym} 820 1830 0 0 {name=l49 lab=OP3}
C {lab_pin.sym} 820 1800 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=MPVP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2030 0 0 {name=l51 lab=VCM}
C {lab_pin.sym} 780 2000 0 0 {name=l52 lab=SP3}
C {lab_pin.sym} 820 1970 0 0 {name=l53 lab=OP3}
C {lab_pin.sym} 820 2000 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1020 0 0 0 {name=COP2 model=cap_cmim w=1.185u l=1.185u m=4 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l55 lab=INP}
C {lab_pin.sym} 1020 30 0 0 {name=l56 lab=OP2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 200 0 0 {name=MGAP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 230 0 0 {name=l57 lab=ZP2}
C {lab_pin.sym} 1000 200 0 0 {name=l58 lab=OSIGN}
C {lab_pin.sym} 1040 170 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1040 200 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 400 0 0 {name=MGBP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 430 0 0 {name=l61 lab=ZP2}
C {lab_pin.sym} 1000 400 0 0 {name=l62 lab=OFS2}
C {lab_pin.sym} 1040 370 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1040 400 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 600 0 0 {name=MGCP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 570 0 0 {name=l65 lab=ZP2}
C {lab_pin.sym} 1000 600 0 0 {name=l66 lab=OSIGN}
C {lab_pin.sym} 1040 630 0 0 {name=l67 lab=MP2}
C {lab_pin.sym} 1040 600 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 800 0 0 {name=MGDP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 770 0 0 {name=l69 lab=MP2}
C {lab_pin.sym} 1000 800 0 0 {name=l70 lab=OFS2}
C {lab_pin.sym} 1040 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1040 800 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1000 0 0 {name=MIPP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1030 0 0 {name=l73 lab=SP2}
C {lab_pin.sym} 1000 1000 0 0 {name=l74 lab=ZP2}
C {lab_pin.sym} 1040 970 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1040 1000 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1200 0 0 {name=MINP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 0 {name=l77 lab=SP2}
C {lab_pin.sym} 1000 1200 0 0 {name=l78 lab=ZP2}
C {lab_pin.sym} 1040 1230 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1040 1200 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1400 0 0 {name=MNCP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1370 0 0 {name=l81 lab=CARB}
C {lab_pin.sym} 1000 1400 0 0 {name=l82 lab=SP2}
C {lab_pin.sym} 1040 1430 0 0 {name=l83 lab=OP2}
C {lab_pin.sym} 1040 1400 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1600 0 0 {name=MPCP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1630 0 0 {name=l85 lab=CARB}
C {lab_pin.sym} 1000 1600 0 0 {name=l86 lab=ZP2}
C {lab_pin.sym} 1040 1570 0 0 {name=l87 lab=OP2}
C {lab_pin.sym} 1040 1600 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1800 0 0 {name=MNVP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1770 0 0 {name=l89 lab=VCM}
C {lab_pin.sym} 1000 1800 0 0 {name=l90 lab=ZP2}
C {lab_pin.sym} 1040 1830 0 0 {name=l91 lab=OP2}
C {lab_pin.sym} 1040 1800 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 2000 0 0 {name=MPVP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 2030 0 0 {name=l93 lab=VCM}
C {lab_pin.sym} 1000 2000 0 0 {name=l94 lab=SP2}
C {lab_pin.sym} 1040 1970 0 0 {name=l95 lab=OP2}
C {lab_pin.sym} 1040 2000 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1240 0 0 0 {name=COP1 model=cap_cmim w=1.185u l=1.185u m=2 spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 0 {name=l97 lab=INP}
C {lab_pin.sym} 1240 30 0 0 {name=l98 lab=OP1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=MGAP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l99 lab=ZP1}
C {lab_pin.sym} 1220 200 0 0 {name=l100 lab=OSIGN}
C {lab_pin.sym} 1260 170 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1260 200 0 0 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 400 0 0 {name=MGBP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 430 0 0 {name=l103 lab=ZP1}
C {lab_pin.sym} 1220 400 0 0 {name=l104 lab=OFS1}
C {lab_pin.sym} 1260 370 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1260 400 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 600 0 0 {name=MGCP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 570 0 0 {name=l107 lab=ZP1}
C {lab_pin.sym} 1220 600 0 0 {name=l108 lab=OSIGN}
C {lab_pin.sym} 1260 630 0 0 {name=l109 lab=MP1}
C {lab_pin.sym} 1260 600 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 800 0 0 {name=MGDP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 770 0 0 {name=l111 lab=MP1}
C {lab_pin.sym} 1220 800 0 0 {name=l112 lab=OFS1}
C {lab_pin.sym} 1260 830 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 1260 800 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1000 0 0 {name=MIPP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1030 0 0 {name=l115 lab=SP1}
C {lab_pin.sym} 1220 1000 0 0 {name=l116 lab=ZP1}
C {lab_pin.sym} 1260 970 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1260 1000 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1200 0 0 {name=MINP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 0 {name=l119 lab=SP1}
C {lab_pin.sym} 1220 1200 0 0 {name=l120 lab=ZP1}
C {lab_pin.sym} 1260 1230 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1260 1200 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1400 0 0 {name=MNCP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1370 0 0 {name=l123 lab=CARB}
C {lab_pin.sym} 1220 1400 0 0 {name=l124 lab=SP1}
C {lab_pin.sym} 1260 1430 0 0 {name=l125 lab=OP1}
C {lab_pin.sym} 1260 1400 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1600 0 0 {name=MPCP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1630 0 0 {name=l127 lab=CARB}
C {lab_pin.sym} 1220 1600 0 0 {name=l128 lab=ZP1}
C {lab_pin.sym} 1260 1570 0 0 {name=l129 lab=OP1}
C {lab_pin.sym} 1260 1600 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1800 0 0 {name=MNVP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1770 0 0 {name=l131 lab=VCM}
C {lab_pin.sym} 1220 1800 0 0 {name=l132 lab=ZP1}
C {lab_pin.sym} 1260 1830 0 0 {name=l133 lab=OP1}
C {lab_pin.sym} 1260 1800 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2000 0 0 {name=MPVP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2030 0 0 {name=l135 lab=VCM}
C {lab_pin.sym} 1220 2000 0 0 {name=l136 lab=SP1}
C {lab_pin.sym} 1260 1970 0 0 {name=l137 lab=OP1}
C {lab_pin.sym} 1260 2000 0 0 {name=l138 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1460 0 0 0 {name=COP0 model=cap_cmim w=1.185u l=1.185u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l139 lab=INP}
C {lab_pin.sym} 1460 30 0 0 {name=l140 lab=OP0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 200 0 0 {name=MGAP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l141 lab=ZP0}
C {lab_pin.sym} 1440 200 0 0 {name=l142 lab=OSIGN}
C {lab_pin.sym} 1480 170 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1480 200 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 400 0 0 {name=MGBP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 430 0 0 {name=l145 lab=ZP0}
C {lab_pin.sym} 1440 400 0 0 {name=l146 lab=OFS0}
C {lab_pin.sym} 1480 370 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1480 400 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 600 0 0 {name=MGCP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 570 0 0 {name=l149 lab=ZP0}
C {lab_pin.sym} 1440 600 0 0 {name=l150 lab=OSIGN}
C {lab_pin.sym} 1480 630 0 0 {name=l151 lab=MP0}
C {lab_pin.sym} 1480 600 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 800 0 0 {name=MGDP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 770 0 0 {name=l153 lab=MP0}
C {lab_pin.sym} 1440 800 0 0 {name=l154 lab=OFS0}
C {lab_pin.sym} 1480 830 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1480 800 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1000 0 0 {name=MIPP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1030 0 0 {name=l157 lab=SP0}
C {lab_pin.sym} 1440 1000 0 0 {name=l158 lab=ZP0}
C {lab_pin.sym} 1480 970 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 1480 1000 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1200 0 0 {name=MINP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 0 {name=l161 lab=SP0}
C {lab_pin.sym} 1440 1200 0 0 {name=l162 lab=ZP0}
C {lab_pin.sym} 1480 1230 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 1480 1200 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1400 0 0 {name=MNCP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1370 0 0 {name=l165 lab=CARB}
C {lab_pin.sym} 1440 1400 0 0 {name=l166 lab=SP0}
C {lab_pin.sym} 1480 1430 0 0 {name=l167 lab=OP0}
C {lab_pin.sym} 1480 1400 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1600 0 0 {name=MPCP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1630 0 0 {name=l169 lab=CARB}
C {lab_pin.sym} 1440 1600 0 0 {name=l170 lab=ZP0}
C {lab_pin.sym} 1480 1570 0 0 {name=l171 lab=OP0}
C {lab_pin.sym} 1480 1600 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1800 0 0 {name=MNVP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1770 0 0 {name=l173 lab=VCM}
C {lab_pin.sym} 1440 1800 0 0 {name=l174 lab=ZP0}
C {lab_pin.sym} 1480 1830 0 0 {name=l175 lab=OP0}
C {lab_pin.sym} 1480 1800 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2000 0 0 {name=MPVP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2030 0 0 {name=l177 lab=VCM}
C {lab_pin.sym} 1440 2000 0 0 {name=l178 lab=SP0}
C {lab_pin.sym} 1480 1970 0 0 {name=l179 lab=OP0}
C {lab_pin.sym} 1480 2000 0 0 {name=l180 lab=VDD}
T {units of 2.3 fF, groups 8 4 2 1} 800 60 0 0 0.25 0.25 {}
T {select: sign and bit} 800 260 0 0 0.25 0.25 {}
T {plate to CARB when selected, else VCM} 800 1460 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CON3 model=cap_cmim w=1.185u l=1.185u m=8 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l181 lab=INN}
C {lab_pin.sym} 1800 30 0 0 {name=l182 lab=ON3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MGAN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l183 lab=ZN3}
C {lab_pin.sym} 1780 200 0 0 {name=l184 lab=OSB}
C {lab_pin.sym} 1820 170 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 1820 200 0 0 {name=l186 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MGBN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l187 lab=ZN3}
C {lab_pin.sym} 1780 400 0 0 {name=l188 lab=OFS3}
C {lab_pin.sym} 1820 370 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 1820 400 0 0 {name=l190 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MGCN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l191 lab=ZN3}
C {lab_pin.sym} 1780 600 0 0 {name=l192 lab=OSB}
C {lab_pin.sym} 1820 630 0 0 {name=l193 lab=MN3}
C {lab_pin.sym} 1820 600 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MGDN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l195 lab=MN3}
C {lab_pin.sym} 1780 800 0 0 {name=l196 lab=OFS3}
C {lab_pin.sym} 1820 830 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 1820 800 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MIPN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 0 {name=l199 lab=SN3}
C {lab_pin.sym} 1780 1000 0 0 {name=l200 lab=ZN3}
C {lab_pin.sym} 1820 970 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 1820 1000 0 0 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MINN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l203 lab=SN3}
C {lab_pin.sym} 1780 1200 0 0 {name=l204 lab=ZN3}
C {lab_pin.sym} 1820 1230 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 1820 1200 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MNCN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l207 lab=CARB}
C {lab_pin.sym} 1780 1400 0 0 {name=l208 lab=SN3}
C {lab_pin.sym} 1820 1430 0 0 {name=l209 lab=ON3}
C {lab_pin.sym} 1820 1400 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MPCN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1630 0 0 {name=l211 lab=CARB}
C {lab_pin.sym} 1780 1600 0 0 {name=l212 lab=ZN3}
C {lab_pin.sym} 1820 1570 0 0 {name=l213 lab=ON3}
C {lab_pin.sym} 1820 1600 0 0 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=MNVN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l215 lab=VCM}
C {lab_pin.sym} 1780 1800 0 0 {name=l216 lab=ZN3}
C {lab_pin.sym} 1820 1830 0 0 {name=l217 lab=ON3}
C {lab_pin.sym} 1820 1800 0 0 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=MPVN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2030 0 0 {name=l219 lab=VCM}
C {lab_pin.sym} 1780 2000 0 0 {name=l220 lab=SN3}
C {lab_pin.sym} 1820 1970 0 0 {name=l221 lab=ON3}
C {lab_pin.sym} 1820 2000 0 0 {name=l222 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2020 0 0 0 {name=CON2 model=cap_cmim w=1.185u l=1.185u m=4 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l223 lab=INN}
C {lab_pin.sym} 2020 30 0 0 {name=l224 lab=ON2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 200 0 0 {name=MGAN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 230 0 0 {name=l225 lab=ZN2}
C {lab_pin.sym} 2000 200 0 0 {name=l226 lab=OSB}
C {lab_pin.sym} 2040 170 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 2040 200 0 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 400 0 0 {name=MGBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 430 0 0 {name=l229 lab=ZN2}
C {lab_pin.sym} 2000 400 0 0 {name=l230 lab=OFS2}
C {lab_pin.sym} 2040 370 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 2040 400 0 0 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 600 0 0 {name=MGCN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 570 0 0 {name=l233 lab=ZN2}
C {lab_pin.sym} 2000 600 0 0 {name=l234 lab=OSB}
C {lab_pin.sym} 2040 630 0 0 {name=l235 lab=MN2}
C {lab_pin.sym} 2040 600 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 800 0 0 {name=MGDN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 770 0 0 {name=l237 lab=MN2}
C {lab_pin.sym} 2000 800 0 0 {name=l238 lab=OFS2}
C {lab_pin.sym} 2040 830 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 2040 800 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1000 0 0 {name=MIPN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1030 0 0 {name=l241 lab=SN2}
C {lab_pin.sym} 2000 1000 0 0 {name=l242 lab=ZN2}
C {lab_pin.sym} 2040 970 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 2040 1000 0 0 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1200 0 0 {name=MINN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1170 0 0 {name=l245 lab=SN2}
C {lab_pin.sym} 2000 1200 0 0 {name=l246 lab=ZN2}
C {lab_pin.sym} 2040 1230 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 2040 1200 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1400 0 0 {name=MNCN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1370 0 0 {name=l249 lab=CARB}
C {lab_pin.sym} 2000 1400 0 0 {name=l250 lab=SN2}
C {lab_pin.sym} 2040 1430 0 0 {name=l251 lab=ON2}
C {lab_pin.sym} 2040 1400 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1600 0 0 {name=MPCN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1630 0 0 {name=l253 lab=CARB}
C {lab_pin.sym} 2000 1600 0 0 {name=l254 lab=ZN2}
C {lab_pin.sym} 2040 1570 0 0 {name=l255 lab=ON2}
C {lab_pin.sym} 2040 1600 0 0 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1800 0 0 {name=MNVN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1770 0 0 {name=l257 lab=VCM}
C {lab_pin.sym} 2000 1800 0 0 {name=l258 lab=ZN2}
C {lab_pin.sym} 2040 1830 0 0 {name=l259 lab=ON2}
C {lab_pin.sym} 2040 1800 0 0 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 2000 0 0 {name=MPVN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 2030 0 0 {name=l261 lab=VCM}
C {lab_pin.sym} 2000 2000 0 0 {name=l262 lab=SN2}
C {lab_pin.sym} 2040 1970 0 0 {name=l263 lab=ON2}
C {lab_pin.sym} 2040 2000 0 0 {name=l264 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2240 0 0 0 {name=CON1 model=cap_cmim w=1.185u l=1.185u m=2 spiceprefix=X}
C {lab_pin.sym} 2240 -30 0 0 {name=l265 lab=INN}
C {lab_pin.sym} 2240 30 0 0 {name=l266 lab=ON1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 200 0 0 {name=MGAN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 230 0 0 {name=l267 lab=ZN1}
C {lab_pin.sym} 2220 200 0 0 {name=l268 lab=OSB}
C {lab_pin.sym} 2260 170 0 0 {name=l269 lab=VDD}
C {lab_pin.sym} 2260 200 0 0 {name=l270 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 400 0 0 {name=MGBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 430 0 0 {name=l271 lab=ZN1}
C {lab_pin.sym} 2220 400 0 0 {name=l272 lab=OFS1}
C {lab_pin.sym} 2260 370 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 2260 400 0 0 {name=l274 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 600 0 0 {name=MGCN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 570 0 0 {name=l275 lab=ZN1}
C {lab_pin.sym} 2220 600 0 0 {name=l276 lab=OSB}
C {lab_pin.sym} 2260 630 0 0 {name=l277 lab=MN1}
C {lab_pin.sym} 2260 600 0 0 {name=l278 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 800 0 0 {name=MGDN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 770 0 0 {name=l279 lab=MN1}
C {lab_pin.sym} 2220 800 0 0 {name=l280 lab=OFS1}
C {lab_pin.sym} 2260 830 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 2260 800 0 0 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1000 0 0 {name=MIPN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1030 0 0 {name=l283 lab=SN1}
C {lab_pin.sym} 2220 1000 0 0 {name=l284 lab=ZN1}
C {lab_pin.sym} 2260 970 0 0 {name=l285 lab=VDD}
C {lab_pin.sym} 2260 1000 0 0 {name=l286 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1200 0 0 {name=MINN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1170 0 0 {name=l287 lab=SN1}
C {lab_pin.sym} 2220 1200 0 0 {name=l288 lab=ZN1}
C {lab_pin.sym} 2260 1230 0 0 {name=l289 lab=VSS}
C {lab_pin.sym} 2260 1200 0 0 {name=l290 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1400 0 0 {name=MNCN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1370 0 0 {name=l291 lab=CARB}
C {lab_pin.sym} 2220 1400 0 0 {name=l292 lab=SN1}
C {lab_pin.sym} 2260 1430 0 0 {name=l293 lab=ON1}
C {lab_pin.sym} 2260 1400 0 0 {name=l294 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1600 0 0 {name=MPCN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1630 0 0 {name=l295 lab=CARB}
C {lab_pin.sym} 2220 1600 0 0 {name=l296 lab=ZN1}
C {lab_pin.sym} 2260 1570 0 0 {name=l297 lab=ON1}
C {lab_pin.sym} 2260 1600 0 0 {name=l298 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1800 0 0 {name=MNVN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1770 0 0 {name=l299 lab=VCM}
C {lab_pin.sym} 2220 1800 0 0 {name=l300 lab=ZN1}
C {lab_pin.sym} 2260 1830 0 0 {name=l301 lab=ON1}
C {lab_pin.sym} 2260 1800 0 0 {name=l302 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 2000 0 0 {name=MPVN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 2030 0 0 {name=l303 lab=VCM}
C {lab_pin.sym} 2220 2000 0 0 {name=l304 lab=SN1}
C {lab_pin.sym} 2260 1970 0 0 {name=l305 lab=ON1}
C {lab_pin.sym} 2260 2000 0 0 {name=l306 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2460 0 0 0 {name=CON0 model=cap_cmim w=1.185u l=1.185u m=1 spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 0 {name=l307 lab=INN}
C {lab_pin.sym} 2460 30 0 0 {name=l308 lab=ON0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 200 0 0 {name=MGAN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 230 0 0 {name=l309 lab=ZN0}
C {lab_pin.sym} 2440 200 0 0 {name=l310 lab=OSB}
C {lab_pin.sym} 2480 170 0 0 {name=l311 lab=VDD}
C {lab_pin.sym} 2480 200 0 0 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 400 0 0 {name=MGBN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 430 0 0 {name=l313 lab=ZN0}
C {lab_pin.sym} 2440 400 0 0 {name=l314 lab=OFS0}
C {lab_pin.sym} 2480 370 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} 2480 400 0 0 {name=l316 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 600 0 0 {name=MGCN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 570 0 0 {name=l317 lab=ZN0}
C {lab_pin.sym} 2440 600 0 0 {name=l318 lab=OSB}
C {lab_pin.sym} 2480 630 0 0 {name=l319 lab=MN0}
C {lab_pin.sym} 2480 600 0 0 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 800 0 0 {name=MGDN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 770 0 0 {name=l321 lab=MN0}
C {lab_pin.sym} 2440 800 0 0 {name=l322 lab=OFS0}
C {lab_pin.sym} 2480 830 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 2480 800 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 1000 0 0 {name=MIPN0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 1030 0 0 {name=l325 lab=SN0}
C {lab_pin.sym} 2440 1000 0 0 {name=l326 lab=ZN0}
C {lab_pin.sym} 2480 970 0 0 {name=l327 lab=VDD}
C {lab_pin.sym} 2480 1000 0 0 {name=l328 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 1200 0 0 {name=MINN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1170 0 0 {name=l329 lab=SN0}
C {lab_pin.sym} 2440 1200 0 0 {name=l330 lab=ZN0}
C {lab_pin.sym} 2480 1230 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} 2480 1200 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 1400 0 0 {name=MNCN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1370 0 0 {name=l333 lab=CARB}
C {lab_pin.sym} 2440 1400 0 0 {name=l334 lab=SN0}
C {lab_pin.sym} 2480 1430 0 0 {name=l335 lab=ON0}
C {lab_pin.sym} 2480 1400 0 0 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 1600 0 0 {name=MPCN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 1630 0 0 {name=l337 lab=CARB}
C {lab_pin.sym} 2440 1600 0 0 {name=l338 lab=ZN0}
C {lab_pin.sym} 2480 1570 0 0 {name=l339 lab=ON0}
C {lab_pin.sym} 2480 1600 0 0 {name=l340 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 1800 0 0 {name=MNVN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1770 0 0 {name=l341 lab=VCM}
C {lab_pin.sym} 2440 1800 0 0 {name=l342 lab=ZN0}
C {lab_pin.sym} 2480 1830 0 0 {name=l343 lab=ON0}
C {lab_pin.sym} 2480 1800 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 2000 0 0 {name=MPVN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 2030 0 0 {name=l345 lab=VCM}
C {lab_pin.sym} 2440 2000 0 0 {name=l346 lab=SN0}
C {lab_pin.sym} 2480 1970 0 0 {name=l347 lab=ON0}
C {lab_pin.sym} 2480 2000 0 0 {name=l348 lab=VDD}
T {units of 2.3 fF, groups 8 4 2 1} 1800 60 0 0 0.25 0.25 {}
T {select: sign and bit} 1800 260 0 0 0.25 0.25 {}
T {plate to CARB when selected, else VCM} 1800 1460 0 0 0.25 0.25 {}
