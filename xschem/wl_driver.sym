v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
B 5 97.5 -2.5 102.5 2.5 {name=wl dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=a dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=b dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=wl_clamp dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDDP dir=inout}
B 5 57.5 67.5 62.5 72.5 {name=VSS dir=inout}
L 4 80 0 100 0 {}
T {wl} 75 -7 0 1 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {a} -75 -27 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {b} -75 -7 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {en} -75 13 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {wl_clamp} -75 33 0 0 0.2 0.2 {}
L 4 0 -70 0 -50 {}
T {VDDP} -12 -46 0 0 0.2 0.2 {}
L 4 60 50 60 70 {}
T {VSS} 51 34 0 0 0.2 0.2 {}
T {@symname} -80 56 0 0 0.25 0.25 {}
T {@name} -80 76 0 0 0.2 0.2 {}
