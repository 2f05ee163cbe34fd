v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IBIAS}
C {opin.sym} 1100 -80 0 0 {name=p2 lab=IB_OTA}
C {opin.sym} 1100 -160 0 0 {name=p3 lab=IB_DCFBP}
C {opin.sym} 1100 -200 0 0 {name=p4 lab=IB_DCFBN}
C {opin.sym} 1100 -120 0 0 {name=p5 lab=IB_LPF}
C {iopin.sym} -200 -400 0 1 {name=p6 lab=VDD}
C {iopin.sym} -200 300 0 1 {name=p7 lab=VSS}
N -200 0 -60 0 {}
N -60 0 20 0 {}
N 20 0 140 0 {}
N 20 50 20 0 {}
N -60 0 -60 80 {}
N -60 80 -60 200 {}
N -60 80 -20 80 {}
N -60 200 -20 200 {}
N 140 0 140 80 {}
N 140 80 140 200 {}
N 140 80 180 80 {}
N 140 200 180 200 {}
N 20 110 20 140 {}
N 20 140 20 170 {}
N 220 110 220 140 {}
N 220 140 220 170 {}
N 20 230 20 300 {}
N 220 230 220 300 {}
N -200 300 20 300 {}
N 20 300 220 300 {}
N 220 -330 220 -400 {}
N 180 -300 180 -360 {}
N 420 -330 420 -400 {}
N 380 -300 380 -360 {}
N 580 -330 580 -400 {}
N 540 -300 540 -360 {}
N 740 -330 740 -400 {}
N 700 -300 700 -360 {}
N 900 -330 900 -400 {}
N 860 -300 860 -360 {}
N -200 -400 220 -400 {}
N 220 -400 420 -400 {}
N 420 -400 580 -400 {}
N 580 -400 740 -400 {}
N 740 -400 900 -400 {}
N 140 -360 180 -360 {}
N 180 -360 380 -360 {}
N 380 -360 540 -360 {}
N 540 -360 700 -360 {}
N 700 -360 860 -360 {}
N 220 50 220 -230 {}
N 220 -230 220 -270 {}
N 220 -230 140 -230 {}
N 140 -230 140 -360 {}
N 900 -270 900 -200 {}
N 900 -200 1100 -200 {}
N 740 -270 740 -160 {}
N 740 -160 1100 -160 {}
N 580 -270 580 -120 {}
N 580 -120 1100 -120 {}
N 420 -270 420 -80 {}
N 420 -80 1100 -80 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN0 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MC0 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=MC1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP0 l=4u w=5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP1 l=4u w=15u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MP2 l=4u w=5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -300 0 0 {name=MP3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -300 0 0 {name=MP4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 80 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 20 140 0 0 {name=l5 sig_type=std_logic lab=X0}
C {lab_wire.sym} 220 140 0 0 {name=l6 sig_type=std_logic lab=X1}
C {lab_pin.sym} 220 -300 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -300 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -300 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -300 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 220 -230 0 0 {name=l12 sig_type=std_logic lab=PG}
T {IBIAS diode, two units} 40 240 0 0 0.15 0.15 {}
T {one unit, 0.5 uA reference} 240 240 0 0 0.15 0.15 {}
T {MC0, MC1: cascodes at the density} 330 70 0 0 0.15 0.15 {}
T {of the sinks, so X1 follows X0} 330 86 0 0 0.15 0.15 {}
T {reference, 10 units} 240 -250 0 0 0.15 0.15 {}
T {1.5 uA, 30 units: the OTA drives the drawn array's load} 440 -250 0 0 0.15 0.15 {}
T {0.5 uA, 10 units} 600 -250 0 0 0.15 0.15 {}
T {50 nA, 1 unit} 760 -250 0 0 0.15 0.15 {}
T {50 nA, 1 unit} 920 -250 0 0 0.15 0.15 {}
T {L = 4 for output resistance} 400 -460 0 0 0.15 0.15 {}
