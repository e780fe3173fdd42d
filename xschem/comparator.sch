v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -560 -640 0 0 {name=p1 lab=INP}
C {ipin.sym} -560 -600 0 0 {name=p2 lab=INM}
C {ipin.sym} -560 -560 0 0 {name=p3 lab=CLK}
C {opin.sym} -560 -520 0 0 {name=p4 lab=OUT}
C {iopin.sym} -560 -480 0 0 {name=p5 lab=VDD}
C {iopin.sym} -560 -440 0 0 {name=p6 lab=VSS}
T {StrongARM comparator with SR output latch} -560 -900 0 0 0.5 0.5 {}
T {CLK low: precharge, OUT holds. CLK high: evaluate.
OUT = 1 when V(INP) > V(INM) at the rising CLK edge.} -560 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -640 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -610 0 1 {name=l3 lab=LP}
C {lab_pin.sym} 20 -640 0 1 {name=l4 lab=VDD}
T {1/0.13: resets LP well within
the 25 ns precharge} 90 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -640 0 0 {name=M5 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -670 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 580 -640 0 0 {name=l6 lab=LM}
C {lab_pin.sym} 620 -610 0 1 {name=l7 lab=LP}
C {lab_pin.sym} 620 -640 0 1 {name=l8 lab=VDD}
T {3/0.5: latch PMOS, its share of
the offset sigma stays below 0.6 mV} 690 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -640 0 0 {name=M6 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -670 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1180 -640 0 0 {name=l10 lab=LP}
C {lab_pin.sym} 1220 -610 0 1 {name=l11 lab=LM}
C {lab_pin.sym} 1220 -640 0 1 {name=l12 lab=VDD}
T {3/0.5: matches M5} 1290 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -640 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -670 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1780 -640 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 1820 -610 0 1 {name=l15 lab=LM}
C {lab_pin.sym} 1820 -640 0 1 {name=l16 lab=VDD}
T {1/0.13: matches M7} 1890 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} 20 -370 0 1 {name=l19 lab=DP}
C {lab_pin.sym} 20 -400 0 1 {name=l20 lab=VDD}
T {1/0.13: resets DP, so no
decision is carried over} 90 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1780 -400 0 0 {name=l22 lab=CLK}
C {lab_pin.sym} 1820 -370 0 1 {name=l23 lab=DM}
C {lab_pin.sym} 1820 -400 0 1 {name=l24 lab=VDD}
T {1/0.13: matches M9} 1890 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M3 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l25 lab=LP}
C {lab_pin.sym} 580 -400 0 0 {name=l26 lab=LM}
C {lab_pin.sym} 620 -370 0 1 {name=l27 lab=DP}
C {lab_pin.sym} 620 -400 0 1 {name=l28 lab=VSS}
T {12/1 ng=2: its mismatch reaches the input
with gain up to 1.0 at 1.05 V CM, so large area} 690 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=M4 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l29 lab=LM}
C {lab_pin.sym} 1180 -400 0 0 {name=l30 lab=LP}
C {lab_pin.sym} 1220 -370 0 1 {name=l31 lab=DM}
C {lab_pin.sym} 1220 -400 0 1 {name=l32 lab=VSS}
T {12/1 ng=2: matches M3} 1290 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 0 {name=M1 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l33 lab=DP}
C {lab_pin.sym} 580 -160 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 620 -130 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 620 -160 0 1 {name=l36 lab=VSS}
T {24/0.5 ng=4: 12 um2 for 1.6 mV pair
offset sigma} 690 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -160 0 0 {name=M2 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 1 {name=l37 lab=DM}
C {lab_pin.sym} 1180 -160 0 0 {name=l38 lab=INM}
C {lab_pin.sym} 1220 -130 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 1220 -160 0 1 {name=l40 lab=VSS}
T {24/0.5 ng=4: matches M1} 1290 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 80 0 0 {name=M0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 50 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 880 80 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 920 110 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 80 0 1 {name=l44 lab=VSS}
T {0.5/1: starved tail keeps the pair near weak
inversion up to 1.05 V CM, for high
integration gain ahead of the latch} 990 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -640 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -670 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2580 -640 0 0 {name=l46 lab=LP}
C {lab_pin.sym} 2620 -610 0 1 {name=l47 lab=SETP}
C {lab_pin.sym} 2620 -640 0 1 {name=l48 lab=VDD}
T {0.5/0.13: pull-up weaker than the pull-down for a low
threshold, so the losing side's dip to 0.55 V
never reaches the latch} 2690 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -400 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -430 0 1 {name=l49 lab=SETP}
C {lab_pin.sym} 2580 -400 0 0 {name=l50 lab=LP}
C {lab_pin.sym} 2620 -370 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2620 -400 0 1 {name=l52 lab=VSS}
T {1/0.13: strong pull-down, same reason} 2690 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -640 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -670 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 3180 -640 0 0 {name=l54 lab=LM}
C {lab_pin.sym} 3220 -610 0 1 {name=l55 lab=SETM}
C {lab_pin.sym} 3220 -640 0 1 {name=l56 lab=VDD}
T {0.5/0.13: matches M11} 3290 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -400 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -430 0 1 {name=l57 lab=SETM}
C {lab_pin.sym} 3180 -400 0 0 {name=l58 lab=LM}
C {lab_pin.sym} 3220 -370 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 3220 -400 0 1 {name=l60 lab=VSS}
T {1/0.13: matches M12} 3290 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -160 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -190 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2580 -160 0 0 {name=l62 lab=SETM}
C {lab_pin.sym} 2620 -130 0 1 {name=l63 lab=STACK1}
C {lab_pin.sym} 2620 -160 0 1 {name=l64 lab=VDD}
T {2/0.13: series pull-up, four times
the NMOS width} 2690 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 80 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 50 0 1 {name=l65 lab=STACK1}
C {lab_pin.sym} 2580 80 0 0 {name=l66 lab=OUTB}
C {lab_pin.sym} 2620 110 0 1 {name=l67 lab=OUT}
C {lab_pin.sym} 2620 80 0 1 {name=l68 lab=VDD}
T {2/0.13: drives OUT, 10 fF} 2690 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 320 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 290 0 1 {name=l69 lab=OUT}
C {lab_pin.sym} 2580 320 0 0 {name=l70 lab=SETM}
C {lab_pin.sym} 2620 350 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2620 320 0 1 {name=l72 lab=VSS}
T {0.5/0.13: resets OUT} 2690 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 320 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 290 0 1 {name=l73 lab=OUT}
C {lab_pin.sym} 3180 320 0 0 {name=l74 lab=OUTB}
C {lab_pin.sym} 3220 350 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 3220 320 0 1 {name=l76 lab=VSS}
T {0.5/0.13: holds OUT low} 3290 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -160 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -190 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 3180 -160 0 0 {name=l78 lab=SETP}
C {lab_pin.sym} 3220 -130 0 1 {name=l79 lab=STACK2}
C {lab_pin.sym} 3220 -160 0 1 {name=l80 lab=VDD}
T {2/0.13: matches M15} 3290 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 80 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 50 0 1 {name=l81 lab=STACK2}
C {lab_pin.sym} 3180 80 0 0 {name=l82 lab=OUT}
C {lab_pin.sym} 3220 110 0 1 {name=l83 lab=OUTB}
C {lab_pin.sym} 3220 80 0 1 {name=l84 lab=VDD}
T {2/0.13: matches M16} 3290 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 320 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 290 0 1 {name=l85 lab=OUTB}
C {lab_pin.sym} 3780 320 0 0 {name=l86 lab=SETP}
C {lab_pin.sym} 3820 350 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 3820 320 0 1 {name=l88 lab=VSS}
T {0.5/0.13: sets OUT} 3890 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 80 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 50 0 1 {name=l89 lab=OUTB}
C {lab_pin.sym} 3780 80 0 0 {name=l90 lab=OUT}
C {lab_pin.sym} 3820 110 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 3820 80 0 1 {name=l92 lab=VSS}
T {0.5/0.13: holds OUTB low} 3890 55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l93 lab=INP}
C {lab_pin.sym} 0 630 0 1 {name=l94 lab=VSS}
T {5 fF: route from input_swap} 90 575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l95 lab=INM}
C {lab_pin.sym} 600 630 0 1 {name=l96 lab=VSS}
T {5 fF: route from input_swap} 690 575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l97 lab=DP}
C {lab_pin.sym} 1200 630 0 1 {name=l98 lab=VSS}
T {2 fF: drain strap} 1290 575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 570 0 1 {name=l99 lab=DM}
C {lab_pin.sym} 1800 630 0 1 {name=l100 lab=VSS}
T {2 fF: drain strap} 1890 575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 600 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l101 lab=LP}
C {lab_pin.sym} 2400 630 0 1 {name=l102 lab=VSS}
T {3 fF: cross-coupled wiring} 2490 575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 600 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3000 570 0 1 {name=l103 lab=LM}
C {lab_pin.sym} 3000 630 0 1 {name=l104 lab=VSS}
T {3 fF: cross-coupled wiring} 3090 575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 600 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3600 570 0 1 {name=l105 lab=TAIL}
C {lab_pin.sym} 3600 630 0 1 {name=l106 lab=VSS}
T {2 fF: source strap} 3690 575 0 0 0.2 0.2 {}
