v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -40 90 -40 {}
L 4 90 -40 90 40 {}
L 4 90 40 -90 40 {}
L 4 -90 40 -90 -40 {}
L 4 -90 -10 -110 -10 {}
L 4 -90 10 -110 10 {}
L 4 90 -10 110 -10 {}
L 4 90 10 110 10 {}
L 4 60 -40 60 -60 {}
L 4 60 40 60 60 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=CN[7:0] dir=in}
B 5 -112.5 7.5 -107.5 12.5 {name=FN[7:0] dir=in}
B 5 107.5 -12.5 112.5 -7.5 {name=VOUT dir=out}
B 5 107.5 7.5 112.5 12.5 {name=VMID dir=out}
B 5 57.5 -62.5 62.5 -57.5 {name=VDD dir=inout}
B 5 57.5 57.5 62.5 62.5 {name=VSS dir=inout}
T {CN[7:0]} -85 -16 0 0 0.15 0.15 {}
T {FN[7:0]} -85 4 0 0 0.15 0.15 {}
T {VOUT} 85 -16 0 1 0.15 0.15 {}
T {VMID} 85 4 0 1 0.15 0.15 {}
T {VDD} 48 -37 0 0 0.15 0.15 {}
T {VSS} 48 25 0 0 0.15 0.15 {}
T {@symname} -90 -58 0 0 0.2 0.2 {}
T {@name} -90 45 0 0 0.2 0.2 {}
T {two-step rppd DAC, one-hot selects} -90 -35 0 0 0.12 0.12 {}
