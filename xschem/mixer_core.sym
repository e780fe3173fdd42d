v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -90 90 -90 {}
L 4 90 -90 90 90 {}
L 4 90 90 -90 90 {}
L 4 -90 90 -90 -90 {}
L 4 -90 -60 -110 -60 {}
L 4 -90 -40 -110 -40 {}
L 4 -90 -20 -110 -20 {}
L 4 -90 0 -110 0 {}
L 4 -90 20 -110 20 {}
L 4 -90 40 -110 40 {}
L 4 -90 60 -110 60 {}
L 4 90 -60 110 -60 {}
L 4 90 -40 110 -40 {}
L 4 60 -90 60 -110 {}
L 4 60 90 60 110 {}
B 5 -112.5 -62.5 -107.5 -57.5 {name=RF dir=inout}
B 5 -112.5 -42.5 -107.5 -37.5 {name=IREF dir=inout}
B 5 -112.5 -22.5 -107.5 -17.5 {name=RF_EN dir=in}
B 5 -112.5 -2.5 -107.5 2.5 {name=GP1 dir=in}
B 5 -112.5 17.5 -107.5 22.5 {name=GM1 dir=in}
B 5 -112.5 37.5 -107.5 42.5 {name=GP2 dir=in}
B 5 -112.5 57.5 -107.5 62.5 {name=GM2 dir=in}
B 5 107.5 -62.5 112.5 -57.5 {name=OUTP dir=out}
B 5 107.5 -42.5 112.5 -37.5 {name=OUTM dir=out}
B 5 57.5 -112.5 62.5 -107.5 {name=VDD dir=inout}
B 5 57.5 107.5 62.5 112.5 {name=VSS dir=inout}
T {RF} -85 -66 0 0 0.15 0.15 {}
T {IREF} -85 -46 0 0 0.15 0.15 {}
T {RF_EN} -85 -26 0 0 0.15 0.15 {}
T {GP1} -85 -6 0 0 0.15 0.15 {}
T {GM1} -85 14 0 0 0.15 0.15 {}
T {GP2} -85 34 0 0 0.15 0.15 {}
T {GM2} -85 54 0 0 0.15 0.15 {}
T {OUTP} 85 -66 0 1 0.15 0.15 {}
T {OUTM} 85 -46 0 1 0.15 0.15 {}
T {VDD} 48 -87 0 0 0.15 0.15 {}
T {VSS} 48 75 0 0 0.15 0.15 {}
T {@symname} -90 -108 0 0 0.2 0.2 {}
T {@name} -90 95 0 0 0.2 0.2 {}
T {gm pair, switching quad and loads} -90 -85 0 0 0.12 0.12 {}
