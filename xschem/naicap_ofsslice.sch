v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -640 -60 0 0 {name=p1 lab=SIGN}
C {ipin.sym} -640 60 0 0 {name=p2 lab=BIT}
C {ipin.sym} 60 -170 0 0 {name=p3 lab=CARB}
C {ipin.sym} 60 210 0 0 {name=p4 lab=VCM}
C {opin.sym} 340 20 0 0 {name=p5 lab=PLATE}
C {iopin.sym} -640 -340 0 1 {name=p6 lab=VDD}
C {iopin.sym} -640 420 0 1 {name=p7 lab=VSS}
N -480 -190 -480 -150 {}
N -480 -150 -300 -150 {}
N -300 -150 -180 -150 {}
N -300 -190 -300 -150 {}
N -300 -150 -300 -90 {}
N -300 -30 -300 0 {}
N -300 0 -300 30 {}
N -640 -60 -560 -60 {}
N -560 -60 -340 -60 {}
N -560 -60 -560 -220 {}
N -560 -220 -520 -220 {}
N -640 60 -380 60 {}
N -380 60 -340 60 {}
N -380 60 -380 -220 {}
N -380 -220 -340 -220 {}
N -180 -220 -180 -150 {}
N -180 -150 -180 -80 {}
N -140 -190 -140 -150 {}
N -140 -150 -140 -110 {}
N -140 -150 -80 -150 {}
N 170 -260 170 -170 {}
N 170 -170 170 -80 {}
N 170 120 170 210 {}
N 170 210 170 300 {}
N 60 -170 170 -170 {}
N 60 210 170 210 {}
N 230 -260 230 -170 {}
N 230 -170 230 -80 {}
N 230 -80 230 20 {}
N 230 20 230 120 {}
N 230 120 230 210 {}
N 230 210 230 300 {}
N 230 20 340 20 {}
N 200 -260 200 -340 {}
N 200 300 200 420 {}
N -480 -250 -480 -340 {}
N -300 -250 -300 -340 {}
N -140 -250 -140 -340 {}
N -300 90 -300 420 {}
N -140 -50 -140 420 {}
N -640 -340 -480 -340 {}
N -480 -340 -300 -340 {}
N -300 -340 -140 -340 {}
N -140 -340 200 -340 {}
N -640 420 -300 420 {}
N -300 420 -140 420 {}
N -140 420 200 420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -220 0 0 {name=MGA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -220 0 0 {name=MGB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -60 0 0 {name=MGC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 60 0 0 {name=MGD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -220 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -80 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 3 1 {name=MNC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 1 1 {name=MPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 3 1 {name=MNV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 140 1 1 {name=MPV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -220 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 -220 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 -220 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 -60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 60 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 -80 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -300 -150 0 0 {name=l7 sig_type=std_logic lab=ONB}
C {lab_wire.sym} -300 0 0 0 {name=l8 sig_type=std_logic lab=MID}
C {lab_pin.sym} -80 -150 0 1 {name=l9 sig_type=std_logic lab=ON}
C {lab_pin.sym} 200 -220 3 0 {name=l10 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 200 -120 1 0 {name=l11 sig_type=std_logic lab=ON}
C {lab_pin.sym} 200 160 3 0 {name=l12 sig_type=std_logic lab=ON}
C {lab_pin.sym} 200 260 1 0 {name=l13 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 200 -80 3 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 120 1 0 {name=l15 sig_type=std_logic lab=VDD}
T {select: sign and bit, static once} -500 -300 0 0 0.15 0.15 {}
T {trimmed, so minimum size} -500 -284 0 0 0.15 0.15 {}
T {plate to CARB when selected, else VCM} 260 -60 0 0 0.15 0.15 {}
T {complementary, CARB swings 0.45 to 1.05 V} 260 -44 0 0 0.15 0.15 {}
