* two consecutive windows with different residues
.include ../spice/core.spice
.include phase_gen_reset_state.spice
.include adc.spice

.param i_leak=1n q_known=8f t_known=400n i_packet=0.5u t_packet=500n t_packet_end=1.2u
.param i_window=0.2u q_first=52f q_second=30f t_held=250n t_sample=100n t_convert=100n
.param t_reset1=1.22u t_base1=1.77u t_charge1=2.04u t_end1=2.5u
.param t_reset2=2.77u t_base2=3.32u t_charge2=3.59u t_end2=3.94u t_stop=4.22u
.csparam vmid={vdd/2}

* supplies, references and bias
.include supplies.spice

* detector: 2 pF and 1 nA leakage
cdet sum 0 2p
ileak sum 0 {i_leak}

* calibrate with a known charge before any fold, then fold at 0.5 uA
iknown sum 0 pwl(0 0 {t_known} 0 {t_known+0.2n} {i_packet} {t_known+q_known/i_packet} {i_packet}
+ {t_known+q_known/i_packet+0.2n} 0)
ipacket sum 0 pwl(0 0 {t_packet} 0 {t_packet+0.2n} {i_packet} {t_packet_end} {i_packet} {t_packet_end+0.2n} 0)

* Put a known charge into each window at 0.2 uA. The two charges end on different residues
* at every corner and at least 3 fC from a fold boundary.
iwindow sum 0 pwl(0 0
+ {t_charge1} 0 {t_charge1+0.2n} {i_window} {t_charge1+q_first/i_window} {i_window} {t_charge1+q_first/i_window+0.2n} 0
+ {t_charge2} 0 {t_charge2+0.2n} {i_window} {t_charge2+q_second/i_window} {i_window} {t_charge2+q_second/i_window+0.2n} 0)

* reset the integrator at the start and before each window
vrst rst_src 0 pwl(0 {vdd} 300n {vdd} 300.2n 0
+ {t_reset1} 0 {t_reset1+0.2n} {vdd} {t_reset1+200n} {vdd} {t_reset1+200.2n} 0
+ {t_reset2} 0 {t_reset2+0.2n} {vdd} {t_reset2+200n} {vdd} {t_reset2+200.2n} 0)
rrst rst_src rst 200

* request the base and end capture of each window
vhreq hreq_src 0 pwl(0 0
+ {t_base1} 0 {t_base1+0.2n} {vdd} {t_base1+t_held} {vdd} {t_base1+t_held+0.2n} 0
+ {t_end1} 0 {t_end1+0.2n} {vdd} {t_end1+t_held} {vdd} {t_end1+t_held+0.2n} 0
+ {t_base2} 0 {t_base2+0.2n} {vdd} {t_base2+t_held} {vdd} {t_base2+t_held+0.2n} 0
+ {t_end2} 0 {t_end2+0.2n} {vdd} {t_end2+t_held} {vdd} {t_end2+t_held+0.2n} 0)
rhreq hreq_src hold_req 200

* ask the ADC for a sample two clock periods into each hold, acknowledged t_convert later
vreq sample_req 0 pwl(0 0
+ {t_base1+t_sample} 0 {t_base1+t_sample+0.2n} {vdd} {t_base1+t_held} {vdd} {t_base1+t_held+0.2n} 0
+ {t_end1+t_sample} 0 {t_end1+t_sample+0.2n} {vdd} {t_end1+t_held} {vdd} {t_end1+t_held+0.2n} 0
+ {t_base2+t_sample} 0 {t_base2+t_sample+0.2n} {vdd} {t_base2+t_held} {vdd} {t_base2+t_held+0.2n} 0
+ {t_end2+t_sample} 0 {t_end2+t_sample+0.2n} {vdd} {t_end2+t_held} {vdd} {t_end2+t_held+0.2n} 0)
vack sample_ack 0 pwl(0 0
+ {t_base1+t_sample+t_convert} 0 {t_base1+t_sample+t_convert+0.2n} {vdd}
+ {t_base1+t_held+t_convert} {vdd} {t_base1+t_held+t_convert+0.2n} 0
+ {t_end1+t_sample+t_convert} 0 {t_end1+t_sample+t_convert+0.2n} {vdd}
+ {t_end1+t_held+t_convert} {vdd} {t_end1+t_held+t_convert+0.2n} 0
+ {t_base2+t_sample+t_convert} 0 {t_base2+t_sample+t_convert+0.2n} {vdd}
+ {t_base2+t_held+t_convert} {vdd} {t_base2+t_held+t_convert+0.2n} 0
+ {t_end2+t_sample+t_convert} 0 {t_end2+t_sample+t_convert+0.2n} {vdd}
+ {t_end2+t_held+t_convert} {vdd} {t_end2+t_held+t_convert+0.2n} 0)

* set the ADC's previous sample, 0.9 V before each base capture and 0.4 V before each end capture
vprevious previous_sample 0 pwl(0 0.9 {t_end1-50n} 0.9 {t_end1-49n} 0.4
+ {t_base2-50n} 0.4 {t_base2-49n} 0.9 {t_end2-50n} 0.9 {t_end2-49n} 0.4)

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
.save v(out) v(res) v(fold) v(hold) v(capture) v(sample_ack)

.control
set num_threads=1
run
echo "capture_windows: transient done"

* charge gain from the known charge, before any fold
meas tran v_known0 find v(out) at=380n
meas tran v_known1 find v(out) at=480n
let cf_eff_ff = (8f + 1n * 100n) / (v_known1 - v_known0) * 1e15
echo "cf_eff_ff = $&cf_eff_ff"

* packet from ten steady fold periods at 0.5 uA
meas tran t_fold3 when v(fold)=$&vmid fall=3
meas tran t_fold13 when v(fold)=$&vmid fall=13
let qpkt_fc = (0.5u + 1n) * (t_fold13 - t_fold3) / 10 * 1e15
echo "qpkt_fc = $&qpkt_fc"

* check the order of hold and capture
let points = length(time)
let later = time[1,points-1]
let fold_fall = (v(fold)[1,points-1] le $&vmid) * (v(fold)[0,points-2] gt $&vmid)
let capture_rise = (v(capture)[1,points-1] gt $&vmid) * (v(capture)[0,points-2] le $&vmid)
let hold_low = v(hold)[1,points-1] lt $&vmid
let capture_before_hold = mean(capture_rise * hold_low) * length(later)
let capture_edges = mean(capture_rise) * length(later)
echo "capture_edges = $&capture_edges"
echo "capture_before_hold = $&capture_before_hold"

* count the folds between the captures of each window and read RES at each acknowledge
meas tran t_hold1 when v(hold)=$&vmid rise=1
meas tran t_hold2 when v(hold)=$&vmid rise=2
meas tran t_hold3 when v(hold)=$&vmid rise=3
meas tran t_hold4 when v(hold)=$&vmid rise=4
let window1_folds = mean(fold_fall * (later gt t_hold1) * (later lt t_hold2)) * length(later)
let window2_folds = mean(fold_fall * (later gt t_hold3) * (later lt t_hold4)) * length(later)
echo "window1_folds = $&window1_folds"
echo "window2_folds = $&window2_folds"
meas tran t_ack1 when v(sample_ack)=$&vmid rise=1
meas tran t_ack2 when v(sample_ack)=$&vmid rise=2
meas tran t_ack3 when v(sample_ack)=$&vmid rise=3
meas tran t_ack4 when v(sample_ack)=$&vmid rise=4
meas tran res1 find v(res) at=$&t_ack1
meas tran res2 find v(res) at=$&t_ack2
meas tran res3 find v(res) at=$&t_ack3
meas tran res4 find v(res) at=$&t_ack4

* keep the readings across the plot change
set res1_v = "$&res1"
set res2_v = "$&res2"
set res3_v = "$&res3"
set res4_v = "$&res4"
let window1_true_fc = (52f + 1n * (t_hold2 - t_hold1)) * 1e15
let window2_true_fc = (30f + 1n * (t_hold4 - t_hold3)) * 1e15
set true1_v = "$&window1_true_fc"
set true2_v = "$&window2_true_fc"
set folds1_v = "$&window1_folds"
set folds2_v = "$&window2_folds"
set cf_v = "$&cf_eff_ff"
set qpkt_v = "$&qpkt_fc"

* Trace the residue curve on the same instances. In reset the output follows VREF, and VRC
* is moved out of reach so that the comparator stays low over the whole sweep.
echo "capture_windows: residue curve"
alter vrc dc=1.1
dc vref 0.40 0.85 0.005
meas dc v_base1 find v(out) when v(res)=$res1_v
meas dc v_end1 find v(out) when v(res)=$res2_v
meas dc v_base2 find v(out) when v(res)=$res3_v
meas dc v_end2 find v(out) when v(res)=$res4_v

* rebuild each window's charge
let window1_fc = $folds1_v * $qpkt_v + $cf_v * (v_end1 - v_base1)
let window2_fc = $folds2_v * $qpkt_v + $cf_v * (v_end2 - v_base2)
let window1_error_signed_pct = (window1_fc - $true1_v) / $true1_v * 100
let window2_error_signed_pct = (window2_fc - $true2_v) / $true2_v * 100
let window1_error_pct = abs(window1_error_signed_pct)
let window2_error_pct = abs(window2_error_signed_pct)
echo "window1_true_fc = $true1_v"
echo "window2_true_fc = $true2_v"
echo "window1_fc = $&window1_fc"
echo "window2_fc = $&window2_fc"
echo "window1_error_signed_pct = $&window1_error_signed_pct"
echo "window2_error_signed_pct = $&window2_error_signed_pct"
echo "window1_error_pct = $&window1_error_pct"
echo "window2_error_pct = $&window2_error_pct"
.endc
.end
