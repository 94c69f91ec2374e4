phase generator timing and capture arbiter

* feed the supply and the 5 uA bias
vdda vdda 0 {vdd}
vss vss 0 0
vbias bias_rail 0 {vdd}
ibias bias_rail ib 5u
rbias ib 0 10meg
cbias ib 0 20f

* cross VRC twice, then once for each arbiter case
* (trig first by 0, 0.1, 0.2, 1 and 2 ns, then hold_req first by 1 and 2 ns)
vcross cross 0 pwl(0 0
+ 50n 0 50.1n 1 52n 1 52.1n 0
+ 150n 0 150.1n 1 152n 1 152.1n 0
+ 800n 0 800.1n 1 802n 1 802.1n 0
+ 1100n 0 1100.1n 1 1102n 1 1102.1n 0
+ 1400n 0 1400.1n 1 1402n 1 1402.1n 0
+ 1700n 0 1700.1n 1 1702n 1 1702.1n 0
+ 2000n 0 2000.1n 1 2002n 1 2002.1n 0
+ 2300n 0 2300.1n 1 2302n 1 2302.1n 0
+ 2600n 0 2600.1n 1 2602n 1 2602.1n 0)

* hold the comparator high at the operating point, from 400 to 700 ns to fold without a
* pause, and from 2950 to 3260 ns across an integrator reset
voverload overload 0 pwl(0 1 10n 1 10.1n 0
+ 400n 0 400.1n 1 700n 1 700.1n 0
+ 2950n 0 2950.1n 1 3260n 1 3260.1n 0)

* reset the integrator through the operating point, then once in the middle of a fold
vreset reset_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0
+ 2960n 0 2960.1n {vdd} 3160n {vdd} 3160.1n 0)
rreset reset_source rst 200

* request captures through 200 Ohm, 0.2 ns late at the source so that they
* line up with trig at the pins
vrequest request_source 0 pwl(0 0
+ 520n 0 520.1n {vdd} 650n {vdd} 650.1n 0
+ 800.2n 0 800.3n {vdd} 1000n {vdd} 1000.1n 0
+ 1100.3n 0 1100.4n {vdd} 1300n {vdd} 1300.1n 0
+ 1400.4n 0 1400.5n {vdd} 1600n {vdd} 1600.1n 0
+ 1701.2n 0 1701.3n {vdd} 1900n {vdd} 1900.1n 0
+ 2002.2n 0 2002.3n {vdd} 2200n {vdd} 2200.1n 0
+ 2299.2n 0 2299.3n {vdd} 2500n {vdd} 2500.1n 0
+ 2598.2n 0 2598.3n {vdd} 2800n {vdd} 2800.1n 0)
rrequest request_source hold_req 200

* model the comparator, which a crossing sets and phi2 clears about 3 ns later
bphi2_copy phi2_copy 0 v=v(phi2)
rphi2_copy phi2_copy phi2_delayed 30k
cphi2_copy phi2_delayed 0 100f
ccomparator comparator_state 0 1p
rcomparator comparator_state 0 1g
gcomparator 0 comparator_state cur='5m*(u(v(cross)-0.5)*(1-v(comparator_state)) - u(v(phi2_delayed)-0.5*{vdd})*v(comparator_state))'
btrig trig_source 0 v='{vdd}*u(max(v(comparator_state), v(overload)) - 0.5)'
rtrig trig_source trig 2k
ctrig trig 0 30f

x1 vdda vss trig hold_req rst ib phi1 phi2 fold hold capture bypass phase_gen

* load the outputs with the core's switch drivers, the counter clock, the hold driver,
* the residue buffer's bypass switch and the capture register's clock pins
xphi1_n phi1_load phi1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xphi1_p phi1_load phi1 vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1
cphi1 phi1 0 20f
xphi2_n phi2_load phi2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xphi2_p phi2_load phi2 vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1
cphi2 phi2 0 20f
cfold fold 0 10f
chold hold 0 20f
xbypass_n vss bypass vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cbypass bypass 0 5f
ccapture capture 0 20f

.save v(phi1) v(phi2) v(fold) v(hold) v(hold_req) v(trig) v(rst) v(bypass) v(capture) v(x1.rst_slow)
+ v(vdda) i(vdda)
.tran 50p 3350n

.control
* solve the operating point with trig and rst both high
echo "solving the operating point in reset"
op
let op_trig_v = v(trig)
let op_rst_v = v(rst)
let op_phi2_v = v(phi2)
let op_phi1_drop_v = v(vdda) - v(phi1)
let op_outputs_v = max(max(v(fold), v(hold)), max(v(bypass), v(capture)))
echo "op_trig_v = $&op_trig_v"
echo "op_rst_v = $&op_rst_v"
echo "op_phi2_v = $&op_phi2_v"
echo "op_phi1_drop_v = $&op_phi1_drop_v"
echo "op_outputs_v = $&op_outputs_v"

echo "running the transient"
run
let half = mean(v(vdda))/2

* time the single fold at 50 ns
echo "measuring a single fold"
meas tran phi1_fall when v(phi1)=$&half fall=1 td=40n
meas tran phi2_rise when v(phi2)=$&half rise=1 td=40n
meas tran phi2_fall when v(phi2)=$&half fall=1 td=40n
meas tran phi1_rise when v(phi1)=$&half rise=1 td=60n
let phi2_ns = (phi2_fall - phi2_rise)*1e9
let gap_before = (phi2_rise - phi1_fall)*1e9
let gap_after = (phi1_rise - phi2_fall)*1e9
echo "phi2_ns = $&phi2_ns"

* time the back-to-back folds under overload
echo "measuring continuous folding"
meas tran busy_phi1_fall when v(phi1)=$&half fall=1 td=400n
meas tran busy_phi2_rise when v(phi2)=$&half rise=1 td=400n
meas tran busy_phi2_fall when v(phi2)=$&half fall=1 td=400n
meas tran busy_phi1_rise when v(phi1)=$&half rise=1 td=405n
meas tran second_fold when v(phi2)=$&half rise=2 td=400n
meas tran third_fold when v(phi2)=$&half rise=3 td=400n
let busy_gap_before = (busy_phi2_rise - busy_phi1_fall)*1e9
let busy_gap_after = (busy_phi1_rise - busy_phi2_fall)*1e9
let fold_cycle_ns = (third_fold - second_fold)*1e9

* keep the smallest of the four gaps
let nonoverlap_ns = gap_before
if gap_after < nonoverlap_ns
  let nonoverlap_ns = gap_after
end
if busy_gap_before < nonoverlap_ns
  let nonoverlap_ns = busy_gap_before
end
if busy_gap_after < nonoverlap_ns
  let nonoverlap_ns = busy_gap_after
end
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "fold_cycle_ns = $&fold_cycle_ns"

* time the capture under overload
echo "measuring the capture under overload"
meas tran overload_request when v(hold_req)=$&half rise=1 td=500n
meas tran overload_hold when v(hold)=$&half rise=1 td=500n
let hold_overload_ns = (overload_hold - overload_request)*1e9
echo "hold_overload_ns = $&hold_overload_ns"

* count the edges of phi2, hold and bypass, skipping the first 20 ns
let points = length(time)
let later_time = time[1,points-1]
let phi2_step = (v(phi2)[1,points-1] gt half) - (v(phi2)[0,points-2] gt half)
let hold_step = (v(hold)[1,points-1] gt half) - (v(hold)[0,points-2] gt half)
let bypass_step = (v(bypass)[1,points-1] gt half) - (v(bypass)[0,points-2] gt half)
let counted = later_time gt 20n
let phi2_rises = floor(mean((phi2_step gt 0.5)*counted)*length(counted) + 0.5)
let hold_rises = floor(mean((hold_step gt 0.5)*counted)*length(counted) + 0.5)
let bypass_rises = floor(mean((bypass_step gt 0.5)*counted)*length(counted) + 0.5)
let bypass_falls = floor(mean((bypass_step lt -0.5)*counted)*length(counted) + 0.5)
echo "counted $&phi2_rises folds, $&bypass_falls bypass pulses and $&hold_rises captures"

* find the shortest phi2 of the run
echo "measuring every phi2"
let phi2_min_ns = 1e3
let fold_index = 1
while fold_index <= phi2_rises
  meas tran width trig v(phi2) val=$&half rise=$&fold_index td=20n targ v(phi2) val=$&half fall=$&fold_index td=20n
  let width_ns = width*1e9
  if width_ns < phi2_min_ns
    let phi2_min_ns = width_ns
  end
  let fold_index = fold_index + 1
end
echo "phi2_min_ns = $&phi2_min_ns"

* time the bypass tail after every fold that the next one does not overlap
echo "measuring the bypass tail"
let fold_index = 1
while fold_index <= phi2_rises
  meas tran tail_start when v(phi2)=$&half fall=$&fold_index td=20n
  meas tran tail_stop when v(bypass)=$&half fall=1 td=$&tail_start
  let next_start = tail_stop + 1
  if fold_index < phi2_rises
    let next_index = fold_index + 1
    meas tran next_start when v(phi2)=$&half rise=$&next_index td=20n
  end
  if tail_stop < next_start
    let bypass_tail_ns = (tail_stop - tail_start)*1e9
    echo "bypass_tail_ns = $&bypass_tail_ns"
  end
  let fold_index = fold_index + 1
end

* check that bypass rises before phi1 opens
echo "measuring the bypass lead"
let bypass_lead_min_ns = 1e3
let bypass_index = 1
while bypass_index <= bypass_rises
  meas tran lead_bypass when v(bypass)=$&half rise=$&bypass_index td=20n
  let lead_window = lead_bypass - 5n
  meas tran lead_phi1 when v(phi1)=$&half fall=1 td=$&lead_window
  let lead_ns = (lead_phi1 - lead_bypass)*1e9
  if lead_ns < bypass_lead_min_ns
    let bypass_lead_min_ns = lead_ns
  end
  let bypass_index = bypass_index + 1
end
echo "bypass_lead_min_ns = $&bypass_lead_min_ns"

* count the captures of the overload request, then of each arbiter case
echo "counting captures per request"
let window_start = 500e-9
let window_end = 700e-9
let captures = mean((hold_step gt 0.5)*(later_time gt window_start)*(later_time lt window_end))*length(counted)
let hold_per_request_min = captures
let hold_per_request_max = captures
let case_index = 0
while case_index < 7
  let window_start = 790e-9 + case_index*300e-9
  let window_end = window_start + 300e-9
  let captures = mean((hold_step gt 0.5)*(later_time gt window_start)*(later_time lt window_end))*length(counted)
  if captures < hold_per_request_min
    let hold_per_request_min = captures
  end
  if captures > hold_per_request_max
    let hold_per_request_max = captures
  end
  let case_index = case_index + 1
end
echo "hold_per_request_min = $&hold_per_request_min"
echo "hold_per_request_max = $&hold_per_request_max"

* count the holds that open while a fold or its bypass tail is still running
let busy = (v(phi2)[1,points-1] gt half) + (v(bypass)[1,points-1] gt half)
let folds_at_hold = mean((hold_step gt 0.5)*(busy gt 0.5)*counted)*length(counted)
echo "folds_at_hold = $&folds_at_hold"

* measure from the last bypass fall to each hold rise, and from hold to capture
echo "measuring the settling and the capture edge of each capture"
let hold_settle_min_ns = 1e3
let capture_lag_max_ns = 0
let capture_fold_margin_ns = 1e3
let fold_step = (v(fold)[1,points-1] gt half) - (v(fold)[0,points-2] gt half)
let fold_ends = fold_step lt -0.5
let hold_index = 1
while hold_index <= hold_rises
  meas tran hold_rise when v(hold)=$&half rise=$&hold_index td=20n
  let bypass_index = 1
  while bypass_index <= bypass_falls
    meas tran bypass_end when v(bypass)=$&half fall=$&bypass_index td=20n
    let settle_ns = (hold_rise - bypass_end)*1e9
    if settle_ns > 0
      if settle_ns < hold_settle_min_ns
        let hold_settle_min_ns = settle_ns
      end
    end
    let bypass_index = bypass_index + 1
  end
  meas tran capture_rise when v(capture)=$&half rise=1 td=$&hold_rise
  let capture_delay_ns = (capture_rise - hold_rise)*1e9
  echo "capture_delay_ns = $&capture_delay_ns"

  * keep the counter's edges clear of the capture edge on both sides
  let end_after = vecmin(later_time + 1*(1 - fold_ends) + 1*(later_time lt capture_rise))
  let end_before = vecmax(later_time*fold_ends*(later_time lt capture_rise))
  let margin_ns = (end_after - capture_rise)*1e9
  if (capture_rise - end_before)*1e9 < margin_ns
    let margin_ns = (capture_rise - end_before)*1e9
  end
  if margin_ns < capture_fold_margin_ns
    let capture_fold_margin_ns = margin_ns
  end
  meas tran hold_fall when v(hold)=$&half fall=1 td=$&hold_rise
  meas tran capture_fall when v(capture)=$&half fall=1 td=$&capture_rise
  let capture_lag_ns = (capture_fall - hold_fall)*1e9
  if capture_lag_ns > capture_lag_max_ns
    let capture_lag_max_ns = capture_lag_ns
  end
  let hold_index = hold_index + 1
end
echo "hold_settle_min_ns = $&hold_settle_min_ns"
echo "capture_lag_max_ns = $&capture_lag_max_ns"
echo "capture_fold_margin_ns = $&capture_fold_margin_ns"

* average the supply with no fold and no request
echo "measuring the static current"
meas tran supply avg i(vdda) from=300n to=390n
let pg_supply_ua = -supply*1e6
echo "pg_supply_ua = $&pg_supply_ua"

* time the trigger that waited for the hold edge under overload
echo "measuring the trigger served after the hold edge"
meas tran release_hold when v(hold)=$&half rise=1 td=500n
meas tran release_phi1 when v(phi1)=$&half fall=1 td=$&release_hold
let trigger_release_ns = (release_phi1 - release_hold)*1e9
echo "trigger_release_ns = $&trigger_release_ns"

* reset in the middle of a fold with trig held high
echo "measuring the reset during a fold"
meas tran reset_rise when v(rst)=$&half rise=1 td=2900n
meas tran reset_fall when v(rst)=$&half fall=1 td=2900n
meas tran reset_fold trig v(phi2) val=$&half rise=1 td=2900n targ v(phi2) val=$&half fall=1 td=2900n
let reset_fold_ns = reset_fold*1e9
let reset_folds = mean((phi2_step gt 0.5)*(later_time gt reset_rise)*(later_time lt reset_fall))*length(counted)
let resumed_folds = mean((phi2_step gt 0.5)*(later_time gt reset_fall))*length(counted)
echo "reset_fold_ns = $&reset_fold_ns"

* A fold set just before rst rises must end before rst clears the latch.
meas tran reset_clear when v(x1.rst_slow)=$&half rise=1 td=2900n
let reset_clear_ns = (reset_clear - reset_rise)*1e9
echo "reset_clear_ns = $&reset_clear_ns"
echo "reset_folds = $&reset_folds"
echo "resumed_folds = $&resumed_folds"
.endc
.end
