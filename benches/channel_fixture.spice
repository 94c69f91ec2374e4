* boostfold channel bench fixture

* supplies
* VDDD and the shared VSS reach the bench through the package path; the clean case
* gives them a separate quiet supply.
vdda vdda 0 {vdd}
.csparam vmid={vddd/2}
.csparam logic_high={vddd}
vddd vddd_pin 0 {vddd}
.if (package == 1)
rpkg_d vddd_pin vddd_l 0.5
lpkg_d vddd_l vddd 1n
rpkg_s vss vss_l 0.5
lpkg_s vss_l 0 1n
cpkg_d vddd_l 0 1p
cpkg_s vss_l 0 1p
.else
vclean_d vddd_pin vddd 0
vclean_s vss 0 0
.endif
cpad_d vddd 0 1p
cpad_s vss 0 1p

* references through 100 Ohm
vref vref_src 0 0.55
rref vref_src vref 100
vrc vrc_src 0 0.675
rrc vrc_src vrc 100
vpre vpre_src 0 1.05
rpre vpre_src vpre 100
ibias vdda ibias 5u

* detector: 2 pF, 1 nA leakage, 2 pC at 0.5 uA
cdet in 0 2p
ileak in 0 1n
* The input current, the clock, RST_N, INTEGRATE and the ADC's previous sample are in each run's
* source file, which scripts/channel_bench.py writes for the time at which the run starts.

* clock, reset and window through 50 Ohm
* Edges of 0.1 ns keep the standard cells' first Newton iterates bounded; with 1 ns edges a chain
* of flops switches inside one step and an iterate runs away to NaN.
rclk clk_src clk 50
cpad_clk clk 0 0.2p
rrst rst_src rst_n 50
cpad_rst rst_n 0 0.2p
rint int_src integrate 50
cpad_int integrate 0 0.2p

* ADC: acknowledges as a 100 ns RC reaches half the logic supply, 100 ns x ln 2 = 69 ns after a
* request
* Both behavioural sources are smooth, since a step in a B source stops the transient.
back_rc ack_rc 0 v = {vddd} / (1 + exp(-(v(sample_req) - {vddd/2}) * 40))
rack_rc ack_rc ack_slow 100k
cack_rc ack_slow 0 1p
back ack_src 0 v = {vddd} / (1 + exp(-(v(ack_slow) - {vddd/2}) * 40))
rack ack_src sample_ack 1k
cpad_ack sample_ack 0 0.2p

* connect the ADC's 2 pF from SAMPLE_REQ to SAMPLE_ACK
* The capacitor comes in at another channel's sample (previous_sample), which the run's source
* file steps from 0.9 V before the base capture to 0.4 V before the end capture.
.include adc.spice
xadc res sample_req sample_ack previous_sample adc_sampler vmid={vddd/2}

xchan in vref vrc vpre ibias vdda vddd vss clk rst_n integrate sample_ack
+ sample_req c0 c1 c2 c3 c4 c5 c6 c7 overflow overload data_valid res channel
cout0 c0 0 10f
cout1 c1 0 10f
cout2 c2 0 10f
cout3 c3 0 10f
cout4 c4 0 10f
cout5 c5 0 10f
cout6 c6 0 10f
cout7 c7 0 10f
cout8 overflow 0 10f
cout9 overload 0 10f
cout10 data_valid 0 10f
cout11 sample_req 0 10f
