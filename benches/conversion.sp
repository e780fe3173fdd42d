* conversion: gain, bandwidth and supply power of the whole mixer at codes 32 and 32
.include $ROOT/spice/mixer.spice

Xmix rf lop lom iref outp outm
+ vdd vdd vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0
+ vdd vdd vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0
+ vdd 0 0 cmpout vdd 0 mixer

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100u

* LO, 50 ohm differential
.include $ROOT/benches/lo_drive.inc
Vlop lops 0 sin(0 {alo} 2.35g)
Rlop lops lop 50
Vlom loms 0 sin(0 {-alo} 2.35g)
Rlom loms lom 50

* RF: 15 tones at IF 10 to 150 MHz, Newman phases, each 3.16 mV at the source behind 50 ohm
* (-40 dBm if it were delivered into 50 ohm)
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
XCnp outp 0 cap_cmim w=12.9e-6 l=12.9e-6 m=1
XCnm outm 0 cap_cmim w=12.9e-6 l=12.9e-6 m=1
XCl cmpout 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1

* copies of M_P and M_M, for V_DSAT
.include $ROOT/benches/rf_copies.inc

* KLU, because the extracted core's floating resistor bodies give the default solver a poor pivot
* order and ten times the factoring time
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outm) v(rf) i(vdd) v(xmix.xcore.dp) v(xmix.xcore.dm) v(xmix.gp1)
* 80 ns for the bias to settle, then a window of one period of the 10 MHz spacing
tran 5p 180n 0 6.64p
meas tran dp_min min v(xmix.xcore.dp) from=80n to=180n
meas tran dm_min min v(xmix.xcore.dm) from=80n to=180n
meas tran lo_gate_pp pp v(xmix.gp1) from=80n to=180n
let lo_gate_amp = lo_gate_pp / 2
print lo_gate_amp
linearize v(outp) v(outm) v(rf) i(vdd)
wrdata conversion.txt v(outp) v(outm) v(rf) i(vdd)

* least drain margin of M_P and M_M: window minimum against Vdsat at the operating point
op
let vds_margin_p = tran1.dp_min - @n.xmrfp_copy.nsg13_lv_nmos[vdss]
let vds_margin_m = tran1.dm_min - @n.xmrfm_copy.nsg13_lv_nmos[vdss]
if vds_margin_p < vds_margin_m
  let vds_margin_mv = 1000 * vds_margin_p
else
  let vds_margin_mv = 1000 * vds_margin_m
end
print vds_margin_mv
.endc
.end
