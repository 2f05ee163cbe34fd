v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=SIGN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BIT dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CARB dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VCM dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=PLATE dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {SIGN} -75 -66 0 0 0.15 0.15 {}
T {BIT} -75 -26 0 0 0.15 0.15 {}
T {CARB} -75 14 0 0 0.15 0.15 {}
T {VCM} -75 54 0 0 0.15 0.15 {}
T {PLATE} 75 -6 0 1 0.15 0.15 {}
T {VDD} 4 -76 0 0 0.15 0.15 {}
T {VSS} 4 64 0 0 0.15 0.15 {}
T {@symname} -45 -40 0 0 0.15 0.15 {}
T {@name} 85 -96 0 0 0.2 0.2 {}
