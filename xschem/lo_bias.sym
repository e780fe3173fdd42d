v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -60 90 -60 {}
L 4 90 -60 90 60 {}
L 4 90 60 -90 60 {}
L 4 -90 60 -90 -60 {}
L 4 -90 -30 -110 -30 {}
L 4 -90 -10 -110 -10 {}
L 4 -90 10 -110 10 {}
L 4 -90 30 -110 30 {}
L 4 90 -30 110 -30 {}
L 4 90 -10 110 -10 {}
L 4 60 60 60 80 {}
B 5 -112.5 -32.5 -107.5 -27.5 {name=LOP dir=inout}
B 5 -112.5 -12.5 -107.5 -7.5 {name=LOM dir=inout}
B 5 -112.5 7.5 -107.5 12.5 {name=VBP dir=inout}
B 5 -112.5 27.5 -107.5 32.5 {name=VBM dir=inout}
B 5 107.5 -32.5 112.5 -27.5 {name=GP dir=inout}
B 5 107.5 -12.5 112.5 -7.5 {name=GM dir=inout}
B 5 57.5 77.5 62.5 82.5 {name=VSS dir=inout}
T {LOP} -85 -36 0 0 0.15 0.15 {}
T {LOM} -85 -16 0 0 0.15 0.15 {}
T {VBP} -85 4 0 0 0.15 0.15 {}
T {VBM} -85 24 0 0 0.15 0.15 {}
T {GP} 85 -36 0 1 0.15 0.15 {}
T {GM} 85 -16 0 1 0.15 0.15 {}
T {VSS} 48 45 0 0 0.15 0.15 {}
T {@symname} -90 -78 0 0 0.2 0.2 {}
T {@name} -90 65 0 0 0.2 0.2 {}
T {LO coupling and gate DC, one pair} -90 -55 0 0 0.12 0.12 {}
