* boostfold channel idle, static power by supply branch
.include ../build/logic/fold_logic.spice
.include ../spice/core.spice
.include adc.spice

* split VDDA by block
* Each analog block draws VDDA from its own source of the same voltage, so that its current can be
* printed. ngspice's .probe reaches only top-level instances, never the blocks inside the channel,
* so the blocks are instantiated here as in spice/channel.spice, and this deck must follow it.
vdda_bias vdda_bias 0 {vdd}
vdda_core vdda_core 0 {vdd}
vdda_cmp vdda_cmp 0 {vdd}
vdda_phase vdda_phase 0 {vdd}
vdda_residue vdda_residue 0 {vdd}
vdda_decap vdda_decap 0 {vdd}
vddd vddd 0 {vddd}
.csparam vdd_analog={vdd}
.csparam vdd_logic={vddd}

* set the references
vref vref_src 0 0.55
rref vref_src vref 100
vrc vrc_src 0 0.675
rrc vrc_src vrc 100
vpre vpre_src 0 1.05
rpre vpre_src vpre 100

* feed IBIAS from the bias branch
ibias vdda_bias ibias 5u

* idle the detector
cdet in 0 2p
ileak in 0 1n

* hold reset at the operating point, then run CLK with no window
* The operating point is the reset state, which is also the idle state (int_rst high, readout in
* IDLE, triggers blocked), so releasing RST_N changes no flop and only the INTEGRATE synchroniser
* and the clock gate see CLK.
vclk clk_src 0 pulse(0 {vddd} 20n 0.1n 0.1n 24.9n 50n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 10n 0 10.1n {vddd})
rrst rst_src rst_n 50
vint int_src 0 0
rint int_src integrate 50
vack ack_src 0 0
rack ack_src sample_ack 1k

* INTEGRATE stays low, so SAMPLE_REQ never comes and the ADC's capacitor stays off RES
xadc res sample_req sample_ack 0 adc_sampler vmid={vddd/2}

* bias the blocks
* The bias branch also carries the reference currents that the bias sends into the other blocks,
* so each one passes a 0 V source to be printed as well.
xbias vdda_bias 0 ibias ib_ota_src ib_cmp_src ib_tim_src ib_res_src bias
vib_ota ib_ota_src ib_ota 0
vib_cmp ib_cmp_src ib_cmp 0
vib_tim ib_tim_src ib_tim 0
vib_res ib_res_src ib_res 0

* build the integrator, fold and residue path
xcore vdda_core 0 vref vpre in out ib_ota int_rst phi1 phi2 core
xcmp vdda_cmp 0 out vrc cmp ib_cmp comparator
xphase vdda_phase 0 cmp hold_req int_rst ib_tim phi1 phi2 fold hold capture bypass phase_gen
xresidue vdda_residue 0 out hold bypass ib_res res residue_buffer

* add the fold counter and readout
xlogic clk rst_n integrate sample_ack fold capture cmp int_rst hold_req sample_req
+ c0 c1 c2 c3 c4 c5 c6 c7 overflow overload data_valid vddd 0 fold_logic

* decouple both supplies
xcdd_d vddd_dc 0 cap_cmim w=116u l=116u
xrdd_d vddd vddd_dc 0 rppd w=50u l=1.8u b=0
xcdd_a vdda_dc 0 cap_cmim w=116u l=116u
xrdd_a vdda_decap vdda_dc 0 rppd w=50u l=1.8u b=0

* load the outputs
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

* run as the channel bench does
* Edges of 0.1 ns, gear at reltol=1e-3 and a 0.2 ns maximum step keep the standard cells' Newton
* iterates bounded.
.option reltol=1e-3 method=gear
.tran 1n 520n 0 0.2n
.save i(vdda_bias) i(vdda_core) i(vdda_cmp) i(vdda_phase) i(vdda_residue) i(vdda_decap) i(vddd)
.save i(vib_ota) i(vib_cmp) i(vib_tim) i(vib_res)

.control
set num_threads=1
run
rusage everything

* average over eight whole clock periods
meas tran i_bias avg i(vdda_bias) from=120n to=520n
meas tran i_core avg i(vdda_core) from=120n to=520n
meas tran i_cmp avg i(vdda_cmp) from=120n to=520n
meas tran i_phase avg i(vdda_phase) from=120n to=520n
meas tran i_residue avg i(vdda_residue) from=120n to=520n
meas tran i_decap avg i(vdda_decap) from=120n to=520n
meas tran i_logic avg i(vddd) from=120n to=520n
meas tran i_ota avg i(vib_ota) from=120n to=520n
meas tran i_cmp_ref avg i(vib_cmp) from=120n to=520n
meas tran i_tim avg i(vib_tim) from=120n to=520n
meas tran i_res avg i(vib_res) from=120n to=520n

* print the branches and their total
let power_bias_ua = -i_bias * 1e6
let power_core_ua = -i_core * 1e6
let power_comparator_ua = -i_cmp * 1e6
let power_phase_gen_ua = -i_phase * 1e6
let power_residue_ua = -i_residue * 1e6
let power_decap_ua = -i_decap * 1e6
let power_logic_ua = -i_logic * 1e6
let analog_ua = power_bias_ua + power_core_ua + power_comparator_ua + power_phase_gen_ua + power_residue_ua + power_decap_ua
let static_uw = analog_ua * vdd_analog + power_logic_ua * vdd_logic
print power_bias_ua power_core_ua power_comparator_ua power_phase_gen_ua power_residue_ua
print power_decap_ua power_logic_ua analog_ua static_uw

* print the reference currents out of the bias
let ib_ota_ua = i_ota * 1e6
let ib_cmp_ua = i_cmp_ref * 1e6
let ib_tim_ua = i_tim * 1e6
let ib_res_ua = i_res * 1e6
print ib_ota_ua ib_cmp_ua ib_tim_ua ib_res_ua
.endc
.end
