v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1220 60 0 0 {name=p1 lab=IN}
C {iopin.sym} 1220 -640 0 0 {name=p2 lab=OUT}
C {ipin.sym} 1600 150 0 0 {name=p3 lab=RST}
C {ipin.sym} -160 120 0 0 {name=p4 lab=IB}
C {iopin.sym} -160 -760 0 1 {name=p5 lab=VDD}
C {iopin.sym} -160 420 0 1 {name=p6 lab=VSS}
N -160 -760 1820 -760 {}
N -160 420 1820 420 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MC0 l=0.5u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN0 l=10u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 230 20 270 {}
N 20 330 20 420 {}
N 20 200 50 200 {}
C {lab_pin.sym} 50 200 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 20 300 50 300 {}
C {lab_pin.sym} 50 300 0 0 {name=l2 sig_type=std_logic lab=VSS}
N -20 200 -60 200 {}
N -20 300 -60 300 {}
N -60 200 -60 300 {}
N -60 300 -60 370 {}
N 20 170 20 120 {}
N 20 120 -60 120 {}
N -60 120 -60 200 {}
N -160 120 -60 120 {}
T {IB diode, 10 units of 50 nA;} -150 450 0 0 0.2 0.2 {}
T {self-cascode keeps each unit's} -150 470 0 0 0.2 0.2 {}
T {drain near its diode's} -150 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 200 0 0 {name=MC3 l=0.5u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 300 0 0 {name=MN3 l=10u w=1.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 240 230 240 270 {}
N 240 330 240 420 {}
N 240 200 270 200 {}
C {lab_pin.sym} 270 200 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 240 300 270 300 {}
C {lab_pin.sym} 270 300 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 200 200 160 200 {}
N 200 300 160 300 {}
N 160 200 160 300 {}
N 160 300 160 370 {}
T {3 units, 15 nA} 150 450 0 0 0.2 0.2 {}
T {for the Y source} 150 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MC2 l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 300 0 0 {name=MN2 l=10u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 230 580 270 {}
N 580 330 580 420 {}
N 580 200 610 200 {}
C {lab_pin.sym} 610 200 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 580 300 610 300 {}
C {lab_pin.sym} 610 300 0 0 {name=l6 sig_type=std_logic lab=VSS}
N 540 200 500 200 {}
N 540 300 500 300 {}
N 500 200 500 300 {}
N 500 300 500 370 {}
T {tail, 4 units, 20 nA} 490 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MC1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=MN1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 230 980 270 {}
N 980 330 980 420 {}
N 980 200 1010 200 {}
C {lab_pin.sym} 1010 200 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 980 300 1010 300 {}
C {lab_pin.sym} 1010 300 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 940 200 900 200 {}
N 940 300 900 300 {}
N 900 200 900 300 {}
N 900 300 900 370 {}
T {replica sink, 1 unit, 5 nA} 890 450 0 0 0.2 0.2 {}
N -60 370 160 370 {}
N 160 370 500 370 {}
N 500 370 900 370 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -640 0 0 {name=MP0 l=4u w=1.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -640 0 0 {name=MP1 l=4u w=1.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 240 -670 240 -760 {}
N 440 -670 440 -760 {}
N 240 -640 270 -640 {}
C {lab_pin.sym} 270 -640 0 0 {name=l9 sig_type=std_logic lab=VDD}
N 440 -640 470 -640 {}
C {lab_pin.sym} 470 -640 0 0 {name=l10 sig_type=std_logic lab=VDD}
N 240 -610 240 -560 {}
N 240 -560 240 120 {}
N 240 120 240 170 {}
N 200 -640 180 -640 {}
N 180 -640 180 -560 {}
N 180 -560 240 -560 {}
N 240 -560 360 -560 {}
N 360 -560 360 -640 {}
N 360 -640 400 -640 {}
T {Y source, 15 nA: the half} 270 -720 0 0 0.2 0.2 {}
T {tail of the Y stacks and Ir} 270 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -100 0 0 {name=MS1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MS2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 -70 380 -30 {}
N 380 -100 410 -100 {}
C {lab_pin.sym} 410 -100 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 380 0 410 0 {}
C {lab_pin.sym} 410 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=MS3 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MS4 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 -70 500 -30 {}
N 500 -100 530 -100 {}
C {lab_pin.sym} 530 -100 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 500 0 530 0 {}
C {lab_pin.sym} 530 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -100 0 1 {name=MS5 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 1 {name=MS6 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 -70 660 -30 {}
N 660 -100 630 -100 {}
C {lab_pin.sym} 630 -100 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 660 0 630 0 {}
C {lab_pin.sym} 630 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 1 {name=MS7 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 1 {name=MS8 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 -70 780 -30 {}
N 780 -100 750 -100 {}
C {lab_pin.sym} 750 -100 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 780 0 750 0 {}
C {lab_pin.sym} 750 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 340 -100 320 -100 {}
N 340 0 320 0 {}
N 320 -200 320 -100 {}
N 320 -100 320 0 {}
N 380 -130 380 -200 {}
N 460 -100 440 -100 {}
N 460 0 440 0 {}
N 440 -200 440 -100 {}
N 440 -100 440 0 {}
N 500 -130 500 -200 {}
N 660 -130 660 -760 {}
N 780 -130 780 -760 {}
C {lab_pin.sym} 700 -100 0 0 {name=l19 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 700 0 0 0 {name=l20 sig_type=std_logic lab=IN}
C {lab_pin.sym} 820 -100 0 0 {name=l21 sig_type=std_logic lab=IN}
C {lab_pin.sym} 820 0 0 0 {name=l22 sig_type=std_logic lab=OUT}
N 380 30 380 120 {}
N 500 30 500 120 {}
N 660 30 660 120 {}
N 780 30 780 120 {}
N 580 170 580 120 {}
N 380 120 500 120 {}
N 500 120 580 120 {}
N 580 120 660 120 {}
N 660 120 780 120 {}
T {mean buffer: series pairs give} 330 170 0 0 0.2 0.2 {}
T {Y = soft minimum of IN and OUT,} 330 190 0 0 0.2 0.2 {}
T {both orders on the IN, OUT side;} 330 210 0 0 0.2 0.2 {}
T {0.3/2 keeps the gate on IN small} 330 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -100 0 0 {name=MR l=2u w=1.8u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 -100 1010 -100 {}
C {lab_pin.sym} 1010 -100 0 0 {name=l23 sig_type=std_logic lab=VDD}
N 440 -610 440 -200 {}
N 320 -200 380 -200 {lab=Y}
N 380 -200 440 -200 {lab=Y}
N 440 -200 500 -200 {lab=Y}
N 500 -200 980 -200 {lab=Y}
N 980 -130 980 -200 {}
T {replica on Y, 12 units of 0.15/2,} 1000 -150 0 0 0.2 0.2 {}
T {sets RP for about 5 nA; 12, not 10, for linearity when cold} 1000 -130 0 0 0.2 0.2 {}
N 940 -100 920 -100 {}
N 920 -100 920 -40 {}
N 920 -40 980 -40 {}
N 980 -70 980 -40 {}
N 980 -40 980 60 {}
N 980 60 980 170 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -560 0 0 {name=MF1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -560 1250 -560 {}
C {lab_pin.sym} 1250 -560 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -460 0 0 {name=MF2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -460 1250 -460 {}
C {lab_pin.sym} 1250 -460 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -360 0 0 {name=MF3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -360 1250 -360 {}
C {lab_pin.sym} 1250 -360 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -260 0 0 {name=MF4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -260 1250 -260 {}
C {lab_pin.sym} 1250 -260 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -160 0 0 {name=MF5 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -160 1250 -160 {}
C {lab_pin.sym} 1250 -160 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=MF6 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -60 1250 -60 {}
C {lab_pin.sym} 1250 -60 0 0 {name=l29 sig_type=std_logic lab=VDD}
N 1220 -530 1220 -490 {}
N 1220 -430 1220 -390 {}
N 1220 -330 1220 -290 {}
N 1220 -230 1220 -190 {}
N 1220 -130 1220 -90 {}
N 1180 -560 1160 -560 {}
N 1180 -460 1160 -460 {}
N 1180 -360 1160 -360 {}
N 1180 -260 1160 -260 {}
N 1180 -160 1160 -160 {}
N 1180 -60 1160 -60 {}
N 1160 -560 1160 -460 {}
N 1160 -460 1160 -360 {}
N 1160 -360 1160 -260 {}
N 1160 -260 1160 -160 {}
N 1160 -160 1160 -60 {}
N 1160 -60 1160 60 {}
N 980 60 1160 60 {}
N 1220 -590 1220 -640 {}
N 1220 -30 1220 60 {}
T {pseudo-resistor, six 0.15/2 in series, about 2.5 nS} 1260 -700 0 0 0.2 0.2 {}
T {at zero volts and odd in IN - OUT because RP} 1260 -680 0 0 0.2 0.2 {}
T {follows Y; narrow units keep the gate area} 1260 -660 0 0 0.2 0.2 {}
T {on RP small} 1260 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -300 0 0 {name=MSP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -300 0 1 {name=MSN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1440 -330 1440 -360 {}
N 1440 -360 1490 -360 {}
N 1490 -360 1540 -360 {}
N 1540 -360 1540 -330 {}
N 1440 -270 1440 -240 {}
N 1440 -240 1490 -240 {}
N 1490 -240 1540 -240 {}
N 1540 -240 1540 -270 {}
C {lab_pin.sym} 1490 -360 0 0 {name=l30 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1490 -240 0 0 {name=l31 sig_type=std_logic lab=IN}
N 1440 -300 1470 -300 {}
C {lab_pin.sym} 1470 -300 0 0 {name=l32 sig_type=std_logic lab=VDD}
N 1540 -300 1510 -300 {}
C {lab_pin.sym} 1510 -300 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -300 0 0 {name=l34 sig_type=std_logic lab=RST}
T {reset, minimum size for low injection} 1380 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 70 1720 -760 {}
N 1720 230 1720 420 {}
N 1720 100 1750 100 {}
C {lab_pin.sym} 1750 100 0 0 {name=l35 sig_type=std_logic lab=VDD}
N 1720 200 1750 200 {}
C {lab_pin.sym} 1750 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
N 1720 130 1720 150 {}
N 1720 150 1720 170 {}
N 1680 100 1640 100 {}
N 1640 100 1640 150 {}
N 1640 150 1640 200 {}
N 1640 200 1680 200 {}
N 1600 150 1640 150 {}
N 1720 150 1780 150 {}
N 1780 150 1780 -180 {}
N 1780 -180 1340 -180 {}
N 1340 -180 1340 -300 {}
N 1340 -300 1400 -300 {}
T {RST inverter} 1760 190 0 0 0.2 0.2 {}
