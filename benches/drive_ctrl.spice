* naicap bench codes and RST from naicap_ctrl

* The deck also includes build/flow/naicap_ctrl.spice, written by make gates.
.subckt naicap_drive VDD PHI1 G4 G3 G2 G1 G0 OS O3 O2 O1 O0 RST
+ params: g4=0 g3=1 g2=1 g1=1 g0=1 os=0 o3=0 o2=0 o1=0 o0=0
+ trst=20u rsthi=1 trstn=2u tframe=3u tread=0

* read frame time; tread = 0 moves it past any run
.param tr = {tread > 0 ? tread : 1}

* RSTN low from the start and released at trstn
vrstn rstn0 0 pwl(0 0 {trstn} 0 {trstn+10n} {vdd})
rrstn rstn0 rstn 1k

* CSN and SCLK of the write frame from tframe and of the read frame from
* tr, as two sources in series, so that either frame may come first
vcsn csnw 0 pwl(0 {vdd} {tframe-100n} {vdd} {tframe-90n} 0 {tframe+1.15u} 0 {tframe+1.16u} {vdd})
vcsnr csn0 csnw pwl(0 0 {tr-100n} 0 {tr-90n} {-vdd} {tr+1.25u} {-vdd} {tr+1.26u} 0)
rcsn csn0 csn 1k
vsclk sclkw 0 pulse(0 {vdd} {tframe+50n} 10n 10n 40n 100n 11)
vsclkr sclk0 sclkw pulse(0 {vdd} {tr+50n} 10n 10n 40n 100n 12)
rsclk sclk0 sclk 1k

* write: the command bit 1, then g4..o0 at 10 MHz; low outside the write,
* which is the read's command bit and its clocks
vsdi sdi0 0 pwl(0 0 {tframe-100n} 0 {tframe-90n} {vdd}
+ {tframe+100n} {vdd} {tframe+110n} {vdd*g4} {tframe+200n} {vdd*g4} {tframe+210n} {vdd*g3}
+ {tframe+300n} {vdd*g3} {tframe+310n} {vdd*g2} {tframe+400n} {vdd*g2} {tframe+410n} {vdd*g1}
+ {tframe+500n} {vdd*g1} {tframe+510n} {vdd*g0} {tframe+600n} {vdd*g0} {tframe+610n} {vdd*os}
+ {tframe+700n} {vdd*os} {tframe+710n} {vdd*o3} {tframe+800n} {vdd*o3} {tframe+810n} {vdd*o2}
+ {tframe+900n} {vdd*o2} {tframe+910n} {vdd*o1} {tframe+1u} {vdd*o1} {tframe+1.01u} {vdd*o0}
+ {tframe+1.1u} {vdd*o0} {tframe+1.11u} 0)
rsdi sdi0 sdi 1k

* naicap_ctrl drives the codes and RST; SDO into the 50 fF that the flow
* times it with
xctrl rstn sclk sdi csn PHI1 G4 G3 G2 G1 G0 OS O3 O2 O1 O0 RST sdo VDD 0 naicap_ctrl
csdo sdo 0 50f
.ends naicap_drive
