* fold packet over Cf at 0.5 uA, mid-span
.include ../spice/core.spice
.include phase_gen_reset_state.spice
.include adc.spice

.param i_in=0.5u i_leak=1n q_known=10f t_known=500n t_fold=800n t_stop=1.75u

.csparam vmid={vdd/2}
* supplies, references and bias
.include supplies.spice

* detector: 2 pF, 1 nA leakage, a known charge, then 0.5 uA
cdet sum 0 2p
ileak sum 0 {i_leak}
iknown sum 0 pwl(0 0 {t_known} 0 {t_known+1n} {i_in} {t_known+q_known/i_in} {i_in} {t_known+q_known/i_in+1n} 0)
iin sum 0 pwl(0 0 {t_fold} 0 {t_fold+1n} {i_in})

* integrator reset until 300 ns, no capture
vrst rst_src 0 pwl(0 {vdd} 300n {vdd} 301n 0)
rrst rst_src rst 200
vhreq hreq_src 0 0
rhreq hreq_src hold_req 200

* integrator, comparator, phase generator and the residue buffer as the output's load
xcore vdda vss vref vpre sum out ib_ota rst phi1 phi2 core
xcmp vdda vss out vrc cmp ib_cmp comparator
xphase vdda vss cmp hold_req rst ib_tim phi1 phi2 fold hold capture bypass phase_gen
xresidue vdda vss out hold bypass ib_res res residue_buffer
ccapture capture 0 20f

* no capture is asked for, so the ADC's capacitor stays off RES
xadc res vss vss vss adc_sampler vmid={vdd/2}

* Second-order gear stopped with 'timestep too small' in some mismatch samples while folding,
* so the packet runs with backward Euler.
.option maxord=1
.tran 1n {t_stop}
.save v(out) v(fold)

.control
set num_threads=1
run

* charge gain from the known charge, before any fold
meas tran v_known0 find v(out) at=480n
meas tran v_known1 find v(out) at=780n
let q_step = 10f + 1n * 300n
let cf_eff_ff = q_step / (v_known1 - v_known0) * 1e15

* packet from the fold period in steady state: between two falling edges of fold ten
* folds apart the output returns to the same state, so ten packets equal the input charge
meas tran t_fold5 when v(fold)=$&vmid fall=5
meas tran t_fold15 when v(fold)=$&vmid fall=15
let period_ns = (t_fold15 - t_fold5) / 10 * 1e9
let qpkt_fc = (0.5u + 1n) * (t_fold15 - t_fold5) / 10 * 1e15
let ratio_v = qpkt_fc / cf_eff_ff
meas tran out_max max v(out) from=$&t_fold5 to=$&t_fold15
meas tran out_min min v(out) from=$&t_fold5 to=$&t_fold15
print cf_eff_ff qpkt_fc period_ns ratio_v out_max out_min
wrdata packet_wave.txt v(out) v(fold)
.endc
.end
