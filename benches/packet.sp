* fold packet over Cf at 0.5 uA, mid-span
.include ../spice/core.spice
.include phase_gen_reset_state.spice
.include bias_state.spice
.include adc.spice

.param i_in=0.5u i_leak=1n q_known=10f t_lower=400n t_known=500n t_fold=800n t_stop=1.5u

.csparam vmid={vdd/2}
.csparam t_input={t_fold}
* supplies, references and bias
.include supplies.spice

* detector: 2 pF, 1 nA leakage, a known charge, then 0.5 uA
cdet sum 0 2p
ileak sum 0 {i_leak}
iknown sum 0 pwl(0 0 {t_known} 0 {t_known+1n} {i_in} {t_known+q_known/i_in} {i_in} {t_known+q_known/i_in+1n} 0)

* lower the output by half the known charge first
* The known step then spans the reset level and ends about 65 mV under VRC at bcs (Cf about
* 90 fF), far beyond any comparator offset. From the reset level it ended about 10 mV under VRC
* there, and a fold inside the measurement read as a negative ratio.
ilower 0 sum pwl(0 0 {t_lower} 0 {t_lower+1n} {i_in} {t_lower+q_known/2/i_in} {i_in} {t_lower+q_known/2/i_in+1n} 0)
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

* check that no fold came before the input current
meas tran fold_early max v(fold) from=300n to=$&t_input
if fold_early > vmid
  echo "packet: a fold came before the input current, so the charge gain is void"
  quit 1
end

* charge gain from the known charge, before any fold
meas tran v_known0 find v(out) at=480n
meas tran v_known1 find v(out) at=780n
let q_step = 10f + 1n * 300n
let cf_eff_ff = q_step / (v_known1 - v_known0) * 1e15

* packet from the fold period in steady state: between two falling edges of fold ten
* folds apart the output returns to the same state, so ten packets equal the input charge
* The window starts at the second fold, which is already in steady state (folds 2 to 12 and
* 5 to 15 agreed within 0.004 % at ff_cold), so the run stops one period after the twelfth fold
* at wcs.
meas tran t_fold_first when v(fold)=$&vmid fall=2
meas tran t_fold_last when v(fold)=$&vmid fall=12
let period_ns = (t_fold_last - t_fold_first) / 10 * 1e9
let qpkt_fc = (0.5u + 1n) * (t_fold_last - t_fold_first) / 10 * 1e15
let ratio_v = qpkt_fc / cf_eff_ff
meas tran out_max max v(out) from=$&t_fold_first to=$&t_fold_last
meas tran out_min min v(out) from=$&t_fold_first to=$&t_fold_last
print cf_eff_ff qpkt_fc period_ns ratio_v out_max out_min v_known0 v_known1
rusage totcputime
wrdata packet_wave.txt v(out) v(fold)
.endc
.end
