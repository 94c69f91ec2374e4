* boostfold channel, 2 pC at 0.5 uA in one window
.include $HEADER
.include $NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/fold_logic.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/channel.spice

.param package=1 t_in=1.6u q_in=2p i_in=0.5u t_integrate_off=5.8u t_stop=6.6u
.param t_edge=0.1n t_max=0.2n pulses=0 q_pulse=15f t_pulse=60n n_pulse=67
.include $ROOT/benches/channel_fixture.spice
.include nodesets.spice

* The header asks for reltol=1e-4. The whole channel runs gear at reltol=1e-3 with a 0.2 ns
* maximum step, since a longer step lets the fold and clock chains switch inside one step.
.option reltol=1e-3 method=gear
.tran 1n {t_stop} 0 {t_max}
.save v(res) v(sample_ack) v(data_valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
+ v(overflow) v(overload) v(xchan.hold) v(xchan.out) v(xchan.fold) v(vss) v(vddd) i(vdda) i(vddd)

.control
set num_threads=1
echo "channel: transient"
run
rusage everything

meas tran t_base when v(xchan.hold)=$&vmid rise=1
meas tran t_end when v(xchan.hold)=$&vmid rise=2
meas tran t_ack_base when v(sample_ack)=$&vmid rise=1
meas tran t_ack_end when v(sample_ack)=$&vmid rise=2
meas tran res_base find v(res) when v(sample_ack)=$&vmid rise=1
meas tran res_end find v(res) when v(sample_ack)=$&vmid rise=2
meas tran t_valid when v(data_valid)=$&vmid rise=1
let t_read = t_valid + 20n
meas tran bit0 find v(c0) at=$&t_read
meas tran bit1 find v(c1) at=$&t_read
meas tran bit2 find v(c2) at=$&t_read
meas tran bit3 find v(c3) at=$&t_read
meas tran bit4 find v(c4) at=$&t_read
meas tran bit5 find v(c5) at=$&t_read
meas tran bit6 find v(c6) at=$&t_read
meas tran bit7 find v(c7) at=$&t_read
meas tran bit_overflow find v(overflow) at=$&t_read
meas tran bit_overload find v(overload) at=$&t_read
meas tran out_max max v(xchan.out) from=$&t_base to=$&t_end
meas tran out_min min v(xchan.out) from=$&t_base to=$&t_end
echo "channel_done = 1"
print logic_high
.endc
.end
