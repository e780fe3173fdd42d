v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mixer_core: gm pair, switching quad and loads} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=RF}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=IREF}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=RF_EN}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=GP1}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=GM1}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=GP2}
C {ipin.sym} -600 -420 0 0 {name=p7 lab=GM2}
C {opin.sym} -600 -390 0 0 {name=p8 lab=OUTP}
C {opin.sym} -600 -360 0 0 {name=p9 lab=OUTM}
C {iopin.sym} -600 -330 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 -300 0 0 {name=p11 lab=VSS}

T {loads} 250 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=RLP[38:0] w=1e-6 l=81e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 300 -270 0 0 {name=l2 lab=OUTP}
T {19 kohm units, 39 in parallel} 230 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 -300 0 0 {name=CLP[38:0] model=cap_cmim w=8.9e-6 l=8.9e-6 spiceprefix=X m=1}
C {lab_pin.sym} 420 -330 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 420 -270 0 0 {name=l4 lab=OUTP}
T {one cap unit for each R unit, so R C matches} 380 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=RLM[40:0] w=1e-6 l=81e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 700 -270 0 0 {name=l6 lab=OUTM}
T {41 in parallel, 5% below R_LP} 630 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 -300 0 0 {name=CLM[40:0] model=cap_cmim w=8.9e-6 l=8.9e-6 spiceprefix=X m=1}
C {lab_pin.sym} 820 -330 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 820 -270 0 0 {name=l8 lab=OUTM}
C {sg13g2_pr/cap_cmim.sym} 940 -300 0 0 {name=CLT model=cap_cmim w=5.2e-6 l=5.2e-6 spiceprefix=X m=1}
C {lab_pin.sym} 940 -330 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 940 -270 0 0 {name=l10 lab=OUTM}
T {trims OUTM for the shared parasitics, equal time constants} 900 -240 0 0 0.2 0.2 {}

T {switching quad} 250 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MP1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=OUTP}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=GP1}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=DP}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MM1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l15 lab=OUTM}
C {lab_pin.sym} 480 0 0 0 {name=l16 lab=GM1}
C {lab_pin.sym} 520 30 0 0 {name=l17 lab=DP}
C {lab_pin.sym} 520 0 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MP2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l19 lab=OUTM}
C {lab_pin.sym} 680 0 0 0 {name=l20 lab=GP2}
C {lab_pin.sym} 720 30 0 0 {name=l21 lab=DM}
C {lab_pin.sym} 720 0 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MM2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l23 lab=OUTP}
C {lab_pin.sym} 880 0 0 0 {name=l24 lab=GM2}
C {lab_pin.sym} 920 30 0 0 {name=l25 lab=DM}
C {lab_pin.sym} 920 0 0 0 {name=l26 lab=VSS}
T {24 um: switches harder at the same LO, so pair 2 shares the output less with pair 1 and the calibrated IMD2 floor rises; twelve 2 um fingers: 3 and 6 um fingers lowered the calibrated IIP2 at slow_cold by 1 to 3 dB} 250 60 0 0 0.2 0.2 {}

T {gm pair and mirror} 250 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MREF l=0.2u w=25.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=IREF}
C {lab_pin.sym} -20 300 0 0 {name=l28 lab=IREF}
C {lab_pin.sym} 20 330 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l30 lab=VSS}
T {one 25.5 um finger: M_P carries about 10.5 times IREF, 1.05 mA at typ; with 6 um switch fingers a 24 um finger gave 1.15 mA, and the IMD2 at codes 32 and 32 then read 4 dB from the model} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MRFP l=0.2u w=300u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=DP}
C {lab_pin.sym} 380 300 0 0 {name=l32 lab=GRF}
C {lab_pin.sym} 420 330 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l34 lab=VSS}
T {M_P, 12 single 25 um fingers: gm/ID near 18 at 1.2 mA; L 0.2 um for ro and matching; the extraction simulates each finger as a PSP device, so wide fingers keep the transients short} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MRFM l=0.2u w=300u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=DM}
C {lab_pin.sym} 780 300 0 0 {name=l36 lab=GMM}
C {lab_pin.sym} 820 330 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l38 lab=VSS}
T {M_M, a copy of M_P carrying bias only} 740 350 0 0 0.2 0.2 {}

T {RF input and M_P bias} 250 450 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 550 0 0 {name=CRF model=cap_cmim w=72.9e-6 l=72.9e-6 spiceprefix=X m=1}
C {lab_pin.sym} 300 520 0 0 {name=l39 lab=RF}
C {lab_pin.sym} 300 580 0 0 {name=l40 lab=GRF}
T {8 pF: the divider with M_P's gate and its wiring keeps 92% of the RF at the gate} 240 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MSER l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l41 lab=IREF}
C {lab_pin.sym} -20 550 0 0 {name=l42 lab=RF_EN}
C {lab_pin.sym} 20 580 0 0 {name=l43 lab=NB}
C {lab_pin.sym} 20 550 0 0 {name=l44 lab=VSS}
T {opens the bias path when RF_EN is low, so the pull-down draws nothing from the mirror} -120 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 550 0 0 {name=RB w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 520 0 0 {name=l45 lab=NB}
C {lab_pin.sym} 150 580 0 0 {name=l46 lab=GRF}
T {10 kohm, far above the 50 ohm source at RF} 100 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 550 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 520 0 0 {name=l47 lab=GRF}
C {lab_pin.sym} 480 550 0 0 {name=l48 lab=RF_ENB}
C {lab_pin.sym} 520 580 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 520 550 0 0 {name=l50 lab=VSS}
T {turns M_P off for the LO_DC2 search} 460 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 500 0 0 {name=MINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 470 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} -320 500 0 0 {name=l52 lab=RF_EN}
C {lab_pin.sym} -280 530 0 0 {name=l53 lab=RF_ENB}
C {lab_pin.sym} -280 500 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 600 0 0 {name=MINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 0 {name=l55 lab=RF_ENB}
C {lab_pin.sym} -320 600 0 0 {name=l56 lab=RF_EN}
C {lab_pin.sym} -280 630 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} -280 600 0 0 {name=l58 lab=VSS}

T {M_M bias} 750 450 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 700 550 0 0 {name=RBM w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 520 0 0 {name=l59 lab=IREF}
C {lab_pin.sym} 700 580 0 0 {name=l60 lab=GMM}
C {sg13g2_pr/cap_cmim.sym} 850 550 0 0 {name=CMM model=cap_cmim w=72.9e-6 l=72.9e-6 spiceprefix=X m=1}
C {lab_pin.sym} 850 520 0 0 {name=l61 lab=GMM}
C {lab_pin.sym} 850 580 0 0 {name=l62 lab=VSS}
T {same R and C as M_P's gate, so the pair sees equal bias and the mirror noise is filtered} 640 640 0 0 0.2 0.2 {}
