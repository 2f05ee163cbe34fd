v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -500 800 0 0 {name=p2 lab=INN}
C {opin.sym} 1000 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} 1000 880 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -960 120 0 0 {name=p5 lab=IB}
C {iopin.sym} -960 -260 0 1 {name=p6 lab=VDD}
C {iopin.sym} -960 420 0 1 {name=p7 lab=VSS}
N -500 0 -410 0 {}
N -350 0 -280 0 {}
N -280 0 -210 0 {}
N -280 0 -280 -120 {}
N -280 -120 -30 -120 {}
N -150 0 -100 0 {}
N -100 0 0 0 {}
N 0 0 80 0 {}
N -100 0 -100 50 {}
N 0 0 0 50 {}
N -100 110 -100 420 {}
N 0 110 0 420 {}
N 120 -30 120 -260 {}
N 120 30 120 80 {}
N 120 0 160 0 {}
N 160 0 160 80 {}
N 30 -120 520 -120 {}
N 520 -120 520 80 {}
N 240 140 200 140 {}
N 200 140 200 80 {}
N 240 200 240 420 {}
N 340 230 340 260 {}
N 340 260 340 290 {}
N 340 350 340 420 {}
N 340 170 340 80 {}
N 500 230 500 260 {}
N 500 260 500 290 {}
N 500 350 500 420 {}
N 500 170 500 80 {}
N 660 230 660 260 {}
N 660 260 660 290 {}
N 660 350 660 420 {}
N 660 170 660 80 {}
N 820 230 820 260 {}
N 820 260 820 290 {}
N 820 350 820 420 {}
N 820 170 820 80 {}
N 340 260 500 260 {}
N 500 260 660 260 {}
N 660 260 820 260 {}
N 120 80 160 80 {}
N 160 80 200 80 {}
N 200 80 240 80 {}
N 240 80 340 80 {}
N 340 80 500 80 {}
N 500 80 520 80 {}
N 520 80 660 80 {}
N 660 80 820 80 {}
N 820 80 1000 80 {}
N -960 120 -860 120 {}
N -860 120 -780 120 {}
N -780 120 -780 170 {}
N -860 120 -860 200 {}
N -860 200 -860 320 {}
N -860 200 -820 200 {}
N -860 320 -820 320 {}
N -780 230 -780 260 {}
N -780 260 -780 290 {}
N -780 350 -780 420 {}
N -960 420 -780 420 {}
N -780 420 -100 420 {}
N -100 420 0 420 {}
N 0 420 240 420 {}
N 240 420 340 420 {}
N 340 420 500 420 {}
N 500 420 660 420 {}
N 660 420 820 420 {}
N -960 -260 120 -260 {}
N -500 800 -410 800 {}
N -350 800 -280 800 {}
N -280 800 -210 800 {}
N -280 800 -280 680 {}
N -280 680 -30 680 {}
N -150 800 -100 800 {}
N -100 800 0 800 {}
N 0 800 80 800 {}
N -100 800 -100 850 {}
N 0 800 0 850 {}
N -100 910 -100 1220 {}
N 0 910 0 1220 {}
N 120 770 120 540 {}
N 120 830 120 880 {}
N 120 800 160 800 {}
N 160 800 160 880 {}
N 30 680 520 680 {}
N 520 680 520 880 {}
N 240 940 200 940 {}
N 200 940 200 880 {}
N 240 1000 240 1220 {}
N 340 1030 340 1060 {}
N 340 1060 340 1090 {}
N 340 1150 340 1220 {}
N 340 970 340 880 {}
N 500 1030 500 1060 {}
N 500 1060 500 1090 {}
N 500 1150 500 1220 {}
N 500 970 500 880 {}
N 660 1030 660 1060 {}
N 660 1060 660 1090 {}
N 660 1150 660 1220 {}
N 660 970 660 880 {}
N 820 1030 820 1060 {}
N 820 1060 820 1090 {}
N 820 1150 820 1220 {}
N 820 970 820 880 {}
N 340 1060 500 1060 {}
N 500 1060 660 1060 {}
N 660 1060 820 1060 {}
N 120 880 160 880 {}
N 160 880 200 880 {}
N 200 880 240 880 {}
N 240 880 340 880 {}
N 340 880 500 880 {}
N 500 880 520 880 {}
N 520 880 660 880 {}
N 660 880 820 880 {}
N 820 880 1000 880 {}
N -560 540 120 540 {}
N -560 1220 -100 1220 {}
N -100 1220 0 1220 {}
N 0 1220 240 1220 {}
N 240 1220 340 1220 {}
N 340 1220 500 1220 {}
N 500 1220 660 1220 {}
N 660 1220 820 1220 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 200 0 0 {name=MBT l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 320 0 0 {name=MBB l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -380 0 3 0 {name=R1P w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=15 m=1}
C {sg13g2_pr/rhigh.sym} -180 0 3 0 {name=R2P w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=15 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 -120 3 0 {name=C1P model=cap_cmim w=19.75e-6 l=19.75e-6 m=18 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -100 80 0 0 {name=C2P model=cap_cmim w=19.75e-6 l=19.75e-6 m=8 spiceprefix=X}
C {capa.sym} 0 80 0 0 {name=CWP m=1 value=5f}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MFP l=20u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/isolbox.sym} 240 140 0 0 {name=DIP model=isolbox l=24u w=12u spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MTP0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 320 0 0 {name=MSP0 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=MTP1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 320 0 0 {name=MSP1 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MTP2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 320 0 0 {name=MSP2 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MTP3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MSP3 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -380 800 3 0 {name=R1N w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=15 m=1}
C {sg13g2_pr/rhigh.sym} -180 800 3 0 {name=R2N w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=15 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 680 3 0 {name=C1N model=cap_cmim w=19.75e-6 l=19.75e-6 m=18 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -100 880 0 0 {name=C2N model=cap_cmim w=19.75e-6 l=19.75e-6 m=8 spiceprefix=X}
C {capa.sym} 0 880 0 0 {name=CWN m=1 value=5f}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=MFN l=20u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/isolbox.sym} 240 940 0 0 {name=DIN model=isolbox l=24u w=12u spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=MTN0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1120 0 0 {name=MSN0 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1000 0 0 {name=MTN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1120 0 0 {name=MSN1 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1000 0 0 {name=MTN2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1120 0 0 {name=MSN2 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MTN3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1120 0 0 {name=MSN3 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -280 0 0 0 {name=l1 sig_type=std_logic lab=XP}
C {lab_wire.sym} -100 0 0 0 {name=l2 sig_type=std_logic lab=YP}
C {lab_pin.sym} 300 200 0 0 {name=l3 sig_type=std_logic lab=IB}
C {lab_pin.sym} 340 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 320 0 0 {name=l5 sig_type=std_logic lab=IB}
C {lab_pin.sym} 340 320 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 200 0 0 {name=l7 sig_type=std_logic lab=IB}
C {lab_pin.sym} 500 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 320 0 0 {name=l9 sig_type=std_logic lab=IB}
C {lab_pin.sym} 500 320 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l11 sig_type=std_logic lab=IB}
C {lab_pin.sym} 660 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 320 0 0 {name=l13 sig_type=std_logic lab=IB}
C {lab_pin.sym} 660 320 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l15 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 320 0 0 {name=l17 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 320 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 340 260 0 0 {name=l19 sig_type=std_logic lab=SP}
C {lab_wire.sym} -780 260 0 0 {name=l20 sig_type=std_logic lab=SB}
C {lab_pin.sym} -780 200 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 320 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -280 800 0 0 {name=l23 sig_type=std_logic lab=XN}
C {lab_wire.sym} -100 800 0 0 {name=l24 sig_type=std_logic lab=YN}
C {lab_pin.sym} 300 1000 0 0 {name=l25 sig_type=std_logic lab=IB}
C {lab_pin.sym} 340 1000 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 1120 0 0 {name=l27 sig_type=std_logic lab=IB}
C {lab_pin.sym} 340 1120 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 1000 0 0 {name=l29 sig_type=std_logic lab=IB}
C {lab_pin.sym} 500 1000 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 1120 0 0 {name=l31 sig_type=std_logic lab=IB}
C {lab_pin.sym} 500 1120 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l33 sig_type=std_logic lab=IB}
C {lab_pin.sym} 660 1000 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1120 0 0 {name=l35 sig_type=std_logic lab=IB}
C {lab_pin.sym} 660 1120 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1000 0 0 {name=l37 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 1000 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1120 0 0 {name=l39 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 1120 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 340 1060 0 0 {name=l41 sig_type=std_logic lab=SN}
C {lab_pin.sym} -560 540 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -560 1220 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {MBT, MBB: composite diode for IB,} -960 380 0 0 0.15 0.15 {}
T {pin 0.32 to 0.43 V over corners} -960 396 0 0 0.15 0.15 {}
T {R1, R2: 2.1 Mohm, so the low-pass} -400 130 0 0 0.15 0.15 {}
T {adds about 0.21 aF/rtHz at baseband} -400 146 0 0 0.15 0.15 {}
T {C1: 10.5 pF, bottom plate} -60 -240 0 0 0.15 0.15 {}
T {on the low-impedance output} -60 -224 0 0 0.15 0.15 {}
T {C2: 4.7 pF, C1 = 2.25 C2 sets} -260 190 0 0 0.15 0.15 {}
T {Q = 0.7 with the follower loss} -260 206 0 0 0.15 0.15 {}
T {CW: estimated wire load} 20 130 0 0 0.15 0.15 {}
T {follower, 160 um2 against flicker noise,} 140 -80 0 0 0.15 0.15 {}
T {W/L for an output near 0.42 V} 140 -64 0 0 0.15 0.15 {}
T {DI: p-well and its n-well ring on the} 30 250 0 0 0.15 0.15 {}
T {output, isolated from the substrate} 30 266 0 0 0.15 0.15 {}
T {sink, 4 x IB, the long bottom device} 340 370 0 0 0.15 0.15 {}
T {keeps its flicker noise low} 340 386 0 0 0.15 0.15 {}
