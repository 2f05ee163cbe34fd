* naicap bench fixture

* Sensor, carrier, phases, references and trim inputs around one channel.
* dc is the sensor imbalance C1 - C2 in fF. The carrier and the inputs are
* ports so that a bench can add sensor elements of its own.
.subckt naicap_tb VDD OUTP OUTN CAR INP INN
+ params: g4=0 g3=1 g2=1 g1=1 g0=1 os=0 o3=0 o2=0 o1=0 o0=0
+ dc=0 trst=20u rsthi=1 p1lo=0 swing=1 acar=0 cbase=1p

* supply, bias current and reference
ibias VDD ibias 1u
vvcm vcm0 0 {vcm}
rvcm vcm0 vcm 1k

* carrier and its inverse through 1 kohm, 10 ns edges, 100 kHz; swing=0
* leaves them at their mean for small-signal runs
vcar car0 0 pulse({vcm-swing*vcar/2} {vcm+swing*vcar/2} 0 10n 10n 4.99u 10u) ac {acar}
rcar car0 CAR 1k
vcarb carb0 0 pulse({vcm+swing*vcar/2} {vcm-swing*vcar/2} 0 10n 10n 4.99u 10u) ac {acar} 180
rcarb carb0 carb 1k

* chopper phases: 1 us blank after each carrier edge, and each phase
* falls 50 ns ahead of the next edge so the switches open before it
vphi1 phi10 0 pulse({p1lo} {vdd} 1u 10n 10n 3.93u 10u)
rphi1 phi10 phi1 1k
vphi2 phi20 0 pulse(0 {vdd} 6u 10n 10n 3.93u 10u)
rphi2 phi20 phi2 1k

* reset from the start (rsthi=1), released after trst
vrst rst0 0 pulse({vdd*rsthi} 0 {trst} 10n 10n 1 2)
rrst rst0 rst 1k

* trim codes as logic levels through 1 kohm
vg4 g40 0 {vdd*g4}
vg3 g30 0 {vdd*g3}
vg2 g20 0 {vdd*g2}
vg1 g10 0 {vdd*g1}
vg0 g00 0 {vdd*g0}
rg4 g40 g4 1k
rg3 g30 g3 1k
rg2 g20 g2 1k
rg1 g10 g1 1k
rg0 g00 g0 1k
vos os0 0 {vdd*os}
vo3 o30 0 {vdd*o3}
vo2 o20 0 {vdd*o2}
vo1 o10 0 {vdd*o1}
vo0 o00 0 {vdd*o0}
ros os0 osn 1k
ro3 o30 on3 1k
ro2 o20 on2 1k
ro1 o10 on1 1k
ro0 o00 on0 1k

* sensor: 1 pF electrodes (cbase) with the imbalance split between them,
* 1 pF parasitic
c1 CAR INP {cbase + 0.5f*dc}
c2 CAR INN {cbase - 0.5f*dc}
cp1 INP 0 1p
cp2 INN 0 1p

* channel under test, 2 pF on each output
xdut INP INN carb vcm ibias phi1 phi2 g4 g3 g2 g1 g0 osn on3 on2 on1 on0 rst
+ OUTP OUTN VDD 0 naicap
cl1 OUTP 0 2p
cl2 OUTN 0 2p
.ends naicap_tb
