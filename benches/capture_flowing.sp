* captures with 0.5 uA flowing
.include ../spice/core.spice
.include phase_gen_reset_state.spice
.include adc.spice

.param i_in=0.5u i_leak=1n t_base=420n t_end=1100n t_sample=100n t_convert=100n t_release=50n
.param t_held={t_sample+t_convert+t_release+50n} t_stop=1.45u
.csparam vmid={vdd/2}

* supplies, references and bias
.include supplies.spice

* detector: 2 pF, 1 nA leakage, 0.5 uA throughout
cdet sum 0 2p
ileak sum 0 {i_leak}
iin sum 0 {i_in}

* integrator reset until 200 ns
vrst rst_src 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
rrst rst_src rst 200

* request the base capture at a fixed time
vbase base_req 0 pwl(0 0
+ {t_base} 0 {t_base+0.2n} {vdd} {t_base+t_held} {vdd} {t_base+t_held+0.2n} 0)

* Request the end capture as the output crosses VRC + 6 mV, about 1.5 ns before the trigger, so
* that the trigger waits for the hold edge. A bench latch holds the request until t_end+t_held.
varm arm 0 pwl(0 0 {t_end} 0 {t_end+0.2n} 1 {t_end+t_held} 1 {t_end+t_held+0.2n} 0)
bset 0 latch i = 1m * v(arm) * (1 - v(latch)) / (1 + exp(min(50, -(v(out) - 0.681) * 2000)))
+ - 1m * (1 - v(arm)) * v(latch)
clatch latch 0 1p
bhreq hreq_src 0 v = max(v(base_req), {vdd} * v(arm) / (1 + exp(min(50, -(v(latch) - 0.5) * 40))))
rhreq hreq_src hold_req 200

* Ask the ADC two clock periods after each request, as the logic does once hold is
* synchronised, and acknowledge after its 100 ns sampling time.
vsreq sreq_src 0 pwl(0 0
+ {t_base+t_sample} 0 {t_base+t_sample+0.2n} {vdd} {t_base+t_sample+t_convert+20n} {vdd}
+ {t_base+t_sample+t_convert+20.2n} 0
+ {t_end+t_sample+50n} 0 {t_end+t_sample+50.2n} {vdd} {t_end+t_sample+t_convert+70n} {vdd}
+ {t_end+t_sample+t_convert+70.2n} 0)
rsreq sreq_src sample_req 200
vsack sack_src 0 pwl(0 0
+ {t_base+t_sample+t_convert} 0 {t_base+t_sample+t_convert+0.2n} {vdd} {t_base+t_held} {vdd}
+ {t_base+t_held+0.2n} 0
+ {t_end+t_sample+t_convert+50n} 0 {t_end+t_sample+t_convert+50.2n} {vdd} {t_end+t_held} {vdd}
+ {t_end+t_held+0.2n} 0)
rsack sack_src sample_ack 200

* integrator, comparator, phase generator and residue buffer
xcore vdda vss vref vpre sum out ib_ota rst phi1 phi2 core
xcmp vdda vss out vrc cmp ib_cmp comparator
xphase vdda vss cmp hold_req rst ib_tim phi1 phi2 fold hold capture bypass phase_gen
xresidue vdda vss out hold bypass ib_res res residue_buffer

* Copy the residue buffer and its bias twice on the same hold, with the ADC's previous sample at
* 0.4 and 0.9 V. The first buffer's sampling capacitor follows its own RES between samples, so it
* connects with no step and is the reference for both. The copies' offset against the reference
* is read just before the request and taken out.
ibias_low vdda ibias_low 5u
xbias_low vdda vss ibias_low ib_ota_low ib_cmp_low ib_tim_low ib_res_low bias
xresidue_low vdda vss out hold bypass ib_res_low res_low residue_buffer
ibias_high vdda ibias_high 5u
xbias_high vdda vss ibias_high ib_ota_high ib_cmp_high ib_tim_high ib_res_high bias
xresidue_high vdda vss out hold bypass ib_res_high res_high residue_buffer

* load RES with the ADC's sampling capacitor
eprevious previous 0 res 0 1
vprevious_low previous_low 0 0.4
vprevious_high previous_high 0 0.9
xadc res sample_req sample_ack previous adc_sampler vmid={vdd/2}
xadc_low res_low sample_req sample_ack previous_low adc_sampler vmid={vdd/2}
xadc_high res_high sample_req sample_ack previous_high adc_sampler vmid={vdd/2}

* load the remaining outputs like the logic
ccapture capture 0 20f
cfold fold 0 10f

.option maxord=1
.tran 1n {t_stop}
.save v(out) v(res) v(res_low) v(res_high) v(xresidue.hld) v(phi2) v(fold) v(cmp) v(hold) v(capture) v(hold_req)
+ v(sample_req) v(sample_ack)

.control
set num_threads=1
run
echo "capture_flowing: transient done"

* charge gain from the ramp after the second fold
meas tran t_ramp when v(phi2)=$&vmid fall=2
let t_ramp_start = t_ramp + 10n
let t_ramp_end = t_ramp + 30n
meas tran ramp_start find v(out) at=$&t_ramp_start
meas tran ramp_end find v(out) at=$&t_ramp_end
let cf_eff_ff = (0.5u + 1n) * 20n / (ramp_end - ramp_start) * 1e15
echo "cf_eff_ff = $&cf_eff_ff"
set cf_v = "$&cf_eff_ff"

* find the edges of every fold, hold and capture
let points = length(time)
let later = time[1,points-1]
let phi2_rise = (v(phi2)[1,points-1] gt $&vmid) * (v(phi2)[0,points-2] le $&vmid)
let phi2_fall = (v(phi2)[1,points-1] le $&vmid) * (v(phi2)[0,points-2] gt $&vmid)
let capture_rise = (v(capture)[1,points-1] gt $&vmid) * (v(capture)[0,points-2] le $&vmid)
let cmp_rise = (v(cmp)[1,points-1] gt $&vmid) * (v(cmp)[0,points-2] le $&vmid)
let hold_low = v(hold)[1,points-1] lt $&vmid
let capture_before_hold = mean(capture_rise * hold_low) * length(later)
let capture_edges = mean(capture_rise) * length(later)
echo "capture_edges = $&capture_edges"
echo "capture_before_hold = $&capture_before_hold"
let request_in_fold = vector(2)
let hold_to_capture_ns = vector(2)
let wait_ns = vector(2)
let since_fold_ns = vector(2)
let late_twice = vector(2)
let late_folds = vector(2)
let peak_v = vector(2)
let hold_folds = vector(2)
let drift_mv = vector(2)
let held_drift_mv = vector(2)
let kick_low_mv = vector(2)
let kick_high_mv = vector(2)
let capture_index = 1
while capture_index <= 2
  let slot = capture_index - 1

  * tell whether the request landed inside a fold
  meas tran t_request when v(hold_req)=$&vmid rise=$&capture_index
  let started = mean(phi2_rise * (later lt t_request)) * length(later)
  let ended = mean(phi2_fall * (later lt t_request)) * length(later)
  let request_in_fold[slot] = started - ended
  meas tran t_last_fold when v(phi2)=$&vmid rise=$&started
  let since_fold_ns[slot] = (t_request - t_last_fold) * 1e9

  * time the capture and the trigger that waited for it
  meas tran t_hold when v(hold)=$&vmid rise=$&capture_index
  meas tran t_release when v(hold)=$&vmid fall=$&capture_index
  meas tran t_capture when v(capture)=$&vmid rise=$&capture_index
  meas tran t_served_start when v(phi2)=$&vmid rise=1 td=$&t_hold
  let t_trigger = vecmax(later * cmp_rise * (later lt t_served_start))
  let hold_to_capture_ns[slot] = (t_capture - t_hold) * 1e9
  let wait_ns[slot] = (t_served_start - t_trigger) * 1e9

  * keep the output at the hold edge and RES just before hold falls
  let t_read = t_release - 5n
  meas tran out_at_hold find v(out) at=$&t_hold
  meas tran res_held find v(res) at=$&t_read
  if capture_index eq 1
    set out_base = "$&out_at_hold"
    set res_base = "$&res_held"
  else
    set out_end = "$&out_at_hold"
    set res_end = "$&res_held"
  end

  * sample the comparator at the end of the served fold and of the next one
  meas tran t_served when v(fold)=$&vmid fall=1 td=$&t_hold
  meas tran t_next when v(fold)=$&vmid fall=2 td=$&t_hold
  meas tran cmp_served find v(cmp) at=$&t_served
  meas tran cmp_next find v(cmp) at=$&t_next
  let late_twice[slot] = (cmp_served gt $&vmid) * (cmp_next gt $&vmid)

  * count the late folds in a row after the hold edge, up to four
  let late_run = 0
  let still_late = 1
  let fold_index = 1
  while fold_index <= 4
    meas tran t_fold_end when v(fold)=$&vmid fall=$&fold_index td=$&t_hold
    meas tran cmp_fold_end find v(cmp) at=$&t_fold_end
    let still_late = still_late * (cmp_fold_end gt $&vmid)
    let late_run = late_run + still_late
    let fold_index = fold_index + 1
  end
  let late_folds[slot] = late_run

  * take the output's peak from the request to the end of the served fold
  meas tran peak max v(out) from=$&t_request to=$&t_served
  let peak_v[slot] = peak

  * Read RES over the ADC's sampling window, from the request to the acknowledge, while the
  * folds go on. The reference buffer's capacitor connects with no step.
  meas tran t_sample when v(sample_req)=$&vmid rise=$&capture_index
  meas tran t_ack when v(sample_ack)=$&vmid rise=$&capture_index
  let folds_held = mean(phi2_rise * (later gt t_hold) * (later lt t_release)) * length(later)
  let hold_folds[slot] = folds_held
  meas tran res_top max v(res) from=$&t_sample to=$&t_ack
  meas tran res_bottom min v(res) from=$&t_sample to=$&t_ack
  let drift_mv[slot] = (res_top - res_bottom) * 1e3
  meas tran held_top max v(xresidue.hld) from=$&t_sample to=$&t_ack
  meas tran held_bottom min v(xresidue.hld) from=$&t_sample to=$&t_ack
  let held_drift_mv[slot] = (held_top - held_bottom) * 1e3

  * compare each copy with the reference at the acknowledge, offset taken out
  let t_before = t_sample - 1n
  meas tran ref_before find v(res) at=$&t_before
  meas tran low_before find v(res_low) at=$&t_before
  meas tran high_before find v(res_high) at=$&t_before
  meas tran ref_ack find v(res) at=$&t_ack
  meas tran low_ack find v(res_low) at=$&t_ack
  meas tran high_ack find v(res_high) at=$&t_ack
  let kick_low_mv[slot] = ((low_ack - ref_ack) - (low_before - ref_before)) * 1e3
  let kick_high_mv[slot] = ((high_ack - ref_ack) - (high_before - ref_before)) * 1e3
  let capture_index = capture_index + 1
end

* report each capture, then the worst of the two
let base_request_in_fold = request_in_fold[0]
let end_request_in_fold = request_in_fold[1]
let base_request_after_fold_ns = since_fold_ns[0]
let end_request_after_fold_ns = since_fold_ns[1]
let base_hold_to_capture_ns = hold_to_capture_ns[0]
let end_hold_to_capture_ns = hold_to_capture_ns[1]
let base_trigger_wait_ns = wait_ns[0]
let end_trigger_wait_ns = wait_ns[1]
let base_out_peak_v = peak_v[0]
let end_out_peak_v = peak_v[1]
let out_peak_v = vecmax(peak_v)
let false_overload = vecmax(late_twice)
let base_late_folds = late_folds[0]
let end_late_folds = late_folds[1]
let base_folds_in_hold = hold_folds[0]
let end_folds_in_hold = hold_folds[1]
let base_res_drift_mv = drift_mv[0]
let end_res_drift_mv = drift_mv[1]
let res_fold_drift_mv = vecmax(drift_mv)
let hold_node_drift_mv = vecmax(held_drift_mv)
let base_kickback_low_mv = kick_low_mv[0]
let base_kickback_high_mv = kick_high_mv[0]
let end_kickback_low_mv = kick_low_mv[1]
let end_kickback_high_mv = kick_high_mv[1]
let res_kickback_mv = max(vecmax(abs(kick_low_mv)), vecmax(abs(kick_high_mv)))
echo "base_request_in_fold = $&base_request_in_fold"
echo "end_request_in_fold = $&end_request_in_fold"
echo "base_request_after_fold_ns = $&base_request_after_fold_ns"
echo "end_request_after_fold_ns = $&end_request_after_fold_ns"
echo "base_hold_to_capture_ns = $&base_hold_to_capture_ns"
echo "end_hold_to_capture_ns = $&end_hold_to_capture_ns"
echo "base_trigger_wait_ns = $&base_trigger_wait_ns"
echo "end_trigger_wait_ns = $&end_trigger_wait_ns"
echo "base_out_peak_v = $&base_out_peak_v"
echo "end_out_peak_v = $&end_out_peak_v"
echo "out_peak_v = $&out_peak_v"
echo "base_late_folds = $&base_late_folds"
echo "end_late_folds = $&end_late_folds"
echo "false_overload = $&false_overload"
echo "base_folds_in_hold = $&base_folds_in_hold"
echo "end_folds_in_hold = $&end_folds_in_hold"
echo "base_res_drift_mv = $&base_res_drift_mv"
echo "end_res_drift_mv = $&end_res_drift_mv"
echo "res_fold_drift_mv = $&res_fold_drift_mv"
echo "hold_node_drift_mv = $&hold_node_drift_mv"
echo "base_kickback_low_mv = $&base_kickback_low_mv"
echo "base_kickback_high_mv = $&base_kickback_high_mv"
echo "end_kickback_low_mv = $&end_kickback_low_mv"
echo "end_kickback_high_mv = $&end_kickback_high_mv"
echo "res_kickback_mv = $&res_kickback_mv"

* Trace the residue curve on the same instances. In reset the output follows VREF, and VRC
* is moved out of reach so that the comparator stays low over the whole sweep.
echo "capture_flowing: residue curve"
alter vrc dc=1.1
dc vref 0.40 0.85 0.005

* The residue trails a rising output by up to I tau, so these figures include the filter's lag.
* Skip a held residue that lies beyond the swept curve, as when the output ran to the rail.
let res_top = vecmax(v(res))
let res_base_value = $res_base
let res_end_value = $res_end
if res_base_value < res_top
  meas dc v_base find v(out) when v(res)=$res_base
  let base_residue_error_fc = (v_base - $out_base) * $cf_v
  echo "base_residue_error_fc = $&base_residue_error_fc"
else
  echo "capture_flowing: base residue beyond the curve"
end
if res_end_value < res_top
  meas dc v_end find v(out) when v(res)=$res_end
  let end_residue_error_fc = (v_end - $out_end) * $cf_v
  echo "end_residue_error_fc = $&end_residue_error_fc"
else
  echo "capture_flowing: end residue beyond the curve"
end
.endc
.end
