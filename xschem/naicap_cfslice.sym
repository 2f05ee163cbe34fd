v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
L 4 -60 0 -40 0 {}
L 4 40 -40 60 -40 {}
L 4 -20 60 -20 80 {}
L 4 40 0 60 0 {}
L 4 40 40 60 40 {}
L 4 0 -80 0 -60 {}
L 4 20 60 20 80 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=inout}
B 5 57.5 -42.5 62.5 -37.5 {name=OUT dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VCM dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=G dir=in}
B 5 57.5 37.5 62.5 42.5 {name=GB dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
T {B} -35 -6 0 0 0.15 0.15 {}
T {OUT} 35 -46 0 1 0.15 0.15 {}
T {G} 35 -6 0 1 0.15 0.15 {}
T {GB} 35 34 0 1 0.15 0.15 {}
T {VCM} -25 48 0 0 0.12 0.12 {}
T {VSS} 5 48 0 0 0.12 0.12 {}
T {VDD} -10 -56 0 0 0.12 0.12 {}
T {@name} -38 -78 0 0 0.2 0.2 {}
T {@symname} -38 62 0 1 0.15 0.15 {}
