Design failures
===============

Each entry gives what failed, its cause and its fix, block by block.

bias
----

Cascode gate followed the supply
   The cascode gate was first set by a PMOS source feeding a 360 kOhm rppd and tracked VDDA
   within 1 dB. The source ran out of headroom and the node impedance was high. The gate now
   comes from a VSS-referred diode stack (MR, MQ) with 600 fF of decoupling.

Lower bias resistor lowered the output resistance
   Cutting R2 to 24 kOhm to share the headroom evenly moved MP0 to its knee and lowered the
   output resistance. R2 stays at 30 kOhm.

residue_buffer
--------------

Mirror ratio off by 42 %
   The NMOS feeding the PMOS reference sat at 0.78 V drain against 0.26 V on its diode, and
   these devices have a very low output resistance (5.0 to 5.9 uA for Vds from 0.25 to 0.5 V at
   L = 4 um). That NMOS is now cascoded, with the ib pin as the cascode gate through RB.

Held residue lagged a fold step
   The 45 ns filter between the follower and the hold switch still carried part of the 0.25 V
   fold step when a capture came soon after a fold (up to half a packet). MBP now shorts the
   filter resistor while bypass is high, with a half-size dummy MBD, and MS and MD are wider so
   the bypassed filter settles in a few ns. A capture 30 ns after bypass falls is within
   0.063 fC of one after a long wait (residue bench, tt, design run of 2026-12-22).

Capture near a fold still reads the ramp lag differently (open)
   With current flowing, the held residue lags the output by the current times the filter's
   time constant. The bypass resets that lag at every fold, and it builds up again only over
   about 50 ns, so at 50 nA a capture 44 ns after a fold differed from one far from any fold by
   1.43 fC at tt and 1.89 fC at ss_hot (capture_fold bench, design runs of 2026-12-22). Since the
   hold now comes about 18 ns after a fold, the difference grew to 1.86 to 3.22 fC (design runs
   of 2026-12-23). With the input quiet at both captures, as in the 2 pC window, the lag is
   below 0.01 fC.

RES supply rejection of only -25 dB
   The plain PMOS source of the output follower had too little output resistance, so it is
   cascoded (MPSC). Stray capacitance on the PMOS gate lines then injected ripple into the
   reference diode and the 1:6 mirror multiplied it, so the cascode bias has a branch of its own
   (MPB, RQ, MNQ). That branch's sink let the cascode gate follow VDDA by 88 %, so the sink is
   cascoded too (MNQC).

First follower in triode at ff_cold
   The cascode gate was too low at the fast corner and the nonlinearity reached 1.3 mV. The
   cascode (MC, 120 um) is wider and the replica (MR) denser.

Droop of 205 uV/us at ff_cold
   The dummy switch, on at about 1 V gate-source, leaked about 170 pA of gate tunnelling current
   into the hold node. The switch is 0.5 um wide and the dummy 0.25 um, and RF went from 45 to
   38 kOhm to keep the settling time. A full-size dummy over-cancelled the pedestal (+0.77 mV).

Wide PMOS fingers
   The model gives a higher \|Vgs\| for fingers wider than about 10 um (0.58 V against 0.46 V at
   ss_cold), so every PMOS finger is 10 um or less.

Runaway operating point
   A plain operating point at in = 0.72 V, ss_cold, sent the bench-fed ib node to -8.6e14 V.
   The residue bench gives ib a nodeset of 0.5 V.

Bias ripple moved every current of the residue path
   Ripple on ib_res moved RES by 0.02 fC referred to the input. The mirrors of the PMOS
   follower's branch (MNP, MNQ) take an RC-filtered gate. Filtering the sink MSK as well made the
   held RES drift by 0.5 mV/us, because its drain follows the input, and a filter of its own gave
   a slow tail, so MSK stays on the unfiltered gate.

Hold-switch dummy coupled VDDA into the hold node
   The dummy is on while holding, with its gate at VDDA (16 uV for 10 mV of ripple). The hold
   drivers run from a filtered rail (vinv).

Slow bias after power-up
   The mirror gate sits behind about 0.9 MOhm of rhigh and 2 pF, so after a 1 us supply ramp
   the buffer's supply current needs 20.8 us to come within 1 % at ss_cold (start-up bench,
   commit 76862d4). The start-up bench reads 40 us after the ramp, and a first window must start
   about 25 us after the supply is up.

ota
---

First A0 of 48 dB
   The wide-swing NMOS mirror was in triode, with no working window between its bias levels,
   and the output resistance of lv NMOS devices is poor. The output takes boosted NMOS
   cascodes, the input pair an NMOS cascode, and the bias devices are longer.

Reset-mode phase margin of 43 degrees at tt
   About 400 fF on the folding node from very wide PMOS devices put a pole near 120 MHz, while
   the reset loop crosses over at 60 to 75 MHz. Bleed sources keep the folding PMOS small, the
   cascodes and mirror are smaller, and the reset switch is about 0.85 kOhm instead of 2 kOhm
   (about 3.5 degrees).

Output-shorted transconductance only 80 % of the pair's
   The input pair's own output conductance (about 60 uS at L = 0.5 to 0.6 um) steals signal
   current at the cascode source. A wider input cascode and a 100 uA tail bring it to 0.94 mS at
   ss_hot, still short of 1.0 mS.

A0 of 54 dB at 0.74 V, ss_hot
   The PMOS cascode sat at its saturation edge. It is 40 um wide with its bias diode shifted,
   which gives 60.7 dB.

Gain under its budget at every corner (open)
   The ota bench reads 71.2 dB at tt, 60.7 dB at ss_hot, 66.7 dB at ss_cold and 73.8 dB at
   ff_cold against 78 dB, smallest at an end of the 0.40 to 0.74 V span (runs of commit e7f3db4).
   The open item had named ss_hot alone. Not fixed yet.

Transconductance under its budget fast and hot at the low supply (open)
   At ff, 1.08 V, 70 C the ota bench reads 0.981 mS against 1.0 mS (crossing run of commit
   e7f3db4). The tail current is set by IBIAS, and heat lowers the gm it gives, as at ss_hot
   (0.941 mS). Not fixed yet.

Supply ripple through the input pair's drains (open)
   The ripple bench gives each path a clean supply in turn. The OTA carries 0.15 to 0.41 fC of
   the 0.16 to 0.42 fC figure, and the quiet rail of the summing-node switches only 0.004 to
   0.008 fC, the bias 0.009 to 0.013 fC and the residue path 0.010 to 0.013 fC (design runs of
   2026-12-24 on commit d1e3e88, all four corners). The folding nodes follow VDDA, and through
   the input cascode's low gm ro, the bleed sources' bias and the shared cascode bias the input
   pair's drains move by 0.18 V/V (tt) to 0.42 V/V (ss_hot), which the gate-drain overlap of the
   input pair (about 55 fF) puts on the summing node. A booster on each input cascode (an NMOS
   of 8u/0.5u with a PMOS load, the two outputs tied by 0.5 pF of cap_cmim) brought the figure
   to 0.017 to 0.021 fC at every corner and the gm at ss_hot to 1.025 mS. Without the 0.5 pF the
   reset-mode phase margin fell to 60.0 degrees at tt. With it the boosters' differential mode
   settles with a time constant of about 45 ns, so the core bench's fold steps settle over several
   periods (step spread 0.216 mV against 0.020 mV, step 0.2528 V against 0.2491 V, tt), and with
   0.13 pF the tail stays inside each period (step 0.2563 V). The circuit keeps its unboosted
   cascodes, because the tail would move the packet with the fold rate and was not run through
   the capture and channel benches (design runs of 2026-12-24 on commit bd0c634 of the work that
   tried it). A booster fast enough needs about three times its current, about 4 uA, against
   3.56 uW of power margin.

core
----

Quiet rail sagged about 140 mV while folding
   The first filter (160 kOhm, 10 pF) fed switch inverters that draw about 0.9 uA, and at
   0.94 V on vnw the switch resistance rose from 13 to 55 kOhm. The tgate PMOS is smaller and
   the filter is 100 kOhm with 20 pF, which leaves about 50 mV.

Packet 1.7 to 4 % too large
   The dummies of the top-plate-to-summing-node switch sat on the summing-node side, where their
   charge nets to zero over a fold, while the charge the switch leaves on the top plate when it
   opens had been drawn from the summing node when it closed. The dummies moved to the top-plate
   side (-0.5 % at tt), and the bottom-plate switches now open after the top-plate ones.

Core bench read a step of 0.2457 V instead of 0.2504 V
   The bench measured the ramp inside the settling tail after each fold. It measures the ramp
   late in each 50 ns period.

Loop bench stopped with an error
   A .save list set before the operating point dropped a vector the bench needs. It is in the
   save list.

comparator
----------

Delay of 7.6 ns with a cross-coupled PMOS load
   The latched first stage swung to the rail and regenerated slowly through nodes of about
   17 fF. Small diode loads, a push-pull second stage, and hysteresis from a switched share of
   one load replaced it.

Upper threshold 13 to 18 mV above VRC
   The mirror's offset plus half of a symmetric hysteresis sat above VRC, and 1.5 um loads put
   the first-stage pole near 90 MHz, with 6 to 7 ns of delay. The hysteresis is one-sided (high
   state only) and the loads are 0.5/0.5 um.

phase_gen
---------

phi2 of 14.6 ns and non-overlap of 3.7 ns at tt
   The L = 2 um gap inverters took time from the fold timer. They are L = 1 um and the timing
   capacitor is 11 x 11 um.

Operating point of the bench failed at tt and ss_hot
   A bench capacitor that holds the comparator state had no DC path (singular matrix). It has
   1 GOhm to ground.

Race cases of the bench had the wrong sign
   The trigger-first cases were really hold-first, which a negative aperture showed. The
   offsets are fixed.

No operating point with the comparator high
   The monostable fired again and again while trig was high and nothing blocked it, so an
   operating point that found the comparator high failed with every node NaN, as in some
   packet mismatch samples. The integrator reset now blocks the trigger, and a slow copy of it
   (rst_slow, about 67 ns) keeps the monostable idle while the integrator leaves reset. The
   bench solves the operating point with trig and rst both high.

Operating point failed at ss_cold after the capture rework
   With the reset input, capture edge and bypass added, the packet and capture_windows benches
   at ss_cold failed every stepping method of the operating point with every node NaN, though
   an 'op' of the same deck went through. The benches that instantiate phase_gen now include
   its logic levels with rst high and no request as nodesets (benches/phase_gen_reset_state.spice),
   and both benches then solve by dynamic gmin stepping.

Output reaches the rail during a capture at 0.5 uA
   Triggers stayed blocked from the request until hold fell (about 200 ns with the ADC
   handshake), so at 0.5 uA the integrator output climbed to 1.07 to 1.29 V and the comparator
   was still high after the served fold and the next one, which set OVERLOAD (capture_flowing
   bench, every corner). Releasing the triggers at the capture edge would still have left them
   waiting 17 to 37 ns after a fold. phase_gen now holds a trigger back only from the request
   until about 1 ns after the hold edge (a long-L inverter from hold into the accept gate). The
   bypass tail was cut from 19 to about 15 ns and the wait from the bypass to hold from 24 ns to
   about 3 ns, so hold comes about 18 ns after phi2 falls, before the next trigger. The output
   now peaks at 0.714 to 0.725 V with a request 1.5 ns before a trigger, and no fold after a
   capture ends with the comparator high (capture_flowing bench, design runs of 2026-12-23).

Bypass tail of 5 ns left 0.1 fC in the held residue
   With a 5 ns bypass tail and the hold 2 ns after it, a fold step held 0.106 fC away from the
   same step after a long wait (residue bench, tt). The bypassed filter settles with about
   9 ns, not the few ns expected, so the tail is now about 15 ns and the residue bench bypasses
   for 35.5 ns (phi2 plus the tail) and holds 2 ns after it, which reads 0.079 fC at tt.

noise and ripple benches
------------------------

First ripple run read low
   The ripple started abruptly at zero time, so the 2 us filter of the quiet rail was still
   settling at the base capture. The amplitude ramps up over the first period and the base
   capture is at 3 us.

Ripple run took 4.8 minutes
   A transient step argument of 0.5 ns caps ngspice's largest step at 0.5 ns. The deck asks for
   2 ns, which takes about 80 s and agrees within 0.1 %.

Charge gain from the window charge was 143 fF at ff_cold
   The core loses 0.37 nA of the 1 nA detector current to gate leakage at that corner. The
   charge gain comes from a separate 5 fC test step (90.5 fF).

capture benches
---------------

Flowing-current bench gave no value at ss_hot and ss_cold
   At 0.5 uA the output ran to the rail, so the held residue of the end capture lay above the
   swept residue curve, the measure that inverts it failed, and the run was void. The bench
   now prints the residue error of a capture only where its residue lies on the curve.

ADC model pulled RES towards the previous sample
   The first sampler model turned its preset switch off as its sampling switch turned on, and
   the reverse at the acknowledge, so for a fraction of a nanosecond RES saw the previous sample
   through both. RES at the acknowledge then read 0.5 to 0.6 mV away from the case with the
   capacitor preset to the held voltage at tt, though RES had settled within 10 uV before the
   acknowledge. The sampler now breaks before it makes (its preset switch opens below a quarter
   of the supply on the request and closes above three quarters on the acknowledge), which reads
   0.014 mV.

Operating point lost at ff_cold with the ADC model
   The channel's 15 ns start run at ff_cold spent over 25 minutes in gmin stepping, and
   capture_flowing with two more residue buffers failed its operating point there, both with
   'singular matrix' at the sampler's capacitor node. The switch functions sat on nodes of
   their own, which start at zero, and in the gap of the break-before-make both switches are
   off, so the capacitor had no DC path. The functions are now inside the switch sources and a
   1 GOhm resistor ties the capacitor to its preset, and the start run at ff_cold solves in
   about 4 minutes by source stepping.

Start run of the channel spent half an hour in gmin stepping
   In the fresh-clone CI run of commit c5bde86 the 15 ns start run that solves the reset state
   ran gmin stepping for over half an hour at ss_hot, with up to sixteen runs sharing the
   machine, while the other three corners gave up on gmin stepping and solved by source
   stepping in a few minutes. The start run now skips gmin stepping (gminsteps=0). Source
   stepping then solves at all four corners in about four minutes, and at tt the nodesets it
   writes match those of the earlier solution within 1 nV.

Kickback figure drifted with the copies' bias
   The two extra residue buffers of capture_flowing first took 5 uA from ideal bench sources
   while the reference buffer took its bias from the bias block. Their offset against the
   reference then drifted by about 0.03 mV in 100 ns at ss_hot, and the kickback read 0.11 mV.
   Each copy now has a bias block of its own, and the kickback reads 0.036 mV there.

phase_gen bench lost its bypass-tail measure
   With the shorter bypass tail, the bench's loop over the folds asked for the 27th rise of
   phi2 out of 26, and the run gave no value. The loop's bound is a mean times a length, which
   need not be a whole number, so the edge counts are now rounded, and the measure runs at
   every corner.

End request of the flowing bench came far from any trigger
   The end capture was requested at a fixed time that landed 24 ns before the next trigger at
   tt, so it never made a trigger wait. The bench now times that request from the output
   crossing VRC + 6 mV, about 1.5 ns before the trigger, where the wait is about 3 ns.

Whole-channel bench could not find an included file
   The spare packet run failed because the packet deck's include of phase_gen's reset levels
   was relative to the deck. Resolving every relative include against the deck's folder then
   broke the long runs, whose nodeset file is written in the run folder. The bench now
   resolves an include beside the deck where that file exists and leaves the others to the run
   folder.

whole channel
-------------

Whole-channel transient stops with 'timestep too small' (partly open)
   The kit's PSP103 has no voltage limiting in ngspice. When a chain of CMOS stages switches
   inside one time step (the flops' clock inverters at a CLK edge, or at a fold the comparator,
   the phase_gen latch, the phase chains, the phase drivers and the counter), Newton's first
   iterate overshoots a rail by volts, each stage amplifies it, and within the iteration limit
   a junction current becomes NaN. ngspice then retries every smaller step from that iterate, so
   the step falls to 1e-21 s and the log names whichever node shows the NaN first (vddd_l,
   vrc). Slow (1 ns) bench edges into the standard cells make it worse. The channel and power
   benches now drive CLK, RST_N and INTEGRATE with 0.1 ns edges through their 50 Ohm, run gear
   at reltol 1e-3 with a 0.2 ns maximum step, and start the operating point from nodesets that
   scripts/nodesets.py writes from a 15 ns run of the same corner (23 Newton iterations instead
   of about 3,200 at tt). With that recipe the package path ran through at ss_hot (COUNT 73,
   the ideal count at the wcs packet) but stopped at 1.99 us at ff_cold and at 2.85 us at
   ss_cold, and the clean case at half the maximum step stopped at 4.44 us (design runs of
   2026-12-22, before the fold logic's capture input). The kit's PSP103 built with a report of
   every evaluation off the rails (``make psp-diagnostic``) named the chain in an ff_cold run
   that stopped at 1.674 us: iterates of 3 to 7 V at about 1.07 to 1.27 us in the flops of the
   gated clock (state register, SAMPLE_REQ) and the gates of their next state (a mux2, an
   a21o, an o21ai), all at clock or fold edges, and at the stop the PMOS of the SAMPLE_ACK
   synchroniser's first flop at 1e103 V. The gated clock came from one sg13g2_lgcp_1 straight
   into 17 flops, and fold and capture from weak phase_gen inverters into about a dozen flops
   each, so buffering all three (buf_4, buf_2, buf_2) was tried with the reworked capture
   path. It did not help: the ff_cold package path stopped at 1.002 us, and at tt the package
   and clean runs stopped at 2.656 us (vddd_l) and 2.306 us (clk). The buffers were taken out
   again. Without them the tt package path still stopped at 2.790 us (vddd_l), also at about
   6.7 Newton iterations a timepoint against 3.4 on the package path before the capture
   rework, while the clean case ran through at 3.7 (design runs of 2026-12-22). So the
   reworked capture path (reset input, bypass and capture timers of phase_gen, and the
   residue buffer's bypass) doubled the iterations on the package path, and which of its
   edges does that is not found yet. So the stops stay in ``signoff/pending`` with a 'tool:'
   reason, and the channel bench now takes a stopped run up again from a saved state: every
   long run writes every circuit node on a 1 ns grid, and after a stop the bench picks the
   latest nanosecond at least 20 ns before it with the clock low, no source edge within 3 ns,
   and fold, hold, SAMPLE_ACK and DATA_VALID still for 5 ns either side. The next run starts
   there with every node as ``.ic`` (no uic) and the sources shifted in time; the two nodes
   between a package resistor and its inductor stay free, so the operating point shorts the
   inductor and its current is the one that the resistor's drop sets. A run that stops where
   the one before it stopped runs again from the same state at half the maximum step until
   200 ns past the stop. The bench measures the stitched waveforms and prints each run's
   restarts and stop times. A check run to 700 ns at tt with a restart at 367 ns read the
   integrator output, RES and the clock at 380 to 699 ns the same to six digits as the run
   without one (design run of 2026-12-22, with KLU).
   With the restart the channel ran to its end capture at all four corners on the package path
   and on the clean supply (design runs of 2026-12-22 to 23, commit 962d2c5): the tt package
   path stopped four times (2.590, 3.305, 3.305 and 5.408 us; the repeated stop went through at
   half the maximum step), ff_cold five times, ss_cold twice and its clean case once, ss_hot
   and the other clean cases not at all. A planned restart at 3.267 us moved the clean case's
   reconstructed charge at tt by 0.015 fC, more than the 0.01 fC asked for; its cause is not
   pinned down, and two runs of the same circuit without a restart already differ by 0.22 fC
   (below), so the restart stays listed with a 'tool:' reason.

Restart found no quiet moment
   The first restart asked for the clock low, no fold and no hold or handshake edge within
   5 ns. At 0.5 uA a fold comes every 50.09 ns against the 50 ns clock, so the fold's phase
   slips only 0.09 ns a clock period and can stay across the clock's low half for
   microseconds: a 6.5 pC run at tt stopped at 9.91 us with no such moment in the 2.95 us
   before it, and at 1.2 uA the folds run back to back. The clock's level matters only at its
   edges, and a restart restores every node, so the bench now takes any nanosecond with no
   edge of the clock, a source, fold, phi1, phi2, the comparator, hold, capture, bypass, the
   integrator reset or the handshake within 2 ns, with the clock and fold high or low. A run
   that starts with the clock high gets an inverted pulse source. The 6.5 pC run at tt then
   needed 12 restarts, the whole of the fixed limit of 12, so the limit now scales with the
   run's length (4 a microsecond).

KLU lost the operating point at ss_hot
   KLU factors the channel's matrix in a third of the time of Sparse 1.3, which saves about
   17 % of a run at tt, since the devices' evaluation takes 83 % of it. With KLU the 15 ns run
   that writes the nodesets found no operating point at ss_hot (gmin and source stepping
   failed, every node NaN), where Sparse 1.3 finds one, and KLU cannot add a matrix element for
   an ``.ic`` on a node that only voltage sources reach (the clean case's VDDD pin), so a
   restart ended with 'out of memory'. The benches keep Sparse 1.3 (design runs of
   2026-12-22; the 17 % from a 300 ns run at tt, 74 against 89 CPU-s).

OVERLOAD after six folds on the clean supply (not reproduced)
   An earlier clean-supply run with 1 ns edges, taken to its end through restarts from saved
   state, went into OVERLOAD after six folds with the output at the rail. With the recipe the
   clean case at tt ran to its end capture without a restart, COUNT 80 against an ideal 80,
   OVERLOAD low and the output between 0.516 and 0.707 V (design run of 2026-12-22, commit
   20837f1). The channel did its job there, so the earlier OVERLOAD came from that run's 1 ns
   edges or its restarts. Which of the two was not pinned down, and the other corners are not
   run.

Cost of a whole-channel run
   A Newton iteration costs 13 to 25 ms with about 2,000 standard-cell transistors and 250
   analog ones. With the 0.2 ns maximum step a 6.6 us run needs about 60,000 timepoints at 3.4
   iterations each, about an hour of CPU at tt on an idle machine, and the ss_hot run took
   6,874 CPU-seconds with eight runs sharing the machine. Eight such runs do not fit CI's time,
   so the channel bench is cut at 55 minutes in CI and its rows stay listed. With restarts the
   package paths took 4,318 to 4,988 CPU-s and the clean runs 3,328 to 3,978 CPU-s, and a
   corner's bench 4,347 to 5,137 s of wall time with nine to thirteen runs sharing eight cores
   (design runs of 2026-12-22 to 23). Larger maximum steps do not pay: before the window, with
   the readout clocking, a 1 ns maximum step took 24 Newton iterations a nanosecond and no
   limit 18 to 25, against 18 with 0.2 ns, and the 1 ns run stopped at 0.52 us, the unlimited
   one at 0.27, 0.52 and twice at 1.003 us (tt package path, design runs with KLU, commit
   8a402e0). The package path's extra timepoints come from VSS ringing by 1.5 to 3.5 mV for
   about 2 ns after every fold and clock edge, which holds the step at 10 to 60 ps (5,594
   timepoints against 3,623 on the clean supply from 1.6 to 2.1 us at tt, design runs of
   2026-12-23). Its iterations a timepoint are no higher than the clean supply's, so its extra
   iterations come from the stops and reruns. A damped decoupling four times larger cut that
   piece's timepoints by 13 % and is not in the circuit yet (its area and its effect on the
   stops are open).

Coupling figure near the numerical spread (open)
   The package and clean runs differ by 0.27 to 1.23 fC in reconstructed charge (design runs
   of 2026-12-22 to 23) against the specification's 0.05 fC. Two clean runs of the same
   circuit at tt without a restart read 2004.94 fC (commit 20837f1, measured by ngspice at its
   timepoints) and 2005.16 fC (commit 962d2c5, measured on the 1 ns grid); their residues at
   the base capture agree to the microvolt and at the end capture differ by 1.8 mV, so the
   spread lies in the long run itself rather than in the measurement. The clean case at tt at
   half the maximum step read 2005.89 fC, a floor of 0.732 fC (the bench's floor case, design
   run of 2026-12-23, commit 7cd0afc). The coupling figures are of the same size, so none is a
   measurement yet. A floor under 0.01 fC needs tighter tolerances than any run here could
   afford: half the step already cost 5,277 CPU-s and moved the charge by 0.73 fC.
   The two-copy deck then showed the cause: at reltol 1e-3 the copies' difference after a fold
   scatters by 0.03 to 0.07 fC between folds that toggle the same bits, the Newton tolerance on
   the 0.5 V output, and at 1e-4 it falls about twentyfold. The deck now runs at 1e-4 (0.028 fC
   at tt, design run of 2026-12-23), and the long runs no longer give a coupling figure.

Larger logic decoupling moved the coupling both ways
   With 20 pF and 10 Ohm between VDDD and VSS the two-copy deck read over 0.05 fC at ss_hot and
   ff_cold. Five 20 pF branches (one through 11 Ohm, four through 26 Ohm, 100 pF and 4 Ohm in all)
   were tried, so that the counter's edge current would circulate on chip. With the deck's first
   pulse at 0.2 V times Cf the coupling went from 0.473 to 0.373 fC at tt, from 0.131 to 0.012 fC
   at ss_hot and from 0.062 to 1.041 fC at ff_cold, and read 0.020 fC at ss_cold (design runs of
   2026-12-23 on commit 567c83f, with and without the decoupling). The 2 nH package loop with
   100 pF rings at about 50 MHz and decays in about 6 ns, against about 0.4 ns with 20 pF and
   10 Ohm, so its transient may reach into the fold's phases; this was not measured further. The
   same runs cut the long run's timepoints by 12 to 17 % at every corner, and at tt removed every
   stop and halved the Newton iterations (197,733 against 419,765). The decoupling was taken out
   again, so the circuit keeps 20 pF and 10 Ohm.

Coupling estimate depends on the level at which a fold starts (open)
   On the same circuit the deck's figure changes by up to ten times with the output level from
   which its folds start: 0.044 fC at about 0.71 V against 0.473 fC at about 0.76 V at tt, and
   0.568 against 0.062 fC at ff_cold (design runs of 2026-12-23, commit 567c83f). The fold-to-fold
   charge also drifts within a run (0.0012 to 0.0127 fC at ff_cold) more than the toggled bits
   explain. The deck starts its folds at about 0.71 V, the long run's peak, but a figure that
   moves this much with the level is an estimate with a large spread, and the numerical floor
   over the variants has not been measured to its end.

Coupling deck beside the long runs slowed CI
   In the fresh-clone CI run of commit 33a62fd the channel bench ran the coupling deck beside
   each corner's long run, eight runs on eight cores after the packet bench. The long runs went
   about 1.35 to 1.4 times slower than with four runs (the tt run's first stop came 23 minutes in,
   against 17 in the CI run of commit c1d77a0), which would take CI past its 120 minutes. The
   deck now runs outside CI, in the window_coupling case (make channel-window-coupling).

ff_cold counts 89 against an ideal 88
   The long run at ff_cold counts 89 folds where the ideal count is 88 (fresh-clone CI runs of
   commits c1d77a0 and bc248cd), and still reconstructs 2 pC within 0.17 %. The ideal count is
   1 + floor((Q - Cf_eff (VRC - V_base)) / Qpkt). With the corner's 90.615 fF and 22.664 fC from
   the packet bench and a base level of 0.5508 V (design run of 2026-12-24 at ff_cold on commit
   4ffabef), 2004.95 fC gives 87.97 packets above the first fold, so the window ends 0.7 fC, 8 mV
   at the output, below a count boundary. The plan's margin of at least 7 fC from a boundary was
   computed with the nominal 22.5 fC packet. A comparator that fires 8 mV early, or a packet
   0.01 fC smaller while the window folds than on the spare core, adds the 89th fold, and the
   residue then reads one packet lower, which is why the reconstruction stays right. The count
   error of one fold is the row's limit, so this corner meets it with no margin. No circuit was
   changed for it, because the count itself is right for the threshold the channel has. A
   window whose charge ends mid-way between boundaries at every corner would need another
   injected charge than the specification's 2 pC.

Coupling deck's reference charged the counter with the analog's own fold current
   The two-copy deck's reference copy had its logic supply and ground ideal, so the difference
   of the two outputs held the analog blocks' own fold current through the 0.5 Ohm and 1 nH as
   well as the counter's. A review copy with the reference's analog ground on its own package
   path read 0.214 fC at ff_cold against 0.514 fC (design review, finding 32). Both copies are
   now the same channel on the same package path and decoupling. In the reference the counter's
   fold pin is tied to VSS and the fold net carries the 37.3 fF of the 13 logic pins it drives
   (their Liberty capacitance), and its clock stops after the base readout, so only the counter
   and the synchroniser's clock differ between the copies.

Coupling deck's operating point failed at ss_cold
   The deck's 15 ns start run, which writes its nodesets, failed gmin stepping and source
   stepping at ss_cold with both copies on the package path (design run of 2026-12-24 on commit
   12c9e6a) and the run gave no figure. The start run now goes to source stepping without gmin
   stepping at reltol 1e-3, as the channel bench's own start run does.

Coupling deck's pulses carried 90 % of their charge
   The revised deck's first runs at all four corners saw 11 folds for 12 charge pulses and gave no
   figure (design runs of 2026-12-24, commits dff24c0 and 77a55c4). At tt the first fold left the
   output at 0.441 V and the second pulse lifted it only to 0.667 V, under the comparator's
   threshold, so it fired no fold, and every later fold started from above the span. Each pulse
   was written with a flat top of 1.6 ns and edges of 0.2 ns for an amplitude of its charge over
   2 ns, so it carried 1.8 ns of it. The flat top is now 1.8 ns, and a unit test integrates each
   pulse. The fold ends that did come at tt sat about 0.5 ns before their target phases.

Long run gave no count above the residue curve
   At 2 pC and 1.2 uA the output rails and the end residue (0.941 V) lies beyond the measured
   residue curve, so the bench raised before it printed the count or the flags. It now prints
   the count and flags of such a run and reports only the reconstruction as missing.

Coupling deck lost a fold at the slow corners
   The two-copy deck placed its folds with charge pulses sized at tt (15 fC, then 25 fC each).
   At ss_cold it saw 7 folds instead of 8 in each copy, and the copies' fold edges differed by
   more than 2 ns, so the script gave no figure. At ss_hot the third pulse fired no fold and the
   fourth fired it (design runs of 2026-12-23, commit e5cdbba). The packet follows Cf, which is
   27.5 fC at ss, so each 25 fC pulse left the output 23 mV lower than the one before, and the
   15 fC first pulse had only 25 mV of overdrive to lose. The first pulse is now 0.15 V times the
   corner's Cf, which lifts the output to about 0.71 V, the peak at which the long run folds, and
   every later pulse is the corner's packet from the channel bench's spare run, so each fold starts
   from the same level.

Packet mismatch samples stopped while folding
   Under second-order gear, 1 to 5 of 10 mismatch samples a corner and the ss_cold nominal run
   stopped with 'timestep too small' while folding. The packet bench runs with backward Euler,
   which passed every nominal run; four samples still stop at the initial timepoint.

Reset left the output 80 mV low
   The reset switch's PMOS and NMOS dummy switched about 0.3 ns before its NMOS and PMOS dummy,
   and with 2.4 pF on the summing node the half-size dummies left 6 to 8 fC. The reset opens in two
   steps: a small tgate across Cf opens 20 to 32 ns after the main switch (reset_driver), so the
   loop takes back the main switch's charge. The output is now within about 1 mV of VREF.

Packet 2 % low at ff_cold
   The reset switch's NMOS dummy, held on by the quiet rail with its channel on the summing node,
   leaked about 0.6 nA of gate current into it and coupled the rail in. The main reset switch is
   NMOS only with no dummies, since its charge is taken back anyway.

Known-charge step folds at bcs
   At bcs (Cf about 90 fF) the packet bench's 10 fC known charge lifted the output to about 10 mV
   under VRC, so comparator offset fired a fold inside the measurement in ff_cold sample 9, which
   read -0.297 V (fresh-clone CI run of commit bc248cd). The bench now lowers the output by 5 fC
   before the known step, which then ends about 66 mV under VRC at bcs, and it stops with an error
   if a fold comes before the input current. Sample 9 reads 0.24945 V (packet bench, ff_cold,
   design run of 2026-12-24 on commit 5f57ece). The fold window is now folds 2 to 12, and folds
   2 to 12, 3 to 13 and 5 to 15 gave 0.249454, 0.249455 and 0.249463 V in that sample.

Packet samples fail their operating point (open)
   Seeds 3 and 10 fail the operating point at ff_cold (fresh-clone CI run of commit bc248cd) and,
   under source stepping alone, at tt too. With a diagnostic PSP103 build the first Newton
   iterate of ff_cold sample 10 drives the bias block's diode and cascode gates to about 118 V
   and then every node to NaN, because the nodesets cover only phase_gen. Gmin stepping stalls
   near 0.56 uS, and source stepping stalls at about 10 % of the supplies. Source stepping alone
   (gminsteps=0) solved ff_cold sample 3 but failed ff_cold sample 10, tt samples 3 and 10 and
   ss_cold samples 1, 5 and 8, which gmin stepping had solved, so it was taken out again. Source
   stepping with rshunt=1e12, KLU, and no nodesets at all did not solve ff_cold sample 10 either
   (design runs of 2026-12-24 on commit 5f57ece). Not fixed yet.


Twelve ngspice runs on eight cores in CI
   In the fresh-clone CI run of commit 29c5f4b, sampled every 2 s, up to twelve ngspice
   processes ran at once on eight cores. Signoff gives each bench command one core, but the
   channel bench ran its spare core's packet deck and its residue curve beside the long run, so
   each of the four channel jobs held two ngspice processes for about five minutes. The channel
   bench now runs its decks one after another: the start run, the spare core, the residue curve,
   and then each long run. That run was stopped at the fix, so it gave no figures. The
   fresh-clone CI run of commit a7373fe held at most eight at once and took 5,830 s.
