* boostfold counter coupling, two channels on one time grid
.include $HEADER
.include $NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/fold_logic.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/channel.spice

* numerical variants and the copy on the package path
.param package_copy=1 t_max=0.2n reltol=1e-4 t_stop=1.98u
.param t_edge=0.1n

* bench clock: n_fast cycles of t_fast from t_clock, then 20 MHz
.param t_clock=20n t_fast=6n n_fast=18 t_rst=29.5n t_integrate=35.5n
.param t_slow={t_clock + (n_fast - 1) * t_fast + 50n}

* folds: q_first, then n_fold - 1 pulses of q_fold, one every t_fold_period from t_fold
* The first pulse lifts the output 0.15 V from its reset level to about 0.71 V, the peak at which
* the long run folds, and every later pulse is one packet of the corner, so each fold fires from the
* same level. With 25 fC pulses the level drifts by the packet's error each fold (23 mV at ss) and
* a fold is missed.
.param cf_eff=100.44f q_packet=25.09f
.param q_first={0.15 * cf_eff} q_fold={q_packet} n_fold=8 t_fold=1.199u t_fold_period=100n t_pulse=2n

* supplies
* VDDA is ideal for both copies. The copy on the package path takes VDDD and VSS through
* 0.5 Ohm and 1 nH each, and the other one its own quiet supply with VSS on the ideal ground.
vdda vdda 0 {vdd}
.csparam logic_high={vddd}
.csparam reltol_run={reltol}
vddd vddd_pin 0 {vddd}
.if (package_copy == 1)
rpkg_d vddd_pin vddd_l 0.5
lpkg_d vddd_l vddd1 1n
rpkg_s vss1 vss_l 0.5
lpkg_s vss_l 0 1n
vclean_d vddd_pin vddd2 0
vclean_s vss2 0 0
.else
rpkg_d vddd_pin vddd_l 0.5
lpkg_d vddd_l vddd2 1n
rpkg_s vss2 vss_l 0.5
lpkg_s vss_l 0 1n
vclean_d vddd_pin vddd1 0
vclean_s vss1 0 0
.endif
cpkg_d vddd_l 0 1p
cpkg_s vss_l 0 1p
cpad_d1 vddd1 0 1p
cpad_s1 vss1 0 1p
cpad_d2 vddd2 0 1p
cpad_s2 vss2 0 1p

* references through 100 Ohm, each copy its own
vref vref_src 0 0.55
vrc vrc_src 0 0.675
vpre vpre_src 0 1.05
rref1 vref_src vref1 100
rrc1 vrc_src vrc1 100
rpre1 vpre_src vpre1 100
rref2 vref_src vref2 100
rrc2 vrc_src vrc2 100
rpre2 vpre_src vpre2 100
ibias1 vdda ibias1 5u
ibias2 vdda ibias2 5u

* clock, reset and window
* The fast cycles take the logic through its reset and settle states, and the capture and
* handshake run on the real 20 MHz clock.
vclk_fast clk_src clk_mid pulse(0 {vddd} {t_clock} {t_edge} {t_edge} {t_fast / 2 - t_edge} {t_fast} {n_fast})
vclk clk_mid 0 pulse(0 {vddd} {t_slow} {t_edge} {t_edge} {25n - t_edge} 50n)
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst + t_edge} {vddd})
vint int_src 0 pwl(0 0 {t_integrate} 0 {t_integrate + t_edge} {vddd})

* clock, reset and window through 50 Ohm to each copy
rclk1 clk_src clk1 50
cpad_clk1 clk1 0 0.2p
rrst1 rst_src rst_n1 50
cpad_rst1 rst_n1 0 0.2p
rint1 int_src integrate1 50
cpad_int1 integrate1 0 0.2p
rclk2 clk_src clk2 50
cpad_clk2 clk2 0 0.2p
rrst2 rst_src rst_n2 50
cpad_rst2 rst_n2 0 0.2p
rint2 int_src integrate2 50
cpad_int2 integrate2 0 0.2p

* detectors: 2 pF, 1 nA leakage, and the same charge pulses into each copy
cdet1 in1 0 2p
ileak1 in1 0 1n
ifirst1 in1 0 pulse(0 {q_first / t_pulse} {t_fold} 0.2n 0.2n {t_pulse - 0.2n} 1)
ifold1 in1 0 pulse(0 {q_fold / t_pulse} {t_fold + t_fold_period} 0.2n 0.2n {t_pulse - 0.2n} {t_fold_period} {n_fold - 1})
cdet2 in2 0 2p
ileak2 in2 0 1n
ifirst2 in2 0 pulse(0 {q_first / t_pulse} {t_fold} 0.2n 0.2n {t_pulse - 0.2n} 1)
ifold2 in2 0 pulse(0 {q_fold / t_pulse} {t_fold + t_fold_period} 0.2n 0.2n {t_pulse - 0.2n} {t_fold_period} {n_fold - 1})

* ADC of each copy: acknowledges about 100 ns after a request
back_rc1 ack_rc1 0 v = {vddd} / (1 + exp(-(v(sample_req1) - {vddd/2}) * 40))
rack_rc1 ack_rc1 ack_slow1 100k
cack_rc1 ack_slow1 0 1p
back1 ack_src1 0 v = {vddd} / (1 + exp(-(v(ack_slow1) - {vddd/2}) * 40))
rack1 ack_src1 sample_ack1 1k
cpad_ack1 sample_ack1 0 0.2p
back_rc2 ack_rc2 0 v = {vddd} / (1 + exp(-(v(sample_req2) - {vddd/2}) * 40))
rack_rc2 ack_rc2 ack_slow2 100k
cack_rc2 ack_slow2 0 1p
back2 ack_src2 0 v = {vddd} / (1 + exp(-(v(ack_slow2) - {vddd/2}) * 40))
rack2 ack_src2 sample_ack2 1k
cpad_ack2 sample_ack2 0 0.2p

* connect each copy's ADC capacitor from SAMPLE_REQ to SAMPLE_ACK
* Both capacitors start from the same previous sample, so the two copies see the same step at the
* base capture.
.include adc.spice
vprevious previous_sample 0 0.9
xadc1 res1 sample_req1 sample_ack1 previous_sample adc_sampler vmid={vddd/2}
xadc2 res2 sample_req2 sample_ack2 previous_sample adc_sampler vmid={vddd/2}

* channels
xchan1 in1 vref1 vrc1 vpre1 ibias1 vdda vddd1 vss1 clk1 rst_n1 integrate1 sample_ack1
+ sample_req1 c0_1 c1_1 c2_1 c3_1 c4_1 c5_1 c6_1 c7_1 overflow1 overload1 data_valid1 res1 channel
xchan2 in2 vref2 vrc2 vpre2 ibias2 vdda vddd2 vss2 clk2 rst_n2 integrate2 sample_ack2
+ sample_req2 c0_2 c1_2 c2_2 c3_2 c4_2 c5_2 c6_2 c7_2 overflow2 overload2 data_valid2 res2 channel

* output loads
cout0_1 c0_1 0 10f
cout1_1 c1_1 0 10f
cout2_1 c2_1 0 10f
cout3_1 c3_1 0 10f
cout4_1 c4_1 0 10f
cout5_1 c5_1 0 10f
cout6_1 c6_1 0 10f
cout7_1 c7_1 0 10f
cout8_1 overflow1 0 10f
cout9_1 overload1 0 10f
cout10_1 data_valid1 0 10f
cout11_1 sample_req1 0 10f
cout0_2 c0_2 0 10f
cout1_2 c1_2 0 10f
cout2_2 c2_2 0 10f
cout3_2 c3_2 0 10f
cout4_2 c4_2 0 10f
cout5_2 c5_2 0 10f
cout6_2 c6_2 0 10f
cout7_2 c7_2 0 10f
cout8_2 overflow2 0 10f
cout9_2 overload2 0 10f
cout10_2 data_valid2 0 10f
cout11_2 sample_req2 0 10f

.include $STATE
.include $SAVE

* Run gear at reltol 1e-4, ten times tighter than the long runs: at 1e-3 the copies' difference
* after a fold scatters by 0.03 to 0.07 fC, the size of the Newton tolerance on the output.
.option method=gear
.tran 0.1n {t_stop} 0 {t_max}

.control
set num_threads=1
set filetype=binary
option reltol=$&reltol_run
echo "coupling: transient"
run
rusage everything
write $RAW
echo "coupling_written = 1"
.endc
.end
