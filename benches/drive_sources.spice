* naicap bench codes and RST from sources

.subckt naicap_drive VDD PHI1 G4 G3 G2 G1 G0 OS O3 O2 O1 O0 RST
+ params: g4=0 g3=1 g2=1 g1=1 g0=1 os=0 o3=0 o2=0 o1=0 o0=0
+ trst=20u rsthi=1 trstn=2u tframe=3u tread=0

* reset from the start (rsthi=1), released after trst; piecewise linear
* so that a bench can move its edges with alter
vrst rst0 0 pwl(0 {vdd*rsthi} {trst} {vdd*rsthi} {trst+10n} 0)
rrst rst0 RST 1k

* trim codes as logic levels through 1 kohm, piecewise linear so that a
* bench can change them within a run
vg4 g40 0 pwl(0 {vdd*g4} 1 {vdd*g4})
vg3 g30 0 pwl(0 {vdd*g3} 1 {vdd*g3})
vg2 g20 0 pwl(0 {vdd*g2} 1 {vdd*g2})
vg1 g10 0 pwl(0 {vdd*g1} 1 {vdd*g1})
vg0 g00 0 pwl(0 {vdd*g0} 1 {vdd*g0})
rg4 g40 G4 1k
rg3 g30 G3 1k
rg2 g20 G2 1k
rg1 g10 G1 1k
rg0 g00 G0 1k
vos os0 0 pwl(0 {vdd*os} 1 {vdd*os})
vo3 o30 0 pwl(0 {vdd*o3} 1 {vdd*o3})
vo2 o20 0 pwl(0 {vdd*o2} 1 {vdd*o2})
vo1 o10 0 pwl(0 {vdd*o1} 1 {vdd*o1})
vo0 o00 0 pwl(0 {vdd*o0} 1 {vdd*o0})
ros os0 OS 1k
ro3 o30 O3 1k
ro2 o20 O2 1k
ro1 o10 O1 1k
ro0 o00 O0 1k
.ends naicap_drive
