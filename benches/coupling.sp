* boostfold counter coupling, two channels on one time grid
.include $HEADER
.include $NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/fold_logic.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/channel.spice
.include $REFERENCE

* numerical variants and the active copy
.param active=1 t_max=0.2n reltol=1e-5 t_stop=2u
.param t_edge=0.1n

* bench clock: n_fast cycles of t_fast from t_clock for both copies, then 20 MHz for the active one
* The fast cycles take both copies through reset, settle and the base readout with its handshake.
* The reference copy's clock then stays low, so only the active copy's logic runs after it.
.param t_clock=20n t_fast=6n n_fast=45 t_rst=29.5n t_integrate=35.5n
.param t_slow={t_clock + (n_fast - 1) * t_fast + 50n}
.param t_integrate_off=1.9u

* supplies
* VDDA is ideal. Each copy takes VDDD and VSS through its own 0.5 Ohm and 1 nH with the same pad
* and package capacitance.
vdda vdda 0 {vdd}
.csparam logic_high={vddd}
.csparam reltol_run={reltol}
vddd vddd_pin 0 {vddd}
rpkg_d1 vddd_pin vddd_l1 0.5
lpkg_d1 vddd_l1 vddd1 1n
rpkg_s1 vss1 vss_l1 0.5
lpkg_s1 vss_l1 0 1n
rpkg_d2 vddd_pin vddd_l2 0.5
lpkg_d2 vddd_l2 vddd2 1n
rpkg_s2 vss2 vss_l2 0.5
lpkg_s2 vss_l2 0 1n
cpkg_d1 vddd_l1 0 1p
cpkg_s1 vss_l1 0 1p
cpkg_d2 vddd_l2 0 1p
cpkg_s2 vss_l2 0 1p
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

* clocks, reset and window
* The active copy's INTEGRATE falls at t_integrate_off for its end request; the reference copy's
* stays high.
vclk_fast clk_src clk_mid pulse(0 {vddd} {t_clock} {t_edge} {t_edge} {t_fast / 2 - t_edge} {t_fast} {n_fast})
vclk clk_mid 0 pulse(0 {vddd} {t_slow} {t_edge} {t_edge} {25n - t_edge} 50n)
vclk_ref clk_ref_src 0 pulse(0 {vddd} {t_clock} {t_edge} {t_edge} {t_fast / 2 - t_edge} {t_fast} {n_fast})
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst + t_edge} {vddd})
vint int_src 0 pwl(0 0 {t_integrate} 0 {t_integrate + t_edge} {vddd} {t_integrate_off} {vddd}
+ {t_integrate_off + t_edge} 0)
vint_ref int_ref_src 0 pwl(0 0 {t_integrate} 0 {t_integrate + t_edge} {vddd})

* route the active clock and window to copy 1 or copy 2
.if (active == 1)
rclk1 clk_src clk1 50
rclk2 clk_ref_src clk2 50
rint1 int_src integrate1 50
rint2 int_ref_src integrate2 50
.else
rclk1 clk_ref_src clk1 50
rclk2 clk_src clk2 50
rint1 int_ref_src integrate1 50
rint2 int_src integrate2 50
.endif
cpad_clk1 clk1 0 0.2p
cpad_int1 integrate1 0 0.2p
cpad_clk2 clk2 0 0.2p
cpad_int2 integrate2 0 0.2p
rrst1 rst_src rst_n1 50
cpad_rst1 rst_n1 0 0.2p
rrst2 rst_src rst_n2 50
cpad_rst2 rst_n2 0 0.2p

* detectors: 2 pF, 1 nA leakage, and the same charge pulses into each copy
cdet1 in1 0 2p
ileak1 in1 0 1n
cdet2 in2 0 2p
ileak2 in2 0 1n
.include $PULSES

* ADC of each copy: acknowledges as a 20 ns RC reaches half the logic supply, 20 ns x ln 2 = 14 ns
* after a request, within the fast clock cycles
back_rc1 ack_rc1 0 v = {vddd} / (1 + exp(-(v(sample_req1) - {vddd/2}) * 40))
rack_rc1 ack_rc1 ack_slow1 20k
cack_rc1 ack_slow1 0 1p
back1 ack_src1 0 v = {vddd} / (1 + exp(-(v(ack_slow1) - {vddd/2}) * 40))
rack1 ack_src1 sample_ack1 1k
cpad_ack1 sample_ack1 0 0.2p
back_rc2 ack_rc2 0 v = {vddd} / (1 + exp(-(v(sample_req2) - {vddd/2}) * 40))
rack_rc2 ack_rc2 ack_slow2 20k
cack_rc2 ack_slow2 0 1p
back2 ack_src2 0 v = {vddd} / (1 + exp(-(v(ack_slow2) - {vddd/2}) * 40))
rack2 ack_src2 sample_ack2 1k
cpad_ack2 sample_ack2 0 0.2p

* connect each copy's ADC capacitor from SAMPLE_REQ to SAMPLE_ACK
.include adc.spice
vprevious previous_sample 0 0.9
xadc1 res1 sample_req1 sample_ack1 previous_sample adc_sampler vmid={vddd/2}
xadc2 res2 sample_req2 sample_ack2 previous_sample adc_sampler vmid={vddd/2}

* channels: the active copy, and the reference with its counter's fold pin idle
.if (active == 1)
xchan1 in1 vref1 vrc1 vpre1 ibias1 vdda vddd1 vss1 clk1 rst_n1 integrate1 sample_ack1
+ sample_req1 c0_1 c1_1 c2_1 c3_1 c4_1 c5_1 c6_1 c7_1 overflow1 overload1 data_valid1 res1 channel
xchan2 in2 vref2 vrc2 vpre2 ibias2 vdda vddd2 vss2 clk2 rst_n2 integrate2 sample_ack2
+ sample_req2 c0_2 c1_2 c2_2 c3_2 c4_2 c5_2 c6_2 c7_2 overflow2 overload2 data_valid2 res2 channel_reference
.else
xchan1 in1 vref1 vrc1 vpre1 ibias1 vdda vddd1 vss1 clk1 rst_n1 integrate1 sample_ack1
+ sample_req1 c0_1 c1_1 c2_1 c3_1 c4_1 c5_1 c6_1 c7_1 overflow1 overload1 data_valid1 res1 channel_reference
xchan2 in2 vref2 vrc2 vpre2 ibias2 vdda vddd2 vss2 clk2 rst_n2 integrate2 sample_ack2
+ sample_req2 c0_2 c1_2 c2_2 c3_2 c4_2 c5_2 c6_2 c7_2 overflow2 overload2 data_valid2 res2 channel
.endif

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

* Run gear at reltol 1e-5, a hundred times tighter than the long runs: at 1e-4 the copies'
* difference after a fold scatters by about 0.002 fC, which over 80 folds is the size of the limit.
* Go to source stepping without gmin stepping, which fails on two whole channels at ss_cold.
.option method=gear gminsteps=0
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
