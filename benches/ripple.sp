* VDDA ripple in the double-sampled residue
.include ../spice/core.spice
.include adc.spice

* One integrator and residue path with its own bias, references and detector. The
* detector leakage of 1 nA ramps the output by about 0.13 V over the run, with no fold.
* A 5 fC test charge at 1.5 us gives the charge gain, since a leaky corner loses part of the 1 nA.
.subckt slice vdda vota vquiet vbias vres vss rst_src phi1_src phi2_src hold_src out res
vref vref_src vss 0.55
rref vref_src vref 100
vpre vpre_src vss 1.05
rpre vpre_src vpre 100
iref vss ibias 5u
xbias vbias vss ibias ib_ota ib_cmp ib_tim ib_res bias
xd_cmp ib_cmp ib_cmp vss vss sg13_lv_nmos w=10u l=1u ng=2
xd_tim ib_tim ib_tim vss vss sg13_lv_nmos w=10u l=1u ng=2
rrst rst_src rst 200
rphi1 phi1_src phi1 200
rphi2 phi2_src phi2 200
rhold hold_src hold 500
cdet sum vss 2p
idet sum vss 1n
itest sum vss pulse(0 50n 1.5u 10n 10n 90n 1)
xcore vdda vota vquiet vss vref vpre sum out out ib_ota rst phi1 phi2 core_body
xres vres vss out hold phi2 ib_res res residue_buffer
.ends slice

* Ripple of 10 mV at 1 MHz, at 0 and 90 degrees when the end capture starts (13.5 us).
* Its amplitude ramps up over the first period, so the slow filters of the quiet rails
* start close to their steady state and have decayed by the base capture.
b0 vdda_0 0 v = {vdd} + 10m*min(time/1u, 1)*sin(2*pi*1meg*(time - 13.5u))
b90 vdda_90 0 v = {vdd} + 10m*min(time/1u, 1)*cos(2*pi*1meg*(time - 13.5u))
vdda_ref vdda_ref 0 {vdd}
vss vss 0 0

* reset to 300 ns, phi1 closed, phi2 open
vrst rst_src 0 pwl(0 {vdd} 300n {vdd} 300.5n 0)
vphi1 phi1_src 0 {vdd}
vphi2 phi2_src 0 0

* base capture at 3 us, held for the ADC until 4 us, end capture 10.5 periods later
vhold hold_src 0 pwl(0 0 3u 0 3.0005u {vdd} 4u {vdd} 4.0005u 0 13.5u 0 13.5005u {vdd})

* ask the ADC for a sample 100 ns into each hold, acknowledged 100 ns later
vreq sample_req 0 pwl(0 0 3.1u 0 3.1005u {vdd} 4u {vdd} 4.0005u 0 13.6u 0 13.6005u {vdd})
vack sample_ack 0 pwl(0 0 3.2u 0 3.2005u {vdd} 4.1u {vdd} 4.1005u 0 13.7u 0 13.7005u {vdd})

* set the ADC's previous sample, 0.9 V before the base capture and 0.4 V before the end capture
vprevious previous_sample 0 pwl(0 0.9 8u 0.9 8.001u 0.4)

* ripple every supply of the slice
* Pins: drivers and the rest of the core, OTA, quiet rail, bias, residue path.
x0 vdda_0 vdda_0 vdda_0 vdda_0 vdda_0 vss rst_src phi1_src phi2_src hold_src out_0 res_0 slice
x90 vdda_90 vdda_90 vdda_90 vdda_90 vdda_90 vss rst_src phi1_src phi2_src hold_src out_90 res_90 slice
xref vdda_ref vdda_ref vdda_ref vdda_ref vdda_ref vss rst_src phi1_src phi2_src hold_src out_ref res_ref slice

* give one path at a time a clean supply
xota_0 vdda_0 vdda_ref vdda_0 vdda_0 vdda_0 vss rst_src phi1_src phi2_src hold_src out_ota_0 res_ota_0 slice
xota_90 vdda_90 vdda_ref vdda_90 vdda_90 vdda_90 vss rst_src phi1_src phi2_src hold_src out_ota_90 res_ota_90 slice
xquiet_0 vdda_0 vdda_0 vdda_ref vdda_0 vdda_0 vss rst_src phi1_src phi2_src hold_src out_quiet_0 res_quiet_0 slice
xquiet_90 vdda_90 vdda_90 vdda_ref vdda_90 vdda_90 vss rst_src phi1_src phi2_src hold_src out_quiet_90 res_quiet_90 slice
xbias_0 vdda_0 vdda_0 vdda_0 vdda_ref vdda_0 vss rst_src phi1_src phi2_src hold_src out_bias_0 res_bias_0 slice
xbias_90 vdda_90 vdda_90 vdda_90 vdda_ref vdda_90 vss rst_src phi1_src phi2_src hold_src out_bias_90 res_bias_90 slice
xres_0 vdda_0 vdda_0 vdda_0 vdda_0 vdda_ref vss rst_src phi1_src phi2_src hold_src out_res_0 res_res_0 slice
xres_90 vdda_90 vdda_90 vdda_90 vdda_90 vdda_ref vss rst_src phi1_src phi2_src hold_src out_res_90 res_res_90 slice

* connect each slice's own ADC capacitor from the request to the acknowledge
xadc_0 res_0 sample_req sample_ack previous_sample adc_sampler vmid={vdd/2}
xadc_90 res_90 sample_req sample_ack previous_sample adc_sampler vmid={vdd/2}
xadc_ref res_ref sample_req sample_ack previous_sample adc_sampler vmid={vdd/2}
xadc_ota_0 res_ota_0 sample_req sample_ack previous_sample adc_sampler vmid={vdd/2}
xadc_ota_90 res_ota_90 sample_req sample_ack previous_sample adc_sampler vmid={vdd/2}
xadc_quiet_0 res_quiet_0 sample_req sample_ack previous_sample adc_sampler vmid={vdd/2}
xadc_quiet_90 res_quiet_90 sample_req sample_ack previous_sample adc_sampler vmid={vdd/2}
xadc_bias_0 res_bias_0 sample_req sample_ack previous_sample adc_sampler vmid={vdd/2}
xadc_bias_90 res_bias_90 sample_req sample_ack previous_sample adc_sampler vmid={vdd/2}
xadc_res_0 res_res_0 sample_req sample_ack previous_sample adc_sampler vmid={vdd/2}
xadc_res_90 res_res_90 sample_req sample_ack previous_sample adc_sampler vmid={vdd/2}

.control
save out_0 res_0 out_90 res_90 out_ref res_ref
save res_ota_0 res_ota_90 res_quiet_0 res_quiet_90 res_bias_0 res_bias_90 res_res_0 res_res_90
echo "ripple: transient of eleven slices"
tran 2n 14.05u
echo "ripple: measures"

* read res at each acknowledge, as the ADC does
foreach slice 0 90 ref ota_0 ota_90 quiet_0 quiet_90 bias_0 bias_90 res_0 res_90
  meas tran res_{$slice}_base find v(res_$slice) at=3.2u
  meas tran res_{$slice}_end find v(res_$slice) at=13.7u
end

* take the integrator outputs at the hold edges
meas tran out_0_base find v(out_0) at=3u
meas tran out_0_end find v(out_0) at=13.5u
meas tran out_90_base find v(out_90) at=3u
meas tran out_90_end find v(out_90) at=13.5u
meas tran out_ref_base find v(out_ref) at=3u
meas tran out_ref_end find v(out_ref) at=13.5u
meas tran out_ref_max max v(out_ref) from=0.5u to=14u
meas tran out_ref_min min v(out_ref) from=0.5u to=14u

* take the test charge step, less the drift before it
meas tran out_drift find v(out_ref) at=1.2u
meas tran out_before find v(out_ref) at=1.45u
meas tran out_after find v(out_ref) at=1.7u

* refer the residue to charge by Cf over Gres, both measured on the reference slice
let cf = 5e-15/(out_after - out_before - (out_before - out_drift))
let step_ref = res_ref_end - res_ref_base
let swing_ref = out_ref_end - out_ref_base
let ripple_gres = step_ref/swing_ref
let ripple_cf_ff = cf*1e15
let fc_per_v = cf/ripple_gres*1e15
let ripple_0_fc = (res_0_end - res_0_base - step_ref)*fc_per_v
let ripple_90_fc = (res_90_end - res_90_base - step_ref)*fc_per_v
let ripple_fc = sqrt(ripple_0_fc^2 + ripple_90_fc^2)

* share of the integrator output alone
let core_0 = (out_0_end - out_0_base - swing_ref)*cf*1e15
let core_90 = (out_90_end - out_90_base - swing_ref)*cf*1e15
let ripple_core_fc = sqrt(core_0^2 + core_90^2)

* share of each path, what its clean supply removes from the whole
* The rest is what no path's clean supply removes: the phase and reset drivers, the wells of
* the bottom-plate switches, and what the paths do together.
let rest_0 = ripple_0_fc
let rest_90 = ripple_90_fc
foreach path ota quiet bias res
  let share_{$path}_0 = ripple_0_fc - (res_{$path}_0_end - res_{$path}_0_base - step_ref)*fc_per_v
  let share_{$path}_90 = ripple_90_fc - (res_{$path}_90_end - res_{$path}_90_base - step_ref)*fc_per_v
  let rest_0 = rest_0 - share_{$path}_0
  let rest_90 = rest_90 - share_{$path}_90
end
let ripple_ota_fc = sqrt(share_ota_0^2 + share_ota_90^2)
let ripple_quiet_rail_fc = sqrt(share_quiet_0^2 + share_quiet_90^2)
let ripple_bias_fc = sqrt(share_bias_0^2 + share_bias_90^2)
let ripple_residue_fc = sqrt(share_res_0^2 + share_res_90^2)
let ripple_rest_fc = sqrt(rest_0^2 + rest_90^2)

print out_ref_min out_ref_max ripple_gres ripple_cf_ff ripple_core_fc
print share_ota_0 share_ota_90 share_quiet_0 share_quiet_90 share_bias_0 share_bias_90 share_res_0 share_res_90 rest_0 rest_90
print ripple_ota_fc ripple_quiet_rail_fc ripple_bias_fc ripple_residue_fc ripple_rest_fc
print ripple_0_fc ripple_90_fc ripple_fc
.endc
.end
