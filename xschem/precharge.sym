v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
B 5 17.5 57.5 22.5 62.5 {name=bl dir=inout}
B 5 57.5 57.5 62.5 62.5 {name=blb dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=pre_n dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDDP dir=inout}
L 4 20 40 20 60 {}
T {bl} 14 24 0 0 0.2 0.2 {}
L 4 60 40 60 60 {}
T {blb} 51 24 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {pre_n} -75 -7 0 0 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {VDDP} -12 -36 0 0 0.2 0.2 {}
T {@symname} -80 46 0 0 0.25 0.25 {}
T {@name} -80 66 0 0 0.2 0.2 {}
