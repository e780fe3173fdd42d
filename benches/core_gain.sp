* core_gain: conversion gain of mixer_core alone, bench LO at the switch gates
Xcore rf iref vdd log lobg log lobg outp outm vdd 0 mixer_core

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100u

* LO at the gates of both pairs: 0.25 V peak about the DAC's code-32 level
.param vlo=0.82 alo=0.25
Vlo log 0 sin({vlo} {alo} 2.35g)
Vlob lobg 0 sin({vlo} {-alo} 2.35g)

* RF: the conversion bench's 15 tones at IF 10 to 150 MHz, -40 dBm each, through 50 ohm
.param atone=3.16m
Vrf1 rft1 0 sin(0 {atone} 2.36g 0 0 0.0)
Vrf2 rft2 rft1 sin(0 {atone} 2.37g 0 0 12.0)
Vrf3 rft3 rft2 sin(0 {atone} 2.38g 0 0 48.0)
Vrf4 rft4 rft3 sin(0 {atone} 2.39g 0 0 108.0)
Vrf5 rft5 rft4 sin(0 {atone} 2.40g 0 0 192.0)
Vrf6 rft6 rft5 sin(0 {atone} 2.41g 0 0 300.0)
Vrf7 rft7 rft6 sin(0 {atone} 2.42g 0 0 72.0)
Vrf8 rft8 rft7 sin(0 {atone} 2.43g 0 0 228.0)
Vrf9 rft9 rft8 sin(0 {atone} 2.44g 0 0 48.0)
Vrf10 rft10 rft9 sin(0 {atone} 2.45g 0 0 252.0)
Vrf11 rft11 rft10 sin(0 {atone} 2.46g 0 0 120.0)
Vrf12 rft12 rft11 sin(0 {atone} 2.47g 0 0 12.0)
Vrf13 rft13 rft12 sin(0 {atone} 2.48g 0 0 288.0)
Vrf14 rft14 rft13 sin(0 {atone} 2.49g 0 0 228.0)
Vrf15 rfs rft14 sin(0 {atone} 2.50g 0 0 192.0)
Rrf rfs rf 50

* next stage
Cloadp outp 0 250f
Cloadm outm 0 250f

* KLU: the extracted core's floating resistor bodies give the default solver a poor pivot order
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outm) v(rf) i(vdd)
tran 5p 200n 0 6.64p
linearize v(outp) v(outm) v(rf) i(vdd)
wrdata conversion.txt v(outp) v(outm) v(rf) i(vdd)
.endc
.end
