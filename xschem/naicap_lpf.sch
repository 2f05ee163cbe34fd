v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=INN}
C {opin.sym} -600 -120 0 0 {name=p3 lab=OUTP}
C {opin.sym} -600 -80 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=IB}
C {iopin.sym} -600 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 400 0 0 {name=MBT l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 370 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -420 400 0 0 {name=l2 lab=IB}
C {lab_pin.sym} -380 430 0 0 {name=l3 lab=SB}
C {lab_pin.sym} -380 400 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 600 0 0 {name=MBB l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 570 0 0 {name=l5 lab=SB}
C {lab_pin.sym} -420 600 0 0 {name=l6 lab=IB}
C {lab_pin.sym} -380 630 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -380 600 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1P w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=41 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l10 lab=XP}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=R2P w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=41 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l11 lab=XP}
C {lab_pin.sym} 200 30 0 0 {name=l12 lab=YP}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1P model=cap_cmim w=19.75e-6 l=19.75e-6 m=7 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l13 lab=XP}
C {lab_pin.sym} 400 30 0 0 {name=l14 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2P model=cap_cmim w=19.75e-6 l=19.75e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l15 lab=YP}
C {lab_pin.sym} 600 30 0 0 {name=l16 lab=VSS}
C {capa.sym} 800 0 0 0 {name=CWP m=1 value=5f}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=YP}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MFP l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=YP}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 1020 0 0 0 {name=l22 lab=OUTP}
C {sg13g2_pr/isolbox.sym} 1200 0 0 0 {name=DIP model=isolbox l=12u w=8u spiceprefix=X}
C {lab_pin.sym} 1200 -60 0 0 {name=l23 lab=OUTP}
C {lab_pin.sym} 1200 0 0 0 {name=l24 lab=OUTP}
C {lab_pin.sym} 1200 60 0 0 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MTP0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l26 lab=OUTP}
C {lab_pin.sym} 1380 0 0 0 {name=l27 lab=IB}
C {lab_pin.sym} 1420 30 0 0 {name=l28 lab=SP}
C {lab_pin.sym} 1420 0 0 0 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MSP0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l30 lab=SP}
C {lab_pin.sym} 1380 200 0 0 {name=l31 lab=IB}
C {lab_pin.sym} 1420 230 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MTP1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l34 lab=OUTP}
C {lab_pin.sym} 1580 0 0 0 {name=l35 lab=IB}
C {lab_pin.sym} 1620 30 0 0 {name=l36 lab=SP}
C {lab_pin.sym} 1620 0 0 0 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MSP1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l38 lab=SP}
C {lab_pin.sym} 1580 200 0 0 {name=l39 lab=IB}
C {lab_pin.sym} 1620 230 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l41 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MTP2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l42 lab=OUTP}
C {lab_pin.sym} 1780 0 0 0 {name=l43 lab=IB}
C {lab_pin.sym} 1820 30 0 0 {name=l44 lab=SP}
C {lab_pin.sym} 1820 0 0 0 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MSP2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l46 lab=SP}
C {lab_pin.sym} 1780 200 0 0 {name=l47 lab=IB}
C {lab_pin.sym} 1820 230 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l49 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MTP3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l50 lab=OUTP}
C {lab_pin.sym} 1980 0 0 0 {name=l51 lab=IB}
C {lab_pin.sym} 2020 30 0 0 {name=l52 lab=SP}
C {lab_pin.sym} 2020 0 0 0 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MSP3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l54 lab=SP}
C {lab_pin.sym} 1980 200 0 0 {name=l55 lab=IB}
C {lab_pin.sym} 2020 230 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l57 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=R1N w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=41 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l58 lab=INN}
C {lab_pin.sym} 0 1030 0 0 {name=l59 lab=XN}
C {sg13g2_pr/rhigh.sym} 200 1000 0 0 {name=R2N w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=41 m=1}
C {lab_pin.sym} 200 970 0 0 {name=l60 lab=XN}
C {lab_pin.sym} 200 1030 0 0 {name=l61 lab=YN}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=C1N model=cap_cmim w=19.75e-6 l=19.75e-6 m=7 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l62 lab=XN}
C {lab_pin.sym} 400 1030 0 0 {name=l63 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=C2N model=cap_cmim w=19.75e-6 l=19.75e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l64 lab=YN}
C {lab_pin.sym} 600 1030 0 0 {name=l65 lab=VSS}
C {capa.sym} 800 1000 0 0 {name=CWN m=1 value=5f}
C {lab_pin.sym} 800 970 0 0 {name=l66 lab=YN}
C {lab_pin.sym} 800 1030 0 0 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MFN l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=l69 lab=YN}
C {lab_pin.sym} 1020 1030 0 0 {name=l70 lab=OUTN}
C {lab_pin.sym} 1020 1000 0 0 {name=l71 lab=OUTN}
C {sg13g2_pr/isolbox.sym} 1200 1000 0 0 {name=DIN model=isolbox l=12u w=8u spiceprefix=X}
C {lab_pin.sym} 1200 940 0 0 {name=l72 lab=OUTN}
C {lab_pin.sym} 1200 1000 0 0 {name=l73 lab=OUTN}
C {lab_pin.sym} 1200 1060 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MTN0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l75 lab=OUTN}
C {lab_pin.sym} 1380 1000 0 0 {name=l76 lab=IB}
C {lab_pin.sym} 1420 1030 0 0 {name=l77 lab=SN}
C {lab_pin.sym} 1420 1000 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MSN0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l79 lab=SN}
C {lab_pin.sym} 1380 1200 0 0 {name=l80 lab=IB}
C {lab_pin.sym} 1420 1230 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1420 1200 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MTN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l83 lab=OUTN}
C {lab_pin.sym} 1580 1000 0 0 {name=l84 lab=IB}
C {lab_pin.sym} 1620 1030 0 0 {name=l85 lab=SN}
C {lab_pin.sym} 1620 1000 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MSN1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l87 lab=SN}
C {lab_pin.sym} 1580 1200 0 0 {name=l88 lab=IB}
C {lab_pin.sym} 1620 1230 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MTN2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l91 lab=OUTN}
C {lab_pin.sym} 1780 1000 0 0 {name=l92 lab=IB}
C {lab_pin.sym} 1820 1030 0 0 {name=l93 lab=SN}
C {lab_pin.sym} 1820 1000 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MSN2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l95 lab=SN}
C {lab_pin.sym} 1780 1200 0 0 {name=l96 lab=IB}
C {lab_pin.sym} 1820 1230 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1820 1200 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MTN3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l99 lab=OUTN}
C {lab_pin.sym} 1980 1000 0 0 {name=l100 lab=IB}
C {lab_pin.sym} 2020 1030 0 0 {name=l101 lab=SN}
C {lab_pin.sym} 2020 1000 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MSN3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l103 lab=SN}
C {lab_pin.sym} 1980 1200 0 0 {name=l104 lab=IB}
C {lab_pin.sym} 2020 1230 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l106 lab=VSS}
T {MBT: composite diode for IB, pin 0.32 to 0.43 V over corners} -600 1600 0 0 0.3 0.3 {}
T {R1P: 5 Mohm serpentine, sized with the capacitors for least area} -600 1630 0 0 0.3 0.3 {}
T {C1P: 4.1 pF, bottom plate on the low-impedance output} -600 1660 0 0 0.3 0.3 {}
T {C2P: 1.76 pF, C1 = 2.33 C2 sets Q = 0.7 with the follower loss} -600 1690 0 0 0.3 0.3 {}
T {CWP: estimated wire load} -600 1720 0 0 0.3 0.3 {}
T {MFP: follower, long L for gm/gds near 80} -600 1750 0 0 0.3 0.3 {}
T {DIP: p-well and its n-well ring on the output, isolated from the substrate} -600 1780 0 0 0.3 0.3 {}
T {MTP0: sink, 4 x IB, the triode bottom device raises the output resistance} -600 1810 0 0 0.3 0.3 {}
