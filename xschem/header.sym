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
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VDDP dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=header_on dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=discharge dir=in}
B 5 57.5 57.5 62.5 62.5 {name=VSS dir=inout}
L 4 0 -60 0 -40 {}
T {VDD} -9 -36 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {VDDP} 75 -7 0 1 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {header_on} -75 -17 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {discharge} -75 3 0 0 0.2 0.2 {}
L 4 60 40 60 60 {}
T {VSS} 51 24 0 0 0.2 0.2 {}
T {@symname} -80 46 0 0 0.25 0.25 {}
T {@name} -80 66 0 0 0.2 0.2 {}
