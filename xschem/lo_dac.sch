v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lo_dac: two-step rppd string, one-hot coarse and fine selects (active low)} -500 -700 0 0 0.4 0.4 {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=CN[7:0]}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=FN[7:0]}
C {opin.sym} -600 -540 0 0 {name=p3 lab=VOUT}
C {opin.sym} -600 -510 0 0 {name=p4 lab=VMID}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=VSS}

T {coarse string, 100 uA} -100 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RTOP w=1e-6 l=11.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=T8}
T {3.0 kohm sets 100 uA through the string} 40 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=RC[7:0] w=4e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -180 0 0 {name=l3 lab=T8,T7,T6,T5,VMID,T3,T2,T1}
C {lab_pin.sym} 0 -120 0 0 {name=l4 lab=T7,T6,T5,VMID,T3,T2,T1,T0}
T {130 ohm segments of 8 codes, 1.6 mV a code; 4 um wide for matching} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RBOT w=1e-6 l=7.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=T0}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=NB}
T {2.0 kohm over the replica puts code 32 near 0.82 V at typ; VMID is the code-32 tap} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 150 0 0 {name=MREP l=0.13u w=5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l29 lab=NB}
C {lab_pin.sym} -40 150 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 0 180 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 0 150 0 0 {name=l32 lab=VSS}
T {switch replica at its current density: the window follows the switches' Vth, so DP moves 100 mV less over the corners} 40 190 0 0 0.2 0.2 {}

T {coarse selects: the fine string spans the chosen segment} 300 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MCL[7:0] l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l7 lab=T7,T6,T5,VMID,T3,T2,T1,T0}
C {lab_pin.sym} 380 -300 0 0 {name=l8 lab=CN[7:0]}
C {lab_pin.sym} 420 -270 0 0 {name=l9 lab=FL}
C {lab_pin.sym} 420 -300 0 0 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MCH[7:0] l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l11 lab=T8,T7,T6,T5,VMID,T3,T2,T1}
C {lab_pin.sym} 380 -150 0 0 {name=l12 lab=CN[7:0]}
C {lab_pin.sym} 420 -120 0 0 {name=l13 lab=FH}
C {lab_pin.sym} 420 -150 0 0 {name=l14 lab=VDD}
T {10 um: 2 Ron stays under 4% of the fine string, so the boundary step is under 1.4 codes} 330 -90 0 0 0.2 0.2 {}

T {fine string and selects} 700 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=RF[7:0] w=0.5e-6 l=6.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -330 0 0 {name=l15 lab=FH,F7,F6,F5,F4,F3,F2,F1}
C {lab_pin.sym} 800 -270 0 0 {name=l16 lab=F7,F6,F5,F4,F3,F2,F1,FL}
T {3.3 kohm units, 200 times a coarse segment, so loading compresses it 0.5%} 840 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MF[7:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 0 {name=l17 lab=F7,F6,F5,F4,F3,F2,F1,FL}
C {lab_pin.sym} 780 -150 0 0 {name=l18 lab=FN[7:0]}
C {lab_pin.sym} 820 -120 0 0 {name=l19 lab=VOUT}
C {lab_pin.sym} 820 -150 0 0 {name=l20 lab=VDD}
T {carries no DC; 2 um keeps VOUT's source under 8 kohm} 840 -160 0 0 0.2 0.2 {}

T {estimated wire loads} 1100 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -300 0 0 {name=CWO model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l21 lab=VOUT}
C {lab_pin.sym} 1100 -270 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1180 -300 0 0 {name=CWL model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1180 -330 0 0 {name=l23 lab=FL}
C {lab_pin.sym} 1180 -270 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 -300 0 0 {name=CWH model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 0 {name=l25 lab=FH}
C {lab_pin.sym} 1260 -270 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1340 -300 0 0 {name=CWM model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1340 -330 0 0 {name=l27 lab=VMID}
C {lab_pin.sym} 1340 -270 0 0 {name=l28 lab=VSS}
