v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -560 -640 0 0 {name=p1 lab=INP}
C {ipin.sym} -560 -600 0 0 {name=p2 lab=INM}
C {ipin.sym} -560 -560 0 0 {name=p3 lab=SWAP}
C {opin.sym} -560 -520 0 0 {name=p4 lab=OUTP}
C {opin.sym} -560 -480 0 0 {name=p5 lab=OUTM}
C {iopin.sym} -560 -440 0 0 {name=p6 lab=VDD}
C {iopin.sym} -560 -400 0 0 {name=p7 lab=VSS}
T {Input swap and low-pass ahead of the comparator} -560 -900 0 0 0.5 0.5 {}
T {SWAP = 0: OUTP follows INP, OUTM follows INM.
SWAP = 1: OUTP follows INM, OUTM follows INP.} -560 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -640 0 0 {name=l2 lab=SWAP}
C {lab_pin.sym} 20 -610 0 1 {name=l3 lab=SWAPB}
C {lab_pin.sym} 20 -640 0 1 {name=l4 lab=VDD}
T {1/0.13: SWAP complement,
minimum inverter} 90 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l5 lab=SWAPB}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=SWAP}
C {lab_pin.sym} 20 -370 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l8 lab=VSS}
T {0.5/0.13: inverter NMOS} 90 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -640 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -670 0 1 {name=l9 lab=INP}
C {lab_pin.sym} 580 -640 0 0 {name=l10 lab=SWAPB}
C {lab_pin.sym} 620 -610 0 1 {name=l11 lab=MIDP}
C {lab_pin.sym} 620 -640 0 1 {name=l12 lab=VSS}
T {6/0.13 ng=2: with the PMOS, at most 5 kohm
(0.58 V CM, slow_cold), small against R1} 690 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M4 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l13 lab=INP}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=SWAP}
C {lab_pin.sym} 620 -370 0 1 {name=l15 lab=MIDP}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=VDD}
T {12/0.13 ng=2: carries the high CM,
where the NMOS is off} 690 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -640 0 0 {name=M5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -670 0 1 {name=l17 lab=INM}
C {lab_pin.sym} 1180 -640 0 0 {name=l18 lab=SWAPB}
C {lab_pin.sym} 1220 -610 0 1 {name=l19 lab=MIDM}
C {lab_pin.sym} 1220 -640 0 1 {name=l20 lab=VSS}
T {6/0.13 ng=2: matches M3} 1290 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M6 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l21 lab=INM}
C {lab_pin.sym} 1180 -400 0 0 {name=l22 lab=SWAP}
C {lab_pin.sym} 1220 -370 0 1 {name=l23 lab=MIDM}
C {lab_pin.sym} 1220 -400 0 1 {name=l24 lab=VDD}
T {12/0.13 ng=2: matches M4} 1290 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -640 0 0 {name=M7 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -670 0 1 {name=l25 lab=INM}
C {lab_pin.sym} 1780 -640 0 0 {name=l26 lab=SWAP}
C {lab_pin.sym} 1820 -610 0 1 {name=l27 lab=MIDP}
C {lab_pin.sym} 1820 -640 0 1 {name=l28 lab=VSS}
T {6/0.13 ng=2: matches M3} 1890 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=M8 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l29 lab=INM}
C {lab_pin.sym} 1780 -400 0 0 {name=l30 lab=SWAPB}
C {lab_pin.sym} 1820 -370 0 1 {name=l31 lab=MIDP}
C {lab_pin.sym} 1820 -400 0 1 {name=l32 lab=VDD}
T {12/0.13 ng=2: matches M4} 1890 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -640 0 0 {name=M9 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -670 0 1 {name=l33 lab=INP}
C {lab_pin.sym} 2380 -640 0 0 {name=l34 lab=SWAP}
C {lab_pin.sym} 2420 -610 0 1 {name=l35 lab=MIDM}
C {lab_pin.sym} 2420 -640 0 1 {name=l36 lab=VSS}
T {6/0.13 ng=2: matches M3} 2490 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=M10 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 1 {name=l37 lab=INP}
C {lab_pin.sym} 2380 -400 0 0 {name=l38 lab=SWAPB}
C {lab_pin.sym} 2420 -370 0 1 {name=l39 lab=MIDM}
C {lab_pin.sym} 2420 -400 0 1 {name=l40 lab=VDD}
T {12/0.13 ng=2: matches M4} 2490 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=R1 w=0.5e-6 l=36e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 1 {name=l41 lab=MIDP}
C {lab_pin.sym} 600 -70 0 1 {name=l42 lab=OUTP}
T {0.5/36: 18 kohm, with C1 and the comparator
input a 7 ns time constant} 690 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -100 0 0 {name=R2 w=0.5e-6 l=36e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -130 0 1 {name=l43 lab=MIDM}
C {lab_pin.sym} 1200 -70 0 1 {name=l44 lab=OUTM}
T {0.5/36: matches R1} 1290 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -100 0 0 {name=C1 model=cap_cmim w=15e-6 l=15e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1800 -130 0 1 {name=l45 lab=OUTP}
C {lab_pin.sym} 1800 -70 0 1 {name=l46 lab=VSS}
T {15x15: 0.34 pF, kept small so that
the input load stays below 0.5 pF} 1890 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -100 0 0 {name=C2 model=cap_cmim w=15e-6 l=15e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2400 -130 0 1 {name=l47 lab=OUTM}
C {lab_pin.sym} 2400 -70 0 1 {name=l48 lab=VSS}
T {15x15: matches C1} 2490 -125 0 0 0.2 0.2 {}
