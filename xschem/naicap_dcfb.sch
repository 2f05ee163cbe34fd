v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=RST}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=IB}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1 l=10u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=X1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MC1 l=0.5u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=IB}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=X1}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=VSS}
T {IB diode, ten units} 40 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MB2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=X2}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MC2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l13 lab=RP}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 220 -170 0 0 {name=l15 lab=X2}
C {lab_pin.sym} 220 -200 0 0 {name=l16 lab=VSS}
T {one unit, IB/10 to the replica} 240 50 0 0 0.25 0.25 {}
T {self-cascode: MB1 and MB2 at equal drain voltage} 0 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MR l=2u w=2.1u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l17 lab=RP}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=RP}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VDD}
T {replica, 14 units of 0.15/2 on OUT} 440 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l21 lab=N1}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=RP}
C {lab_pin.sym} 620 -30 0 0 {name=l23 lab=OUT}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l25 lab=N2}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=RP}
C {lab_pin.sym} 820 -30 0 0 {name=l27 lab=N1}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l29 lab=N3}
C {lab_pin.sym} 980 0 0 0 {name=l30 lab=RP}
C {lab_pin.sym} 1020 -30 0 0 {name=l31 lab=N2}
C {lab_pin.sym} 1020 0 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l33 lab=N4}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=RP}
C {lab_pin.sym} 1220 -30 0 0 {name=l35 lab=N3}
C {lab_pin.sym} 1220 0 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP5 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l37 lab=N5}
C {lab_pin.sym} 1380 0 0 0 {name=l38 lab=RP}
C {lab_pin.sym} 1420 -30 0 0 {name=l39 lab=N4}
C {lab_pin.sym} 1420 0 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP6 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l41 lab=IN}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=RP}
C {lab_pin.sym} 1620 -30 0 0 {name=l43 lab=N5}
C {lab_pin.sym} 1620 0 0 0 {name=l44 lab=VDD}
T {pseudo-resistor, 6 units in series, I0 = Ir/84} 600 60 0 0 0.25 0.25 {}
T {narrow units keep the gate area and its coupling into IN small} 600 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MSN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l45 lab=IN}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=RST}
C {lab_pin.sym} 20 430 0 0 {name=l47 lab=OUT}
C {lab_pin.sym} 20 400 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MSP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l49 lab=OUT}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=RSTB}
C {lab_pin.sym} 220 370 0 0 {name=l51 lab=IN}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=VDD}
T {reset gate, minimum size for low injection} 0 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 340 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l53 lab=RSTB}
C {lab_pin.sym} 380 340 0 0 {name=l54 lab=RST}
C {lab_pin.sym} 420 310 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 420 340 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l57 lab=RSTB}
C {lab_pin.sym} 380 420 0 0 {name=l58 lab=RST}
C {lab_pin.sym} 420 450 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 420 420 0 0 {name=l60 lab=VSS}
T {RST inverter} 440 480 0 0 0.25 0.25 {}
