* ENC estimate of the integrator and residue path
.include ../spice/core.spice
.include adc.spice

* supplies and references
vdda vdda 0 {vdd}
vss vss 0 0
vref vref_src 0 0.55
rref vref_src vref 100
vpre vpre_src 0 1.05
rpre vpre_src vpre 100

* bias block from the bench current, with receiver diodes on the unused outputs
iref vss ibias 5u
xbias vdda vss ibias ib_ota ib_cmp ib_tim ib_res bias
xd_cmp ib_cmp ib_cmp vss vss sg13_lv_nmos w=10u l=1u ng=2
xd_tim ib_tim ib_tim vss vss sg13_lv_nmos w=10u l=1u ng=2

* integrate state: reset open, phi1 closed, phi2 open
vhigh high_src 0 {vdd}
rhigh high_src high 200
vlow low_src 0 0
rlow low_src low 200

* detector, and a charge input for the gain
cdet sum vss 2p
iq vss sum dc 0 ac 1

* The inductor is the only DC path around Cf. It sets the operating point and is open
* at every analysed frequency (its resonance with Cf is near 0.5 Hz).
xcore vdda vss vref vpre sum out ib_ota low high low core
lpath out sum 1e12

* residue path tracking into the ADC, its capacitor connected as while it samples
xres vdda vss out low low ib_res res residue_buffer
xadc res high low vss adc_sampler vmid={vdd/2}

.control
echo "noise: operating point"
op
let noise_op_out_v = v(out)
let op_error = abs(v(out) - v(vref))
print noise_op_out_v
if op_error > 0.01
  echo "Error: the operating point puts out more than 10 mV from VREF, no figures"
  ac lin 2 1 10
  meas ac noise_op_check when v(out)=10
  quit
end

* charge gain from sum to res, where the integrator and the filter are flat
echo "noise: charge gain"
ac lin 1 10k 10k
let gain_q = abs(v(res))*2*pi*frequency
let noise_gres = abs(v(res)/v(out))
let noise_cf_ff = real(noise_gres/gain_q)*1e15
print noise_gres noise_cf_ff

echo "noise: output spectrum at res"
noise v(res) iq dec 50 100 10g 1
setplot noise1

* Weight each grid cell by the mean of 4 sin^2(pi f T) over the cell, so the sine is
* followed where the grid resolves it and tends to its mean of 2 where it does not.
let window = 10e-6
let count = length(frequency)
let last = count - 1
let before = count - 2
let f_lo = frequency[0,$&before]
let f_hi = frequency[1,$&last]
let width = f_hi - f_lo
let weight = 2 - (sin(2*pi*f_hi*window) - sin(2*pi*f_lo*window))/(pi*window*width)
let density = onoise_spectrum^2
let cell = 0.5*(density[0,$&before] + density[1,$&last])*width*weight
let vn_res = sqrt(mean(cell)*length(cell))

* sum the rppd contributions the same way
let rppd_density = 0*frequency
foreach name "onoise_n.xbias.xr1.nr1" "onoise_n.xbias.xr2.nr1" "onoise_n.xres.xrb.nr1" "onoise_n.xres.xrq.nr1" "onoise_n.xres.xrf.nr1" "onoise_n.xcore.xbody.xrfilt.nr1"
  let rppd_density = rppd_density + $name^2
end
let rppd_cell = 0.5*(rppd_density[0,$&before] + rppd_density[1,$&last])*width*weight
let vn_rppd = sqrt(mean(rppd_cell)*length(rppd_cell))

let charge = 1.602176634e-19
let gain = real(ac1.gain_q)
let enc_circuit_e = vn_res/gain/charge
let enc_rppd_e = vn_rppd/gain/charge
let enc_leak_e = sqrt(1e-9*window/charge)
let enc_e = sqrt(enc_circuit_e^2 + enc_leak_e^2)
let noise_res_uv = vn_res*1e6
print noise_res_uv enc_rppd_e
if enc_rppd_e = 0
  echo "Error: the rppd resistors make no noise"
end
echo "noise: estimate from .noise in the tracking state, double-sampled over 10 us"
print enc_circuit_e enc_leak_e enc_e
.endc
.end
