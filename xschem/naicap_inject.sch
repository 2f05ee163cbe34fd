v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 2560 -240 0 0 {name=p1 lab=INP}
C {iopin.sym} 2560 840 0 0 {name=p2 lab=INN}
C {ipin.sym} -100 200 0 0 {name=p3 lab=CARB}
C {ipin.sym} -500 560 0 0 {name=p4 lab=VCM}
C {ipin.sym} -500 300 0 0 {name=p5 lab=OSIGN}
C {ipin.sym} -500 640 0 0 {name=p6 lab=OFS3}
C {ipin.sym} -500 680 0 0 {name=p7 lab=OFS2}
C {ipin.sym} -500 720 0 0 {name=p8 lab=OFS1}
C {ipin.sym} -500 760 0 0 {name=p9 lab=OFS0}
C {iopin.sym} -500 160 0 1 {name=p10 lab=VDD}
C {iopin.sym} -500 440 0 1 {name=p11 lab=VSS}
N 100 -150 100 -240 {}
N 100 750 100 840 {}
N 100 -90 100 200 {}
N 100 200 100 690 {}
N -100 200 100 200 {}
N -500 300 -320 300 {}
N -320 240 -320 300 {}
N -320 300 -320 360 {}
N -280 270 -280 300 {}
N -280 300 -280 330 {}
N -280 300 -200 300 {}
N -280 210 -280 160 {}
N -280 160 -500 160 {}
N -280 390 -280 440 {}
N -280 440 -500 440 {}
N 300 -60 280 -60 {}
N 300 -20 280 -20 {}
N 300 20 280 20 {}
N 300 60 280 60 {}
N 400 -100 400 -130 {}
N 400 100 400 130 {}
N 560 -150 560 -240 {}
N 500 0 560 0 {}
N 560 0 560 -90 {}
N 300 540 280 540 {}
N 300 580 280 580 {}
N 300 620 280 620 {}
N 300 660 280 660 {}
N 400 500 400 470 {}
N 400 700 400 730 {}
N 560 750 560 840 {}
N 500 600 560 600 {}
N 560 600 560 690 {}
N 900 -60 880 -60 {}
N 900 -20 880 -20 {}
N 900 20 880 20 {}
N 900 60 880 60 {}
N 1000 -100 1000 -130 {}
N 1000 100 1000 130 {}
N 1160 -150 1160 -240 {}
N 1100 0 1160 0 {}
N 1160 0 1160 -90 {}
N 900 540 880 540 {}
N 900 580 880 580 {}
N 900 620 880 620 {}
N 900 660 880 660 {}
N 1000 500 1000 470 {}
N 1000 700 1000 730 {}
N 1160 750 1160 840 {}
N 1100 600 1160 600 {}
N 1160 600 1160 690 {}
N 1500 -60 1480 -60 {}
N 1500 -20 1480 -20 {}
N 1500 20 1480 20 {}
N 1500 60 1480 60 {}
N 1600 -100 1600 -130 {}
N 1600 100 1600 130 {}
N 1760 -150 1760 -240 {}
N 1700 0 1760 0 {}
N 1760 0 1760 -90 {}
N 1500 540 1480 540 {}
N 1500 580 1480 580 {}
N 1500 620 1480 620 {}
N 1500 660 1480 660 {}
N 1600 500 1600 470 {}
N 1600 700 1600 730 {}
N 1760 750 1760 840 {}
N 1700 600 1760 600 {}
N 1760 600 1760 690 {}
N 2100 -60 2080 -60 {}
N 2100 -20 2080 -20 {}
N 2100 20 2080 20 {}
N 2100 60 2080 60 {}
N 2200 -100 2200 -130 {}
N 2200 100 2200 130 {}
N 2360 -150 2360 -240 {}
N 2300 0 2360 0 {}
N 2360 0 2360 -90 {}
N 2100 540 2080 540 {}
N 2100 580 2080 580 {}
N 2100 620 2080 620 {}
N 2100 660 2080 660 {}
N 2200 500 2200 470 {}
N 2200 700 2200 730 {}
N 2360 750 2360 840 {}
N 2300 600 2360 600 {}
N 2360 600 2360 690 {}
N 100 -240 560 -240 {}
N 560 -240 1160 -240 {}
N 1160 -240 1760 -240 {}
N 1760 -240 2360 -240 {}
N 2360 -240 2560 -240 {}
N 100 840 560 840 {}
N 560 840 1160 840 {}
N 1160 840 1760 840 {}
N 1760 840 2360 840 {}
N 2360 840 2560 840 {}
C {sg13g2_pr/cap_cmim.sym} 100 -120 0 0 {name=CCMP model=cap_cmim w=25.775u l=25.775u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 720 2 1 {name=CCMN model=cap_cmim w=25.775u l=25.775u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 240 0 0 {name=MSIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 360 0 0 {name=MSIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 -120 0 1 {name=COP3[7:0] model=cap_cmim w=1.185u l=1.185u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 720 2 0 {name=CON3[7:0] model=cap_cmim w=1.185u l=1.185u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 -120 0 1 {name=COP2[3:0] model=cap_cmim w=1.185u l=1.185u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 720 2 0 {name=CON2[3:0] model=cap_cmim w=1.185u l=1.185u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1760 -120 0 1 {name=COP1[1:0] model=cap_cmim w=1.185u l=1.185u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1760 720 2 0 {name=CON1[1:0] model=cap_cmim w=1.185u l=1.185u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2360 -120 0 1 {name=COP0 model=cap_cmim w=1.185u l=1.185u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2360 720 2 0 {name=CON0 model=cap_cmim w=1.185u l=1.185u m=1 spiceprefix=X}
C {xschem/naicap_ofsslice.sym} 400 0 0 0 {name=XP3}
C {xschem/naicap_ofsslice.sym} 400 600 0 0 {name=XN3}
C {xschem/naicap_ofsslice.sym} 1000 0 0 0 {name=XP2}
C {xschem/naicap_ofsslice.sym} 1000 600 0 0 {name=XN2}
C {xschem/naicap_ofsslice.sym} 1600 0 0 0 {name=XP1}
C {xschem/naicap_ofsslice.sym} 1600 600 0 0 {name=XN1}
C {xschem/naicap_ofsslice.sym} 2200 0 0 0 {name=XP0}
C {xschem/naicap_ofsslice.sym} 2200 600 0 0 {name=XN0}
C {lab_pin.sym} -200 300 0 1 {name=l1 sig_type=std_logic lab=OSB}
C {lab_pin.sym} -280 240 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 360 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -60 0 0 {name=l4 sig_type=std_logic lab=OSIGN}
C {lab_pin.sym} 280 -20 0 0 {name=l5 sig_type=std_logic lab=OFS3}
C {lab_pin.sym} 280 20 0 0 {name=l6 sig_type=std_logic lab=CARB}
C {lab_pin.sym} 280 60 0 0 {name=l7 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 400 -130 1 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 130 3 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 560 0 0 0 {name=l10 sig_type=std_logic lab=OP3}
C {lab_pin.sym} 280 540 0 0 {name=l11 sig_type=std_logic lab=OSB}
C {lab_pin.sym} 280 580 0 0 {name=l12 sig_type=std_logic lab=OFS3}
C {lab_pin.sym} 280 620 0 0 {name=l13 sig_type=std_logic lab=CARB}
C {lab_pin.sym} 280 660 0 0 {name=l14 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 400 470 1 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 730 3 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 560 600 0 0 {name=l17 sig_type=std_logic lab=ON3}
C {lab_pin.sym} 880 -60 0 0 {name=l18 sig_type=std_logic lab=OSIGN}
C {lab_pin.sym} 880 -20 0 0 {name=l19 sig_type=std_logic lab=OFS2}
C {lab_pin.sym} 880 20 0 0 {name=l20 sig_type=std_logic lab=CARB}
C {lab_pin.sym} 880 60 0 0 {name=l21 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1000 -130 1 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 130 3 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1160 0 0 0 {name=l24 sig_type=std_logic lab=OP2}
C {lab_pin.sym} 880 540 0 0 {name=l25 sig_type=std_logic lab=OSB}
C {lab_pin.sym} 880 580 0 0 {name=l26 sig_type=std_logic lab=OFS2}
C {lab_pin.sym} 880 620 0 0 {name=l27 sig_type=std_logic lab=CARB}
C {lab_pin.sym} 880 660 0 0 {name=l28 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1000 470 1 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 730 3 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1160 600 0 0 {name=l31 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 1480 -60 0 0 {name=l32 sig_type=std_logic lab=OSIGN}
C {lab_pin.sym} 1480 -20 0 0 {name=l33 sig_type=std_logic lab=OFS1}
C {lab_pin.sym} 1480 20 0 0 {name=l34 sig_type=std_logic lab=CARB}
C {lab_pin.sym} 1480 60 0 0 {name=l35 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1600 -130 1 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 130 3 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1760 0 0 0 {name=l38 sig_type=std_logic lab=OP1}
C {lab_pin.sym} 1480 540 0 0 {name=l39 sig_type=std_logic lab=OSB}
C {lab_pin.sym} 1480 580 0 0 {name=l40 sig_type=std_logic lab=OFS1}
C {lab_pin.sym} 1480 620 0 0 {name=l41 sig_type=std_logic lab=CARB}
C {lab_pin.sym} 1480 660 0 0 {name=l42 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1600 470 1 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 730 3 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1760 600 0 0 {name=l45 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 2080 -60 0 0 {name=l46 sig_type=std_logic lab=OSIGN}
C {lab_pin.sym} 2080 -20 0 0 {name=l47 sig_type=std_logic lab=OFS0}
C {lab_pin.sym} 2080 20 0 0 {name=l48 sig_type=std_logic lab=CARB}
C {lab_pin.sym} 2080 60 0 0 {name=l49 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2200 -130 1 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 130 3 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2360 0 0 0 {name=l52 sig_type=std_logic lab=OP0}
C {lab_pin.sym} 2080 540 0 0 {name=l53 sig_type=std_logic lab=OSB}
C {lab_pin.sym} 2080 580 0 0 {name=l54 sig_type=std_logic lab=OFS0}
C {lab_pin.sym} 2080 620 0 0 {name=l55 sig_type=std_logic lab=CARB}
C {lab_pin.sym} 2080 660 0 0 {name=l56 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2200 470 1 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 730 3 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2360 600 0 0 {name=l59 sig_type=std_logic lab=ON0}
T {Ccm, 1 pF each, cancels the carrier on the inputs} 120 230 0 0 0.15 0.15 {}
T {units of 2.3 fF, groups 8 4 2 1, one instance} 560 -330 0 0 0.15 0.15 {}
T {a unit so each gets its own mismatch draw} 560 -314 0 0 0.15 0.15 {}
T {OSIGN high puts the units on INP, low on INN} 560 280 0 0 0.15 0.15 {}
