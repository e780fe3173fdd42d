* mixer: self-calibrating down-conversion mixer, top level

* LO1_* and LO2_* are the active-low one-hot coarse and fine selects of the two LO DC DACs,
* decoded from LO_DC1 and LO_DC2 in mixer_cal. Exactly one line of each group is low.
.subckt mixer RF LOP LOM IREF OUTP OUTM
+ LO1_CN7 LO1_CN6 LO1_CN5 LO1_CN4 LO1_CN3 LO1_CN2 LO1_CN1 LO1_CN0
+ LO1_FN7 LO1_FN6 LO1_FN5 LO1_FN4 LO1_FN3 LO1_FN2 LO1_FN1 LO1_FN0
+ LO2_CN7 LO2_CN6 LO2_CN5 LO2_CN4 LO2_CN3 LO2_CN2 LO2_CN1 LO2_CN0
+ LO2_FN7 LO2_FN6 LO2_FN5 LO2_FN4 LO2_FN3 LO2_FN2 LO2_FN1 LO2_FN0
+ RF_EN SWAP CMP_CLK CMP_OUT VDD VSS

* gm pair, quad and loads
Xcore RF IREF RF_EN GP1 GM1 GP2 GM2 OUTP OUTM VDD VSS mixer_core

* pair 1: LO_DC1 moves M1, which feeds OUTM
Xbias1 LOP LOM VMID1 VDC1 GP1 GM1 VSS lo_bias
Xdac1 LO1_CN7 LO1_CN6 LO1_CN5 LO1_CN4 LO1_CN3 LO1_CN2 LO1_CN1 LO1_CN0
+ LO1_FN7 LO1_FN6 LO1_FN5 LO1_FN4 LO1_FN3 LO1_FN2 LO1_FN1 LO1_FN0
+ VDC1 VMID1 VDD VSS lo_dac

* pair 2: LO_DC2 moves P2, which also feeds OUTM
Xbias2 LOP LOM VDC2 VMID2 GP2 GM2 VSS lo_bias
Xdac2 LO2_CN7 LO2_CN6 LO2_CN5 LO2_CN4 LO2_CN3 LO2_CN2 LO2_CN1 LO2_CN0
+ LO2_FN7 LO2_FN6 LO2_FN5 LO2_FN4 LO2_FN3 LO2_FN2 LO2_FN1 LO2_FN0
+ VDC2 VMID2 VDD VSS lo_dac

* offset sense
Xswap OUTP OUTM SWAP SENSEP SENSEM VDD VSS input_swap
Xcmp SENSEP SENSEM CMP_CLK CMP_OUT VDD VSS comparator
.ends mixer
