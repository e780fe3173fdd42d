v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -50 90 -50 {}
L 4 90 -50 90 50 {}
L 4 90 50 -90 50 {}
L 4 -90 50 -90 -50 {}
L 4 -90 -20 -110 -20 {}
L 4 -90 0 -110 0 {}
L 4 -90 20 -110 20 {}
L 4 90 -20 110 -20 {}
L 4 90 0 110 0 {}
L 4 60 -50 60 -70 {}
L 4 60 50 60 70 {}
B 5 -112.5 -22.5 -107.5 -17.5 {name=INP dir=in}
B 5 -112.5 -2.5 -107.5 2.5 {name=INM dir=in}
B 5 -112.5 17.5 -107.5 22.5 {name=SWAP dir=in}
B 5 107.5 -22.5 112.5 -17.5 {name=OUTP dir=out}
B 5 107.5 -2.5 112.5 2.5 {name=OUTM dir=out}
B 5 57.5 -72.5 62.5 -67.5 {name=VDD dir=inout}
B 5 57.5 67.5 62.5 72.5 {name=VSS dir=inout}
T {INP} -85 -26 0 0 0.15 0.15 {}
T {INM} -85 -6 0 0 0.15 0.15 {}
T {SWAP} -85 14 0 0 0.15 0.15 {}
T {OUTP} 85 -26 0 1 0.15 0.15 {}
T {OUTM} 85 -6 0 1 0.15 0.15 {}
T {VDD} 48 -47 0 0 0.15 0.15 {}
T {VSS} 48 35 0 0 0.15 0.15 {}
T {@symname} -90 -68 0 0 0.2 0.2 {}
T {@name} -90 55 0 0 0.2 0.2 {}
T {input swap and low-pass} -90 -45 0 0 0.12 0.12 {}
