* boostfold channel, state before the clock starts
.include $HEADER
.include $NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/fold_logic.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/channel.spice

.param package=1 t_in=1.6u q_in=2p i_in=0.5u t_integrate_off=5.8u
.param t_edge=0.1n pulses=0 q_pulse=15f t_pulse=60n n_pulse=67
.include $ROOT/benches/channel_fixture.spice
.include $SOURCES

* RST_N is low and CLK has not started by 15 ns, so the state is the reset state
* Go to source stepping without gmin stepping. Gmin stepping failed at three corners and ran for
* over half an hour at ss_hot, where source stepping solves in a few minutes at all four.
.option reltol=1e-3 method=gear gminsteps=0
.tran 0.1n 15n 0 0.2n

.control
set num_threads=1
set filetype=ascii
echo "channel: state before the clock"
run
rusage everything
write channel_state.raw
echo "channel_start_done = 1"
.endc
.end
