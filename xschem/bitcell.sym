v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 100 40 -100 40 {}
L 4 -100 40 -100 -40 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=bl dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=blb dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=wl dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=q dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=qb dir=inout}
B 5 37.5 -62.5 42.5 -57.5 {name=VDD dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
L 4 -40 -60 -40 -40 {}
T {bl} -46 -36 0 0 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {blb} -9 -36 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {wl} -95 -7 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
T {q} 95 -7 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {qb} 95 13 0 1 0.2 0.2 {}
L 4 40 -60 40 -40 {}
T {VDD} 31 -36 0 0 0.2 0.2 {}
L 4 80 40 80 60 {}
T {VSS} 71 24 0 0 0.2 0.2 {}
T {@symname} -100 46 0 0 0.25 0.25 {}
T {@name} -100 66 0 0 0.2 0.2 {}
