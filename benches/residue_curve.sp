* residue path transfer curve, tracking
.include adc.spice

vdda vdda 0 {vdd}
vss vss 0 0
ibias vdda ibias 5u
xbias vdda vss ibias ib_ota ib_cmp ib_tim ib_res bias
rota_load ib_ota 0 50k
rcmp_load ib_cmp 0 100k
rtim_load ib_tim 0 100k

* input from the integrator's output level, hold open (tracking), filter in place
vin vin_src 0 0.55
rin vin_src in 1k
vhold hold_src 0 0
rhold hold_src hold 200
vbypass bypass_src 0 0
rbypass bypass_src bypass 200
xresidue vdda vss in hold bypass ib_res res residue_buffer

* no capture is asked for, and the DC sweep does not see the ADC's capacitor anyway
xadc res vss vss vss adc_sampler vmid={vdd/2}

.dc vin 0.35 0.80 0.005
.save v(res) v(in)

.control
set num_threads=1
run
wrdata residue_curve.txt v(res)
meas dc res_at_reset find v(res) at=0.55
echo "residue_curve_done = 1"
.endc
.end
