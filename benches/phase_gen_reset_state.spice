* phase_gen state at the operating point

* Logic levels while rst is high and no capture is requested, as starting guesses. Without
* them every stepping method of the operating point failed at ss_cold.
.nodeset v(bypass)=0
.nodeset v(capture)=0
.nodeset v(fold)=0
.nodeset v(hold)=0
.nodeset v(phi1)={vdd}
.nodeset v(phi2)=0
.nodeset v(xphase.accept)=0
.nodeset v(xphase.accept_stack1)=0
.nodeset v(xphase.accept_stack2)=0
.nodeset v(xphase.bypass_stack1)=0
.nodeset v(xphase.bypass_stack2)=0
.nodeset v(xphase.capture_b)={vdd}
.nodeset v(xphase.capture_b_stack1)=0
.nodeset v(xphase.capture_ramp)={vdd}
.nodeset v(xphase.capture_ready)=0
.nodeset v(xphase.capture_sink)=0
.nodeset v(xphase.fold_end)=0
.nodeset v(xphase.fold_on)=0
.nodeset v(xphase.fold_on_b)={vdd}
.nodeset v(xphase.fold_on_b_stack1)=0
.nodeset v(xphase.fold_on_stack1)=0
.nodeset v(xphase.fold_ramp)={vdd}
.nodeset v(xphase.fold_sink)=0
.nodeset v(xphase.hold_b)={vdd}
.nodeset v(xphase.hold_b_stack_n)={vdd}
.nodeset v(xphase.hold_b_stack_p)={vdd}
.nodeset v(xphase.hold_late_b)={vdd}
.nodeset v(xphase.phi1_b)=0
.nodeset v(xphase.phi1_late)={vdd}
.nodeset v(xphase.phi1_late_b)=0
.nodeset v(xphase.phi1_pre)={vdd}
.nodeset v(xphase.phi1_pre_stack1)={vdd}
.nodeset v(xphase.phi2_b)={vdd}
.nodeset v(xphase.phi2_late)=0
.nodeset v(xphase.phi2_late_b)={vdd}
.nodeset v(xphase.phi2_pre)=0
.nodeset v(xphase.phi2_pre_stack1)={vdd}
.nodeset v(xphase.reset_b)=0
.nodeset v(xphase.reset_b_stack_n)=0
.nodeset v(xphase.reset_b_stack_p)={vdd}
.nodeset v(xphase.rst_b)=0
.nodeset v(xphase.rst_slow)={vdd}
.nodeset v(xphase.set_b)={vdd}
.nodeset v(xphase.set_b_stack1)=0
.nodeset v(xphase.set_b_stack2)=0
.nodeset v(xphase.settle_end)={vdd}
.nodeset v(xphase.settle_end_b)=0
.nodeset v(xphase.settle_ramp)=0
.nodeset v(xphase.settle_sink)=0
.nodeset v(xphase.settled)={vdd}
.nodeset v(xphase.settling)={vdd}
.nodeset v(xphase.settling_stack1)={vdd}
.nodeset v(xphase.settling_stack2)={vdd}
.nodeset v(xphase.tail_end)={vdd}
.nodeset v(xphase.tail_ramp)=0
.nodeset v(xphase.tail_stack1)=0
.nodeset v(xphase.xc1.1)={vdd}
.nodeset v(xphase.xc2.1)=0
.nodeset v(xphase.xc3.1)={vdd}
.nodeset v(xphase.xc4.1)=0
.nodeset v(xphase.xc5.1)={vdd}
