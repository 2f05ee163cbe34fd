v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=B}
C {iopin.sym} 640 -260 0 0 {name=p2 lab=OUT}
C {iopin.sym} 640 260 0 0 {name=p3 lab=VCM}
C {ipin.sym} 0 -160 0 0 {name=p4 lab=G}
C {ipin.sym} 0 160 0 0 {name=p5 lab=GB}
C {iopin.sym} 0 -320 0 1 {name=p6 lab=VDD}
C {iopin.sym} 0 320 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -160 2 0 {name=MP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -190 320 -190 {}
N 320 -190 420 -190 {}
N 320 -260 320 -190 {}
N 320 -260 640 -260 {}
N 0 -160 180 -160 {}
C {lab_pin.sym} 460 -160 0 1 {name=l1 sig_type=std_logic lab=GB}
C {lab_pin.sym} 220 -160 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -160 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 220 -130 320 -130 {}
N 320 -130 420 -130 {}
N 320 -130 320 0 {}
N 320 0 320 130 {}
N 0 0 320 0 {}
N 220 130 320 130 {}
N 320 130 420 130 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 2 1 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 160 0 1 {name=MP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 190 320 190 {}
N 320 190 420 190 {}
N 320 190 320 260 {}
N 320 260 640 260 {}
N 0 160 180 160 {}
C {lab_pin.sym} 460 160 0 1 {name=l4 sig_type=std_logic lab=G}
C {lab_pin.sym} 220 160 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 160 0 0 {name=l6 sig_type=std_logic lab=VDD}
T {to the output when the bit is 1} 360 -300 0 0 0.25 0.25 {}
T {to VCM when the bit is 0} 360 280 0 0 0.25 0.25 {}
T {PMOS 3/0.13 carries the 0.6 to 0.9 V output} 500 -140 0 0 0.2 0.2 {}
T {at slow_cold, where the NMOS cannot (21.5 kohm)} 500 -120 0 0 0.2 0.2 {}
T {NMOS 0.5/0.13 for the low side} 40 -240 0 0 0.2 0.2 {}
