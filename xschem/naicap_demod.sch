v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -680 -720 0 0 {name=p1 lab=INP}
C {ipin.sym} -680 720 0 0 {name=p2 lab=INN}
C {opin.sym} 0 -720 0 0 {name=p3 lab=OUTP}
C {opin.sym} 0 720 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -1680 -230 0 0 {name=p5 lab=PHI1}
C {ipin.sym} -1200 -230 0 0 {name=p6 lab=PHI2}
C {iopin.sym} -1720 -380 0 1 {name=p7 lab=VDD}
C {iopin.sym} -1720 -80 0 1 {name=p8 lab=VSS}
N -1580 -270 -1580 -230 {}
N -1580 -230 -1580 -190 {}
N -1620 -300 -1620 -230 {}
N -1620 -230 -1620 -160 {}
N -1580 -330 -1580 -380 {}
N -1580 -130 -1580 -80 {}
N -1420 -270 -1420 -230 {}
N -1420 -230 -1420 -190 {}
N -1460 -300 -1460 -230 {}
N -1460 -230 -1460 -160 {}
N -1420 -330 -1420 -380 {}
N -1420 -130 -1420 -80 {}
N -1100 -270 -1100 -230 {}
N -1100 -230 -1100 -190 {}
N -1140 -300 -1140 -230 {}
N -1140 -230 -1140 -160 {}
N -1100 -330 -1100 -380 {}
N -1100 -130 -1100 -80 {}
N -940 -270 -940 -230 {}
N -940 -230 -940 -190 {}
N -980 -300 -980 -230 {}
N -980 -230 -980 -160 {}
N -940 -330 -940 -380 {}
N -940 -130 -940 -80 {}
N -1520 -230 -1520 -200 {}
N -1520 -140 -1520 -80 {}
N -1360 -230 -1360 -200 {}
N -1360 -140 -1360 -80 {}
N -1040 -230 -1040 -200 {}
N -1040 -140 -1040 -80 {}
N -880 -230 -880 -200 {}
N -880 -140 -880 -80 {}
N -1680 -230 -1620 -230 {}
N -1580 -230 -1520 -230 {}
N -1520 -230 -1460 -230 {}
N -1420 -230 -1360 -230 {}
N -1360 -230 -1320 -230 {}
N -1200 -230 -1140 -230 {}
N -1100 -230 -1040 -230 {}
N -1040 -230 -980 -230 {}
N -940 -230 -880 -230 {}
N -880 -230 -840 -230 {}
N -1720 -380 -1580 -380 {}
N -1580 -380 -1420 -380 {}
N -1420 -380 -1100 -380 {}
N -1100 -380 -940 -380 {}
N -1720 -80 -1580 -80 {}
N -1580 -80 -1520 -80 {}
N -1520 -80 -1420 -80 {}
N -1420 -80 -1360 -80 {}
N -1360 -80 -1100 -80 {}
N -1100 -80 -1040 -80 {}
N -1040 -80 -940 -80 {}
N -940 -80 -880 -80 {}
N -330 -820 -330 -720 {}
N -330 -720 -330 -620 {}
N -270 -820 -270 -720 {}
N -270 -720 -270 -620 {}
N -300 -820 -300 -880 {}
N -300 -620 -300 -560 {}
N -330 -340 -330 -240 {}
N -330 -240 -330 -140 {}
N -270 -340 -270 -240 {}
N -270 -240 -270 -140 {}
N -300 -340 -300 -400 {}
N -300 -140 -300 -80 {}
N -330 140 -330 240 {}
N -330 240 -330 340 {}
N -270 140 -270 240 {}
N -270 240 -270 340 {}
N -300 140 -300 80 {}
N -300 340 -300 400 {}
N -330 620 -330 720 {}
N -330 720 -330 820 {}
N -270 620 -270 720 {}
N -270 720 -270 820 {}
N -300 620 -300 560 {}
N -300 820 -300 880 {}
N -680 -720 -520 -720 {}
N -520 -720 -330 -720 {}
N -520 -720 -520 240 {}
N -520 240 -330 240 {}
N -680 720 -440 720 {}
N -440 720 -330 720 {}
N -440 720 -440 -240 {}
N -440 -240 -330 -240 {}
N -270 -720 -160 -720 {}
N -160 -720 0 -720 {}
N -160 -720 -160 -240 {}
N -160 -240 -270 -240 {}
N -270 240 -160 240 {}
N -160 240 -160 720 {}
N -270 720 -160 720 {}
N -160 720 0 720 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1600 -300 0 0 {name=MP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 -160 0 0 {name=MN10 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1440 -300 0 0 {name=MP11 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1440 -160 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1120 -300 0 0 {name=MP20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 -160 0 0 {name=MN20 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -300 0 0 {name=MP21 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 -160 0 0 {name=MN21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -800 1 1 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -640 1 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 640 1 1 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 800 1 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 160 1 1 {name=MPC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 320 1 0 {name=MNC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -320 1 1 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -160 1 0 {name=MND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} -1520 -170 0 0 {name=CW0 m=1 value=2f}
C {capa.sym} -1360 -170 0 0 {name=CW1 m=1 value=2f}
C {capa.sym} -1040 -170 0 0 {name=CW2 m=1 value=2f}
C {capa.sym} -880 -170 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} -1580 -300 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1580 -160 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1420 -300 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1420 -160 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1100 -300 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1100 -160 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -940 -300 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -940 -160 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -1520 -230 0 0 {name=l9 sig_type=std_logic lab=P1B}
C {lab_pin.sym} -1320 -230 0 1 {name=l10 sig_type=std_logic lab=P1D}
C {lab_wire.sym} -1040 -230 0 0 {name=l11 sig_type=std_logic lab=P2B}
C {lab_pin.sym} -840 -230 0 1 {name=l12 sig_type=std_logic lab=P2D}
C {lab_pin.sym} -300 -780 3 0 {name=l13 sig_type=std_logic lab=P1B}
C {lab_pin.sym} -300 -660 1 0 {name=l14 sig_type=std_logic lab=P1D}
C {lab_pin.sym} -300 -880 1 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 -560 3 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 -300 3 0 {name=l17 sig_type=std_logic lab=P2B}
C {lab_pin.sym} -300 -180 1 0 {name=l18 sig_type=std_logic lab=P2D}
C {lab_pin.sym} -300 -400 1 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 -80 3 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 180 3 0 {name=l21 sig_type=std_logic lab=P2B}
C {lab_pin.sym} -300 300 1 0 {name=l22 sig_type=std_logic lab=P2D}
C {lab_pin.sym} -300 80 1 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 400 3 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 660 3 0 {name=l25 sig_type=std_logic lab=P1B}
C {lab_pin.sym} -300 780 1 0 {name=l26 sig_type=std_logic lab=P1D}
C {lab_pin.sym} -300 560 1 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 880 3 0 {name=l28 sig_type=std_logic lab=VSS}
T {MP10 trips high, so the switches} -1720 -450 0 0 0.15 0.15 {}
T {open early on a falling PHI edge} -1720 -430 0 0 0.15 0.15 {}
T {MP11 trips low for the same reason} -1540 -410 0 0 0.15 0.15 {}
T {CW0 to CW3: estimated wire loads} -1580 -60 0 0 0.15 0.15 {}
T {PHI1: INP to OUTP, INN to OUTN} -140 -860 0 0 0.15 0.15 {}
T {PHI2: INP to OUTN, INN to OUTP} -140 -840 0 0 0.15 0.15 {}
T {2u/0.13 PMOS carries mid-rail at 1.08 V,} -140 -40 0 0 0.15 0.15 {}
T {all four switches alike, so both} -140 -20 0 0 0.15 0.15 {}
T {outputs get the same injection} -140 0 0 0 0.15 0.15 {}
