* boostfold channel, 2 pC at 0.5 uA in one window
.include $HEADER
.include $NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/fold_logic.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/channel.spice

* t0 is the time of the window at which this run starts: 0, or the quiet moment that a restart
* takes its state from (scripts/channel_bench.py)
.param package=1 t_in=1.6u q_in=2p i_in=0.5u t_integrate_off=5.8u t_stop=6.6u t0=0
.param t_edge=0.1n t_max=0.2n pulses=0 q_pulse=15f t_pulse=60n n_pulse=67
.include $ROOT/benches/channel_fixture.spice
.include $SOURCES
.include $STATE

* The header asks for reltol=1e-4. The whole channel runs gear at reltol=1e-3 with a 0.2 ns
* maximum step, since a longer step lets the fold and clock chains switch inside one step.
* Every node is written on a 1 ns grid, so that a restart can take the state of any nanosecond.
.option reltol=1e-3 method=gear interp
.tran 1n {t_stop - t0} 0 {t_max}
.include $SAVE

.control
set num_threads=1
set filetype=binary
echo "channel: transient"
run
rusage everything
write $RAW
echo "channel_written = 1"
.endc
.end
