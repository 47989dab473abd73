v {xschem version=3.4.7 file_version=1.2}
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
B 5 -102.5 -52.5 -97.5 -47.5 {name=clk dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ce dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=we dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=sae dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=done dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=prst dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=wl_en dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=rwl_en dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=pre_n dir=out}
B 5 97.5 17.5 102.5 22.5 {name=rpre_n dir=out}
B 5 97.5 37.5 102.5 42.5 {name=wen dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDP dir=inout}
B 5 57.5 97.5 62.5 102.5 {name=VSS dir=inout}
L 4 -100 -50 -80 -50 {}
T {clk} -75 -57 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {ce} -75 -37 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {we} -75 -17 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {sae} -75 3 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {done} -75 23 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {prst} -75 43 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {wl_en} 75 -47 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {rwl_en} 75 -27 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {pre_n} 75 -7 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {rpre_n} 75 13 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {wen} 75 33 0 1 0.2 0.2 {}
L 4 0 -100 0 -80 {}
T {VDDP} -12 -76 0 0 0.2 0.2 {}
L 4 60 80 60 100 {}
T {VSS} 51 64 0 0 0.2 0.2 {}
T {@symname} -80 86 0 0 0.25 0.25 {}
T {@name} -80 106 0 0 0.2 0.2 {}
