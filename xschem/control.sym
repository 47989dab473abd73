v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=clk dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=act dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rd dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=wr dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=sae dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=done dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=rwl1 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=prst dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=wl_en dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=rwl_en dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=pre_n dir=out}
B 5 97.5 7.5 102.5 12.5 {name=rpre_n dir=out}
B 5 97.5 27.5 102.5 32.5 {name=wen dir=out}
B 5 97.5 47.5 102.5 52.5 {name=reset_n dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDDP dir=inout}
B 5 57.5 107.5 62.5 112.5 {name=VSS dir=inout}
L 4 -100 -60 -80 -60 {}
T {clk} -75 -67 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {act} -75 -47 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {rd} -75 -27 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {wr} -75 -7 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {sae} -75 13 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {done} -75 33 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {rwl1} -75 53 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {prst} -75 73 0 0 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {wl_en} 75 -57 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {rwl_en} 75 -37 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {pre_n} 75 -17 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {rpre_n} 75 3 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {wen} 75 23 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {reset_n} 75 43 0 1 0.2 0.2 {}
L 4 0 -110 0 -90 {}
T {VDDP} -12 -86 0 0 0.2 0.2 {}
L 4 60 90 60 110 {}
T {VSS} 51 74 0 0 0.2 0.2 {}
T {@symname} -80 96 0 0 0.25 0.25 {}
T {@name} -80 116 0 0 0.2 0.2 {}
