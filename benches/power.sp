* boostfold channel idle, static power
.include ../build/logic/fold_logic.spice
.include ../spice/core.spice
.include ../spice/channel.spice

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
.csparam vdd_analog={vdd}
.csparam vdd_logic={vddd}
vref vref_src 0 0.55
rref vref_src vref 100
vrc vrc_src 0 0.675
rrc vrc_src vrc 100
vpre vpre_src 0 1.05
rpre vpre_src vpre 100
ibias vdda ibias 5u

* detector, idle
cdet in 0 2p
ileak in 0 1n

* clock running, reset released, no window
vclk clk_src 0 pulse(0 {vddd} 20n 0.1n 0.1n 24.9n 50n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 100n 0 100.1n {vddd})
rrst rst_src rst_n 50
vint int_src 0 0
rint int_src integrate 50
vack ack_src 0 0
rack ack_src sample_ack 1k
cadc res 0 2p

xchan in vref vrc vpre ibias vdda vddd 0 clk rst_n integrate sample_ack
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

* Run the whole channel as the channel bench does
* Edges of 0.1 ns, gear at reltol=1e-3 and a 0.2 ns maximum step keep the standard cells' Newton
* iterates bounded.
.option reltol=1e-3 method=gear
.tran 1n 3u 0 0.2n
.save i(vdda) i(vddd)

.control
set num_threads=1
run
meas tran i_analog avg i(vdda) from=2u to=3u
meas tran i_logic avg i(vddd) from=2u to=3u
let static_uw = -(i_analog * vdd_analog + i_logic * vdd_logic) * 1e6
let analog_ua = -i_analog * 1e6
let logic_ua = -i_logic * 1e6
print static_uw analog_ua logic_ua
.endc
.end
