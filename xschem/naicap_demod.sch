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
C {ipin.sym} -600 -40 0 0 {name=p5 lab=PHI1}
C {ipin.sym} -600 0 0 0 {name=p6 lab=PHI2}
C {iopin.sym} -600 40 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 80 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=PHI1}
C {lab_pin.sym} 20 -770 0 0 {name=l3 lab=P1B}
C {lab_pin.sym} 20 -800 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MN10 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l5 lab=P1B}
C {lab_pin.sym} -20 -600 0 0 {name=l6 lab=PHI1}
C {lab_pin.sym} 20 -570 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -600 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=MP11 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -800 0 0 {name=l10 lab=P1B}
C {lab_pin.sym} 420 -770 0 0 {name=l11 lab=P1D}
C {lab_pin.sym} 420 -800 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l13 lab=P1D}
C {lab_pin.sym} 380 -600 0 0 {name=l14 lab=P1B}
C {lab_pin.sym} 420 -570 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -600 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=MP20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -830 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -800 0 0 {name=l18 lab=PHI2}
C {lab_pin.sym} 820 -770 0 0 {name=l19 lab=P2B}
C {lab_pin.sym} 820 -800 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=MN20 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l21 lab=P2B}
C {lab_pin.sym} 780 -600 0 0 {name=l22 lab=PHI2}
C {lab_pin.sym} 820 -570 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 -600 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=MP21 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1180 -800 0 0 {name=l26 lab=P2B}
C {lab_pin.sym} 1220 -770 0 0 {name=l27 lab=P2D}
C {lab_pin.sym} 1220 -800 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MN21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l29 lab=P2D}
C {lab_pin.sym} 1180 -600 0 0 {name=l30 lab=P2B}
C {lab_pin.sym} 1220 -570 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 -600 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} -20 -200 0 0 {name=l34 lab=P1B}
C {lab_pin.sym} 20 -170 0 0 {name=l35 lab=INP}
C {lab_pin.sym} 20 -200 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l38 lab=P1D}
C {lab_pin.sym} 20 30 0 0 {name=l39 lab=INP}
C {lab_pin.sym} 20 0 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l41 lab=OUTN}
C {lab_pin.sym} 380 -200 0 0 {name=l42 lab=P1B}
C {lab_pin.sym} 420 -170 0 0 {name=l43 lab=INN}
C {lab_pin.sym} 420 -200 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l45 lab=OUTN}
C {lab_pin.sym} 380 0 0 0 {name=l46 lab=P1D}
C {lab_pin.sym} 420 30 0 0 {name=l47 lab=INN}
C {lab_pin.sym} 420 0 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l49 lab=OUTN}
C {lab_pin.sym} 780 -200 0 0 {name=l50 lab=P2B}
C {lab_pin.sym} 820 -170 0 0 {name=l51 lab=INP}
C {lab_pin.sym} 820 -200 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l53 lab=OUTN}
C {lab_pin.sym} 780 0 0 0 {name=l54 lab=P2D}
C {lab_pin.sym} 820 30 0 0 {name=l55 lab=INP}
C {lab_pin.sym} 820 0 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 1180 -200 0 0 {name=l58 lab=P2B}
C {lab_pin.sym} 1220 -170 0 0 {name=l59 lab=INN}
C {lab_pin.sym} 1220 -200 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l61 lab=OUTP}
C {lab_pin.sym} 1180 0 0 0 {name=l62 lab=P2D}
C {lab_pin.sym} 1220 30 0 0 {name=l63 lab=INN}
C {lab_pin.sym} 1220 0 0 0 {name=l64 lab=VSS}
C {capa.sym} 1800 -700 0 0 {name=CW0 m=1 value=2f}
C {lab_pin.sym} 1800 -730 0 0 {name=l65 lab=P1B}
C {lab_pin.sym} 1800 -670 0 0 {name=l66 lab=VSS}
C {capa.sym} 2000 -700 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 2000 -730 0 0 {name=l67 lab=P1D}
C {lab_pin.sym} 2000 -670 0 0 {name=l68 lab=VSS}
C {capa.sym} 2200 -700 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 2200 -730 0 0 {name=l69 lab=P2B}
C {lab_pin.sym} 2200 -670 0 0 {name=l70 lab=VSS}
C {capa.sym} 2400 -700 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 2400 -730 0 0 {name=l71 lab=P2D}
C {lab_pin.sym} 2400 -670 0 0 {name=l72 lab=VSS}
T {MP10: trips high, so the switches open early in a falling PHI edge} -600 200 0 0 0.3 0.3 {}
T {MP11: trips low for the same reason} -600 230 0 0 0.3 0.3 {}
T {MPA: switch, the pmos carries mid-rail at 1.08 V, and all four are alike so both outputs get the same injection} -600 260 0 0 0.3 0.3 {}
T {CW0: estimated wire load} -600 290 0 0 0.3 0.3 {}
