v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lo_bias: LO coupling and gate DC for one switch pair} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=LOP}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=LOM}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=VBP}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VBM}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=GP}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=GM}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=21.6e-6 l=21.6e-6 spiceprefix=X m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=LOP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GP}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CCM model=cap_cmim w=21.6e-6 l=21.6e-6 spiceprefix=X m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=LOM}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=GM}
T {0.7 pF, about 8 times the switch gate, so the LO divides by 0.9 at most} -60 60 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RBP w=0.5e-6 l=9.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=GP}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RBM w=0.5e-6 l=9.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l7 lab=VBM}
C {lab_pin.sym} 200 230 0 0 {name=l8 lab=GM}
T {5 kohm: gate DC settles in about 8 ns with the DAC's own resistance, and loads the LO by under 1%} -60 260 0 0 0.2 0.2 {}
