v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -400 -320 0 0 {name=p2 lab=IB_OTA}
C {opin.sym} -400 -280 0 0 {name=p3 lab=IB_DCFBP}
C {opin.sym} -400 -240 0 0 {name=p4 lab=IB_DCFBN}
C {opin.sym} -400 -200 0 0 {name=p5 lab=IB_LPF}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=X0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MC0 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=X0}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=VSS}
T {IBIAS diode, two units} 40 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=X1}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MC1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l13 lab=PG}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 220 -170 0 0 {name=l15 lab=X1}
C {lab_pin.sym} 220 -200 0 0 {name=l16 lab=VSS}
T {one unit, 0.5 uA reference} 240 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MP0 l=4u w=5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -470 0 0 {name=l17 lab=PG}
C {lab_pin.sym} 180 -500 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 220 -530 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 220 -500 0 0 {name=l20 lab=VDD}
T {reference, 10 units} 240 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MP1 l=4u w=10u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -470 0 0 {name=l21 lab=IB_OTA}
C {lab_pin.sym} 380 -500 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 420 -530 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 420 -500 0 0 {name=l24 lab=VDD}
T {1 uA, 20 units} 440 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MP2 l=4u w=5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -470 0 0 {name=l25 lab=IB_LPF}
C {lab_pin.sym} 580 -500 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 620 -530 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -500 0 0 {name=l28 lab=VDD}
T {0.5 uA, 10 units} 640 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=MP3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -470 0 0 {name=l29 lab=IB_DCFBP}
C {lab_pin.sym} 780 -500 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 820 -530 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 820 -500 0 0 {name=l32 lab=VDD}
T {50 nA, 1 unit} 840 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MP4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 0 {name=l33 lab=IB_DCFBN}
C {lab_pin.sym} 980 -500 0 0 {name=l34 lab=PG}
C {lab_pin.sym} 1020 -530 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1020 -500 0 0 {name=l36 lab=VDD}
T {50 nA, 1 unit} 1040 -450 0 0 0.25 0.25 {}
T {long channel for output resistance} 400 -600 0 0 0.25 0.25 {}
