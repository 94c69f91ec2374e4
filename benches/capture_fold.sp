* capture during a fold at 50 nA
.include ../spice/core.spice
.include phase_gen_reset_state.spice
.include adc.spice

.param i_in=50n i_leak=1n t_kick=500n q_kick=6f i_kick=2u t_request=520n t_reference=850n t_held=210n
.param t_sample=100n t_convert=100n t_stop=1.1u
.csparam vmid={vdd/2}

* supplies, references and bias
.include supplies.spice

* detector: 2 pF, 1 nA leakage, 50 nA throughout
cdet sum 0 2p
ileak sum 0 {i_leak}
iin sum 0 {i_in}

* A short known charge takes the output across VRC at t_kick, so the fold and the
* request that lands in its phi2 have known times at every corner.
ikick sum 0 pwl(0 0 {t_kick} 0 {t_kick+0.2n} {i_kick} {t_kick+q_kick/i_kick-0.2n} {i_kick} {t_kick+q_kick/i_kick} 0)

* integrator reset until 300 ns
vrst rst_src 0 pwl(0 {vdd} 300n {vdd} 300.2n 0)
rrst rst_src rst 200

* request the near-fold capture, then the reference far from any fold
* Each hold ends 10 ns after its acknowledge. The reference's residue still recovers from the
* release of the first hold and moves by about 0.07 fC for every 10 ns taken from the gap.
vhreq hreq_src 0 pwl(0 0
+ {t_request} 0 {t_request+0.2n} {vdd} {t_request+t_held} {vdd} {t_request+t_held+0.2n} 0
+ {t_reference} 0 {t_reference+0.2n} {vdd} {t_reference+t_held} {vdd} {t_reference+t_held+0.2n} 0)
rhreq hreq_src hold_req 200

* ask the ADC for a sample two clock periods into each hold, acknowledged t_convert later
vreq sample_req 0 pwl(0 0
+ {t_request+t_sample} 0 {t_request+t_sample+0.2n} {vdd} {t_request+t_held} {vdd} {t_request+t_held+0.2n} 0
+ {t_reference+t_sample} 0 {t_reference+t_sample+0.2n} {vdd} {t_reference+t_held} {vdd} {t_reference+t_held+0.2n} 0)
vack sample_ack 0 pwl(0 0
+ {t_request+t_sample+t_convert} 0 {t_request+t_sample+t_convert+0.2n} {vdd}
+ {t_request+t_held+t_convert} {vdd} {t_request+t_held+t_convert+0.2n} 0
+ {t_reference+t_sample+t_convert} 0 {t_reference+t_sample+t_convert+0.2n} {vdd}
+ {t_reference+t_held+t_convert} {vdd} {t_reference+t_held+t_convert+0.2n} 0)

* set the ADC's previous sample, 0.9 V before the near-fold capture and 0.4 V before the reference
vprevious previous_sample 0 pwl(0 0.9 {t_reference-50n} 0.9 {t_reference-49n} 0.4)

* integrator, comparator, phase generator and residue buffer
xcore vdda vss vref vpre sum out ib_ota rst phi1 phi2 core
xcmp vdda vss out vrc cmp ib_cmp comparator
xphase vdda vss cmp hold_req rst ib_tim phi1 phi2 fold hold capture bypass phase_gen
xresidue vdda vss out hold bypass ib_res res residue_buffer

* connect the ADC's 2 pF from the request to the acknowledge
xadc res sample_req sample_ack previous_sample adc_sampler vmid={vdd/2}

* load the outputs like the logic
ccapture capture 0 20f
cfold fold 0 10f

.option maxord=1
.tran 1n {t_stop}
.save v(out) v(res) v(phi2) v(hold) v(capture) v(hold_req) v(sample_ack)

.control
set num_threads=1
run
echo "capture_fold: transient done"

* check that the request lands inside the fold's phi2
meas tran t_phi2_rise when v(phi2)=$&vmid rise=1 td=350n
meas tran t_phi2_fall when v(phi2)=$&vmid fall=1 td=350n
meas tran t_request_pin when v(hold_req)=$&vmid rise=1
let request_in_fold = (t_request_pin gt t_phi2_rise) * (t_request_pin lt t_phi2_fall)
echo "request_in_fold = $&request_in_fold"

* time both captures
meas tran t_hold1 when v(hold)=$&vmid rise=1
meas tran t_hold2 when v(hold)=$&vmid rise=2
meas tran t_capture1 when v(capture)=$&vmid rise=1
meas tran t_capture2 when v(capture)=$&vmid rise=2
let hold_to_capture_ns = (t_capture1 - t_hold1) * 1e9
let reference_hold_to_capture_ns = (t_capture2 - t_hold2) * 1e9
let fold_to_hold_ns = (t_hold1 - t_phi2_fall) * 1e9
let reference_after_fold_ns = (t_hold2 - t_phi2_fall) * 1e9
echo "hold_to_capture_ns = $&hold_to_capture_ns"
echo "reference_hold_to_capture_ns = $&reference_hold_to_capture_ns"
echo "fold_to_hold_ns = $&fold_to_hold_ns"
echo "reference_after_fold_ns = $&reference_after_fold_ns"

* count capture edges that come while hold is low, and folds between the captures
let points = length(time)
let later = time[1,points-1]
let capture_rise = (v(capture)[1,points-1] gt $&vmid) * (v(capture)[0,points-2] le $&vmid)
let hold_low = v(hold)[1,points-1] lt $&vmid
let capture_before_hold = mean(capture_rise * hold_low) * length(later)
let capture_edges = mean(capture_rise) * length(later)
let phi2_rise = (v(phi2)[1,points-1] gt $&vmid) * (v(phi2)[0,points-2] le $&vmid)
let folds_between = mean(phi2_rise * (later gt t_hold1) * (later lt t_hold2)) * length(later)
echo "capture_edges = $&capture_edges"
echo "capture_before_hold = $&capture_before_hold"
echo "folds_between = $&folds_between"

* take the output at each hold edge and RES at each acknowledge
meas tran t_ack1 when v(sample_ack)=$&vmid rise=1
meas tran t_ack2 when v(sample_ack)=$&vmid rise=2
meas tran out1 find v(out) at=$&t_hold1
meas tran out2 find v(out) at=$&t_hold2
meas tran res1 find v(res) at=$&t_ack1
meas tran res2 find v(res) at=$&t_ack2

* charge gain from the ramp between the captures
meas tran ramp_start find v(out) at=650n
meas tran ramp_end find v(out) at=800n
let cf_eff_ff = (50n + 1n) * 150n / (ramp_end - ramp_start) * 1e15
echo "cf_eff_ff = $&cf_eff_ff"

* keep the readings across the plot change
set out1_v = "$&out1"
set out2_v = "$&out2"
set res1_v = "$&res1"
set res2_v = "$&res2"
set cf_v = "$&cf_eff_ff"

* Trace the residue curve on the same instances. In reset the output follows VREF, and VRC
* is moved out of reach so that the comparator stays low over the whole sweep.
echo "capture_fold: residue curve"
alter vrc dc=1.1
dc vref 0.40 0.85 0.005
meas dc v_held1 find v(out) when v(res)=$res1_v
meas dc v_held2 find v(out) when v(res)=$res2_v
meas dc gres_low find v(res) at=0.45
meas dc gres_high find v(res) at=0.70
let res_gain = (gres_high - gres_low) / 0.25
echo "res_gain = $&res_gain"

* show each capture's lag behind the output, then compare them with the ramp taken out
let lag_near_fc = ($out1_v - v_held1) * $cf_v
let lag_reference_fc = ($out2_v - v_held2) * $cf_v
echo "lag_near_fc = $&lag_near_fc"
echo "lag_reference_fc = $&lag_reference_fc"
let error_v = (v_held1 - v_held2) - ($out1_v - $out2_v)
let residue_error_signed_fc = error_v * $cf_v
let residue_error_fc = abs(residue_error_signed_fc)
echo "residue_error_signed_fc = $&residue_error_signed_fc"
echo "residue_error_fc = $&residue_error_fc"
.endc
.end
