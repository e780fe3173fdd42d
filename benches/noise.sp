* noise: DSB noise figure at a 1 MHz output, schematic core only (--schematic), an estimate from .noise with the quad held in one state and balanced, not a periodic noise analysis
.include $ROOT/spice/mixer.spice

* The devices are probed and grouped by their schematic names, so the extracted core cannot serve here.

* codes 32 and 32, RF_EN high
Xmix rf lop lom iref outp outm
+ vdd vdd vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0
+ vdd vdd vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0
+ vdd 0 0 cmpout vdd 0 mixer

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100u

* LO sources at DC levels, LOP's switches on and LOM's off
Vlop lops 0 dc 0.8
Rlop lops lop 50
Vlom loms 0 dc 0.8
Rlom loms lom 50

* The coupling caps of lo_bias block DC, so these inductors carry the LO sources' levels to the
* gates. They are open at every frequency that .noise and ac look at.
Lgp1 lop xmix.gp1 1k
Lgp2 lop xmix.gp2 1k
Lgm1 lom xmix.gm1 1k
Lgm2 lom xmix.gm2 1k

* RF from 50 ohm
Vrf rfs 0 dc 0 ac 1
Rrf rfs rf 50

* test currents for the output impedances
Itp 0 outp dc 0 ac 0
Itm 0 outm dc 0 ac 0

* next stage
XCnp outp 0 cap_cmim w=12.9e-6 l=12.9e-6 m=1
XCnm outm 0 cap_cmim w=12.9e-6 l=12.9e-6 m=1
XCl cmpout 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1

* Estimate, worked out by noise_post.py from the files that this deck writes
*   F = 1 + (N_gm + N_load + N_rest + N_switch + N_gate) / N_source
*   N_source, N_gm = (2/pi)^2 * sum over f = 2.349, 2.351 GHz of S_held(f) * |Z_d|^2 / (4 |Z_p(f)|^2)
*   N_load, N_rest = S_held(1 MHz)
*   N_switch = S_balanced(1 MHz) * I / (pi A g_d)
*   N_gate = (R_L I / (pi A))^2 * (S_gate1 + S_gate2)
* Held, the RF current reaches OUTP through Z_p (OUTP to the differential output), and the square
* wave converts each sideband with 2/pi into half the differential output impedance Z_d at 1 MHz.
* The switches make their own noise only around the LO crossings, and the gate networks reach the
* output through the duty cycle, so these two terms come from the balanced quad (all gates at the
* DAC level, pair transconductance g_d, differential gate noise S_gate) scaled by the hard-switching
* averages for a pair with tail current I, load R_L and gate amplitude A.
.control
set num_threads=1

* gate DC as the DAC leaves it, solved from two levels because the DAC is resistive
alter @vlop[dc] = 0.7
alter @vlom[dc] = 0.7
op
let tap = (v(xmix.vmid1) + v(xmix.vdc1) + v(xmix.vmid2) + v(xmix.vdc2)) / 4
set tap_low = "$&tap"
alter @vlop[dc] = 0.9
alter @vlom[dc] = 0.9
op
let tap = (v(xmix.vmid1) + v(xmix.vdc1) + v(xmix.vmid2) + v(xmix.vdc2)) / 4
let slope = (tap - $tap_low) / 0.2
let vgate = ($tap_low - slope * 0.7) / (1 - slope)
set vgate = "$&vgate"

* balanced quad
alter @vlop[dc] = $vgate
alter @vlom[dc] = $vgate
op
let gm_p1 = @n.xmix.xcore.xmp1.nsg13_lv_nmos[gm]
let gm_m1 = @n.xmix.xcore.xmm1.nsg13_lv_nmos[gm]
let gm_p2 = @n.xmix.xcore.xmp2.nsg13_lv_nmos[gm]
let gm_m2 = @n.xmix.xcore.xmm2.nsg13_lv_nmos[gm]
print gm_p1 gm_m1 gm_p2 gm_m2 > noise_op.txt
noise v(outp,outm) vrf lin 1 1meg 1meg 1
print all > noise_balanced.txt
noise v(xmix.gp1,xmix.gm1) vrf lin 1 1meg 1meg
let gate1 = onoise_spectrum
print gate1 > noise_gates.txt
noise v(xmix.gp2,xmix.gm2) vrf lin 1 1meg 1meg
let gate2 = onoise_spectrum
print gate2 >> noise_gates.txt

* held quad: the LO peak at the gates, 0.25 V, either side of the DAC level
alter @vlop[dc] = $vgate + 0.25
alter @vlom[dc] = $vgate - 0.25
op
let gate_on_v = v(xmix.gp1)
let gate_off_v = v(xmix.gm1)
print gate_on_v gate_off_v
let v_vdd = v(vdd)
let v_outp = v(outp)
let v_outm = v(outm)
let i_outp = @n.xmix.xcore.xmp1.nsg13_lv_nmos[ids] + @n.xmix.xcore.xmm2.nsg13_lv_nmos[ids]
let i_outm = @n.xmix.xcore.xmp2.nsg13_lv_nmos[ids] + @n.xmix.xcore.xmm1.nsg13_lv_nmos[ids]
let i_dp = @n.xmix.xcore.xmrfp.nsg13_lv_nmos[ids]
let i_dm = @n.xmix.xcore.xmrfm.nsg13_lv_nmos[ids]
print gate_on_v gate_off_v v_vdd v_outp v_outm i_outp i_outm i_dp i_dm >> noise_op.txt
noise v(outp,outm) vrf lin 1 2.349g 2.349g 1
print all > noise_rf_lo.txt
noise v(outp,outm) vrf lin 1 2.351g 2.351g 1
print all > noise_rf_hi.txt
noise v(outp,outm) vrf lin 1 1meg 1meg 1
print all > noise_held.txt

* held gain from the RF pin
ac lin 1 2.349g 2.349g
let gain_lo_re = real(v(outp,outm) / v(rf))
let gain_lo_im = imag(v(outp,outm) / v(rf))
print gain_lo_re gain_lo_im > noise_ac.txt
ac lin 1 2.351g 2.351g
let gain_hi_re = real(v(outp,outm) / v(rf))
let gain_hi_im = imag(v(outp,outm) / v(rf))
print gain_hi_re gain_hi_im >> noise_ac.txt

* transimpedances from OUTP and OUTM to the differential output
alter @vrf[acmag] = 0
alter @itp[acmag] = 1
ac lin 1 1meg 1meg
let zp_if_re = real(v(outp,outm))
let zp_if_im = imag(v(outp,outm))
print zp_if_re zp_if_im >> noise_ac.txt
ac lin 1 2.349g 2.349g
let zp_lo_re = real(v(outp,outm))
let zp_lo_im = imag(v(outp,outm))
print zp_lo_re zp_lo_im >> noise_ac.txt
ac lin 1 2.351g 2.351g
let zp_hi_re = real(v(outp,outm))
let zp_hi_im = imag(v(outp,outm))
print zp_hi_re zp_hi_im >> noise_ac.txt
alter @itp[acmag] = 0
alter @itm[acmag] = 1
ac lin 1 1meg 1meg
let zm_if_re = real(v(outp,outm))
let zm_if_im = imag(v(outp,outm))
print zm_if_re zm_if_im >> noise_ac.txt
.endc
.end
