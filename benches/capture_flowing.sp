* captures with 0.5 uA flowing
.include ../spice/core.spice
.include phase_gen_reset_state.spice

.param i_in=0.5u i_leak=1n t_base=420n t_end=1137n t_held=200n t_stop=1.4u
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

* request the base and the end capture
vhreq hreq_src 0 pwl(0 0
+ {t_base} 0 {t_base+0.2n} {vdd} {t_base+t_held} {vdd} {t_base+t_held+0.2n} 0
+ {t_end} 0 {t_end+0.2n} {vdd} {t_end+t_held} {vdd} {t_end+t_held+0.2n} 0)
rhreq hreq_src hold_req 200

* integrator, comparator, phase generator and residue buffer
xcore vdda vss vref vpre sum out ib_ota rst phi1 phi2 core
xcmp vdda vss out vrc cmp ib_cmp comparator
xphase vdda vss cmp hold_req rst ib_tim phi1 phi2 fold hold capture bypass phase_gen
xresidue vdda vss out hold bypass ib_res res residue_buffer

* load the outputs like the ADC and the logic
cadc res 0 2p
ccapture capture 0 20f
cfold fold 0 10f

.option maxord=1
.tran 1n {t_stop}
.save v(out) v(res) v(phi2) v(fold) v(cmp) v(hold) v(capture) v(hold_req)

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
let hold_low = v(hold)[1,points-1] lt $&vmid
let capture_before_hold = mean(capture_rise * hold_low) * length(later)
let capture_edges = mean(capture_rise) * length(later)
echo "capture_edges = $&capture_edges"
echo "capture_before_hold = $&capture_before_hold"
let request_in_fold = vector(2)
let hold_to_capture_ns = vector(2)
let blocked_ns = vector(2)
let since_fold_ns = vector(2)
let late_twice = vector(2)
let late_folds = vector(2)
let peak_v = vector(2)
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

  * time the capture
  meas tran t_hold when v(hold)=$&vmid rise=$&capture_index
  meas tran t_release when v(hold)=$&vmid fall=$&capture_index
  meas tran t_capture when v(capture)=$&vmid rise=$&capture_index
  let hold_to_capture_ns[slot] = (t_capture - t_hold) * 1e9
  let blocked_ns[slot] = (t_release - t_request) * 1e9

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
  meas tran t_served when v(fold)=$&vmid fall=1 td=$&t_release
  meas tran t_next when v(fold)=$&vmid fall=2 td=$&t_release
  meas tran cmp_served find v(cmp) at=$&t_served
  meas tran cmp_next find v(cmp) at=$&t_next
  let late_twice[slot] = (cmp_served gt $&vmid) * (cmp_next gt $&vmid)

  * count the late folds in a row after the capture, up to the end of the run
  let late_run = 0
  let still_late = 1
  let fold_index = 1
  let folds_left = mean(phi2_fall * (later gt t_release)) * length(later) - 1
  if folds_left > 10
    let folds_left = 10
  end
  while fold_index <= folds_left
    meas tran t_fold_end when v(fold)=$&vmid fall=$&fold_index td=$&t_release
    meas tran cmp_fold_end find v(cmp) at=$&t_fold_end
    let still_late = still_late * (cmp_fold_end gt $&vmid)
    let late_run = late_run + still_late
    let fold_index = fold_index + 1
  end
  let late_folds[slot] = late_run

  * take the output's peak from the request to the end of the served fold
  meas tran peak max v(out) from=$&t_request to=$&t_served
  let peak_v[slot] = peak
  let capture_index = capture_index + 1
end

* report each capture, then the worst of the two
let base_request_in_fold = request_in_fold[0]
let end_request_in_fold = request_in_fold[1]
let base_request_after_fold_ns = since_fold_ns[0]
let end_request_after_fold_ns = since_fold_ns[1]
let base_hold_to_capture_ns = hold_to_capture_ns[0]
let end_hold_to_capture_ns = hold_to_capture_ns[1]
let base_blocked_ns = blocked_ns[0]
let end_blocked_ns = blocked_ns[1]
let base_out_peak_v = peak_v[0]
let end_out_peak_v = peak_v[1]
let out_peak_v = vecmax(peak_v)
let false_overload = vecmax(late_twice)
let base_late_folds = late_folds[0]
let end_late_folds = late_folds[1]
echo "base_request_in_fold = $&base_request_in_fold"
echo "end_request_in_fold = $&end_request_in_fold"
echo "base_request_after_fold_ns = $&base_request_after_fold_ns"
echo "end_request_after_fold_ns = $&end_request_after_fold_ns"
echo "base_hold_to_capture_ns = $&base_hold_to_capture_ns"
echo "end_hold_to_capture_ns = $&end_hold_to_capture_ns"
echo "base_blocked_ns = $&base_blocked_ns"
echo "end_blocked_ns = $&end_blocked_ns"
echo "base_out_peak_v = $&base_out_peak_v"
echo "end_out_peak_v = $&end_out_peak_v"
echo "out_peak_v = $&out_peak_v"
echo "base_late_folds = $&base_late_folds"
echo "end_late_folds = $&end_late_folds"
echo "false_overload = $&false_overload"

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
