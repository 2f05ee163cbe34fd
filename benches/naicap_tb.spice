* naicap bench fixture

* Sensor, carrier, phases, references and trim inputs around one channel.
* dc is the sensor imbalance C1 - C2 in fF. The carrier and the inputs are
* ports so that a bench can add sensor elements of its own; csw is the
* capacitance in fF that such elements switch onto the two electrodes
* together, which the fixed electrodes give up.
.subckt naicap_tb VDD OUTP OUTN CAR INP INN
+ params: g4=0 g3=1 g2=1 g1=1 g0=1 os=0 o3=0 o2=0 o1=0 o0=0
+ dc=0 csw=0 trst=20u rsthi=1 p1lo=0 swing=1 acar=0 trstn=2u tframe=3u tread=0

* supply, bias current and reference
* The bias source has the capacitance of a real one on its pin. With the
* gate capacitance alone on IBIAS, one mismatch sample stopped at a chopper
* edge with 'timestep too small' at that node.
ibias VDD ibias 1u
cibias ibias 0 1p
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

* codes and RST, from the bench's sources (benches/drive_sources.spice)
* or from naicap_ctrl (benches/drive_ctrl.spice), whichever the deck includes
xdrive VDD phi1 g4 g3 g2 g1 g0 osn on3 on2 on1 on0 rst naicap_drive
+ g4={g4} g3={g3} g2={g2} g1={g1} g0={g0} os={os} o3={o3} o2={o2} o1={o1} o0={o0}
+ trst={trst} rsthi={rsthi} trstn={trstn} tframe={tframe} tread={tread}

* sensor: 1 pF electrodes with the imbalance split between them, 1 pF parasitic
c1 CAR INP {1p + 0.5f*(dc - csw)}
c2 CAR INN {1p - 0.5f*(dc + csw)}
cp1 INP 0 1p
cp2 INN 0 1p

* channel under test, 2 pF on each output
xdut INP INN carb vcm ibias phi1 phi2 g4 g3 g2 g1 g0 osn on3 on2 on1 on0 rst
+ OUTP OUTN VDD 0 naicap
cl1 OUTP 0 2p
cl2 OUTN 0 2p
.ends naicap_tb
