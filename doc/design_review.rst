Design review
=============

The plan was reviewed before any circuit existed, in independent passes that had only the
specification and the plan. A second review of the plan added six cases. The table keeps every
finding with its fix and the run that covers it. A row of ``signoff/pending`` stands for each
case that is not closed yet.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The ideal count used the nominal 25 fC packet, while the capacitor corners move it to
       27.5 or 22.5 fC (73 or 89 folds for 2 pC).
     - blocks the count row at three corners
     - The ideal count comes from the corner's own packet and charge gain, measured on a spare
       core in the same bench.
     - channel bench at every corner: ``count`` and ``ideal_count`` printed beside
       ``count_error``
   * - 2
     - At bcs the 256th fold comes at 5.75 pC, so 6 pC wraps an 8-bit count.
     - blocks the INL row at ff_cold
     - OVERFLOW is sticky and acts as the ninth bit.
     - logic test (255, 256, 257, 300, 511 folds); the model bench is not built yet
       (pending)
   * - 3
     - Reconstruction came to -1.1 %: the packet at 0.5 uA is larger than at rest and finite
       gain adds to it.
     - blocks the reconstruction rows
     - The packet is measured at 0.5 uA and the charge gain by a known charge, so both cancel.
     - packet bench (``cf_eff_ff``, ``qpkt_fc``) inside the channel bench;
       ``recon_error_pct`` at every corner
   * - 4
     - Folding stopped during the readout, so current at a window edge was lost.
     - breaks the function
     - Folding never stops; phase_gen captures count and residue together at a quiet moment.
     - channel bench, case ``flowing`` of the blocks configuration (input still flowing at the
       end capture, ``flowing_recon_error_pct``)
   * - 5
     - A runt trigger could truncate phi2 and clock the counter with a runt.
     - field failure
     - Set-dominant monostable and a capture arbiter in phase_gen.
     - phase_gen bench: trigger and hold request 0 to 2 ns apart in both orders (rows
       ``race_full_phi2``, ``race_one_hold``)
   * - 6
     - With reset open the summing node has no DC path, so .op rails the output.
     - blocks the noise and integrate-stability rows
     - A path that only the operating point sees, and a check that the output is within
       10 mV of VREF before any measure.
     - loop bench (``loop_op_out_v``) and noise bench (``noise_op_out_v``); both void the run
       when the check fails
   * - 7
     - The ripple budget was wrong by its own arithmetic, and PMOS wells on the summing node
       couple VDDA directly.
     - blocks the ripple row
     - OTA supply rejection of at least 66 dB, a filtered rail for PMOS wells and off levels,
       a cascoded follower drain.
     - ota bench (``ota_psrr``), core schematic (rppd and cap_cmim rail), ripple bench
   * - 8
     - Mid-rail switches have 0.53 V of gate drive at 1.08 V, so short switches are about
       100 kOhm.
     - blocks the reset stability and reconstruction rows at ss_cold
     - Long-L switches; reset switch at most 2 kOhm and discharge switches at most 20 kOhm at
       0.55 V, ss_cold.
     - tgate bench at every corner (rows ``reset_switch_ron``, ``discharge_switch_ron``),
       loop bench
   * - 9
     - The packet bench, folding from the reset level with no input, drove the output out of
       the OTA's range.
     - blocks the packet row
     - The packet bench folds at 0.5 uA in the middle of the span.
     - packet bench (``out_min`` and ``out_max`` printed) at every corner and in mismatch
       samples
   * - 10
     - A whole-channel run costs far more CPU than budgeted.
     - blocks CI on small machines
     - The channel bench is the only long one; faults aim at short benches; the first run
       measures its own CPU time.
     - channel bench prints ``package_cpu_s`` and ``package_iterations``; the README records
       them
   * - 11
     - Packet budget lines were the wrong size.
     - degrades margin
     - Budget rebuilt.
     - packet row under mismatch, 10 samples at each corner

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - failing case
     - fix
     - covered by
   * - 1
     - A capture soon after a fold holds a residue that still lags by up to half a packet,
       because the 60 ns filter has not settled, and nothing cancels it since each window starts
       from a fresh reset.
     - The residue buffer bypasses its filter resistor from phi2 until about 15 ns after it
       (finding 16).
     - residue bench, row ``residue_bypass_error``; capture_fold bench, row
       ``capture_after_fold`` (unmet, see finding 16)
   * - 2
     - Folds between the integrator reset and the base capture are counted, but the user only
       sees the end count, so the charge reads a packet too high.
     - The counter is held cleared until the base capture's hold, so COUNT is the number of
       folds between the two captures.
     - logic test "folds before the base capture"
   * - 3
     - Under sustained overload the arbiter waits for a quiet 20 ns that never comes, so the
       readout hangs.
     - While a request is pending, phase_gen lets the fold in flight finish, blocks new
       triggers, and grants hold after the settling time.
     - phase_gen bench, row ``capture_under_overload``
   * - 4
     - A ripple window that is not a whole number of periods plus one half can hide up to
       29 % of the ripple's peak.
     - The ripple bench uses a window of a whole number of periods plus one half and takes the
       peak as the root of the sum of squares of the 0 and 90 degree results.
     - ripple bench
   * - 5
     - No settling time between the integrator reset and the base capture.
     - The readout waits ten clock cycles (500 ns) after the reset opens before it asks for
       the base capture.
     - capture_windows bench: two windows of 52.7 and 30.6 fC, rows ``two_windows_first`` and
       ``two_windows_second``
   * - 6
     - A charge beyond 511 folds reads as a valid dose.
     - A second wrap of the counter sets OVERLOAD.
     - logic test "520 folds flag OVERLOAD"

Findings of the review of the first cut
---------------------------------------

The first cut was read as netlists, benches and waveforms, and the whole-channel stop was
diagnosed with copies of the channel deck. Numbers continue those of the first review. Finding
21 is a later operating mode and is not built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - The whole-channel transient stops when a Newton iterate of the kit's PSP103, which has no
       voltage limiting in ngspice, runs away to NaN while a chain of CMOS stages switches inside
       one step; 1 ns bench edges make it worse.
     - blocks every channel row
     - Bench edges of 0.1 ns through their source impedance, gear at reltol 1e-3 and a 0.2 ns
       maximum step in the channel and power benches; operating point from nodesets of a short
       run of the same corner. A run that still stops is taken up again from the state of a
       quiet moment at least 20 ns before the stop (every node as ``.ic``, no uic).
     - channel bench at every corner, with its restarts printed; ``make channel-restart``
       compares the clean case with and without a restart; pending row
       ``whole_channel_stops``
   * - 13
     - phase_gen has no DC state while its trigger is high, so an operating point that finds
       the comparator high fails.
     - blocks the packet bench in some samples
     - The integrator reset blocks the trigger and holds it off about 67 ns after it opens, so
       the operating point has one state with trig and rst both high.
     - phase_gen bench, rows ``phase_gen_dc_idle`` and ``reset_blocks_folds``
   * - 14
     - The packet bench's 10 fC known charge reaches VRC at bcs with comparator offset.
     - packet mismatch row reads a bench fault
     - A smaller known charge (goes with the corner and mismatch work).
     - pending row ``packet_ratio_mismatch``
   * - 15
     - Supply ripple reads 0.16 to 0.41 fC against 0.05 fC.
     - blocks ``supply_ripple``
     - Split the figure by path and fix the largest (goes with the corner work).
     - pending row ``supply_ripple``
   * - 16
     - A capture soon after a fold holds a residue that lags the step through the 60 ns filter.
     - wrong readings at a capture under current
     - phase_gen raises bypass from phi1 falling to about 15 ns after phi2, the residue buffer
       shorts its filter resistor meanwhile, and hold comes about 3 ns after bypass falls
       (findings 26 and 27 moved it from 26 ns). The step error is gone, but the filter's lag
       behind a ramp builds up again after the bypass, so a capture about 18 ns after a fold at
       50 nA differs from one far from any fold by 1.9 to 3.2 fC. Waiting three time constants
       would block folds for 170 ns, and a bypass before every capture would give up the
       filter's noise limit, so this stays open.
     - residue bench, row ``residue_bypass_error``; capture_fold bench, row
       ``capture_after_fold`` (unmet, in ``signoff/pending``)
   * - 17
     - The coupling figure is a difference of two runs, near what reltol 1e-3 lets through.
     - ``counter_coupling`` could pass or fail on numerical noise
     - ``make channel-floor`` runs the clean case again at half the maximum step and prints
       ``floor_fc``: 0.732 fC at tt, above the coupling limit.
     - pending row ``counter_coupling``, with the coupling figures and the floor
   * - 18
     - A whole-channel run costs about an hour of CPU; CI would not fit on small machines.
     - CI time
     - The channel bench prints CPU seconds, timepoints and iterations of every long run; the
       check prints each configuration's wall time.
     - channel bench figures ``*_cpu_s``, ``*_timepoints``, ``*_iterations``; ``make check``
   * - 19
     - Static power has 1 % of margin.
     - ``static_power`` at risk
     - New circuits come out of existing current (goes with the corner work).
     - power bench
   * - 20
     - The capture register is clocked by the edge that opens the hold switch, so logic supply
       bounce reaches the held sample.
     - ``counter_coupling``
     - phase_gen raises a separate capture edge about 9 ns after hold, and the logic clocks its
       capture register on it.
     - phase_gen bench, row ``capture_delay``; capture_fold bench, row ``capture_after_hold``
   * - 21
     - Back-to-back windows lose at least 0.6 us at each boundary.
     - beyond the specification
     - A continuous mode, later.
     - not built
   * - 22
     - Triggers blocked during a capture at high current let the output rise, and the served
       fold and the next can end with the comparator high, a false OVERLOAD.
     - false flags at a capture under current
     - The late comparator of the first fold after a capture is ignored for OVERLOAD.
     - logic tests "late comparator at the fold served after a capture is no OVERLOAD" and
       "three late folds after the capture flag OVERLOAD"; capture_flowing bench, rows
       ``capture_flowing_peak`` and ``capture_false_overload``, both unmet at 0.5 uA (triggers
       stay blocked for the whole 200 ns hold, so the output reaches the rail)
   * - 23
     - The static-power table does not add up.
     - ``static_power``
     - The power bench is to print each supply branch (goes with the corner work).
     - power bench
   * - 24
     - A flowing-current capture case would be a third whole-channel run.
     - CI time
     - Short capture benches of core, comparator, phase_gen and residue buffer.
     - capture_fold, capture_flowing and capture_windows benches (blocks configuration)

Findings of the review of the whole-channel work
------------------------------------------------

The whole-channel bench, the capture benches and the pending list were read, the tt window was
run again, inputs that the project had not run were put through its own bench, and the revised
plan was read.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 25
     - Every bench loads RES with a fixed 2 pF, while the chip's ADC connects its sampling
       capacitor at each request from the voltage of its previous sample.
     - residue error at every capture, unmeasured
     - Every bench that loads RES connects the 2 pF through a switch from the request to the
       acknowledge, from a previous sample that the bench sets (``benches/adc.spice``); the
       whole-channel fixture steps it from 0.9 V before the base capture to 0.4 V before the end
       capture.
     - capture_flowing bench at every corner, row ``capture_kickback`` (two copies of the
       residue buffer with the previous sample at 0.4 and 0.9 V against one preset to the held
       voltage); the channel bench's count and reconstruction rows
   * - 26
     - Triggers stay blocked for the whole hold, so at 0.5 uA the output leaves the OTA's span
       and a false OVERLOAD follows.
     - wrong flags and residues whenever current flows at a capture
     - phase_gen holds a trigger back only from the request until about 1 ns after the hold edge,
       and folds go on while the ADC converts the held residue.
     - capture_flowing bench at every corner, rows ``capture_flowing_peak``,
       ``capture_false_overload`` and ``capture_fold_drift``; phase_gen bench, rows
       ``hold_between_folds``, ``capture_fold_margin`` and ``trigger_release``
   * - 27
     - Even with an early release, a waited trigger's excess outlasts the one fold exempt from
       OVERLOAD.
     - false OVERLOAD at legal current
     - The bypass tail is cut from 19 to about 15 ns and the wait from the bypass to hold from
       24 to about 3 ns, so hold comes before the next trigger at 0.5 uA. A trigger that meets a
       request waits at most from the request to the release, 3.3 to 5.2 ns by the phase_gen
       bench's settle and release times, so 2.6 fC at most at 0.5 uA, which the first fold after
       the capture catches up (5 fC). fold_logic exempts that one fold (``EXEMPT_FOLDS``, a
       parameter).
     - the same capture bench rows, with the end request timed 1.5 ns before a trigger; the
       logic testbench's cases for one and two exempt folds
   * - 28
     - The coupling figure was the difference of two long runs whose time grids differ, of the
       size of its own numerical floor.
     - ``counter_coupling`` unmeasurable
     - A deck with two whole channels on one time grid, one on the package path and one on a
       clean logic supply, gives each kind of event its charge (base readout, a fold as a fixed
       part plus a part per toggled bit, a clock period, the capture copy) and sums them over
       the corner's window. At reltol 1e-3 the fold part is Newton error, so the deck runs at
       1e-4. Its pulses follow the corner's Cf and packet, and its folds start at the long run's
       peak output. Beside each corner's long run it reads 0.044 fC at tt,
       0.125 fC at ss_hot, 0.045 fC at ss_cold and 0.568 fC at ff_cold, with a spread of up to
       ten times when the folds start 50 mV higher. Its floor over numerical variants is a make
       target that has not been run to its end. Beside the long runs in CI the deck slowed them
       about 1.35 to 1.4 times, so it runs outside CI.
     - ``make channel-window-coupling`` and ``make channel-coupling-floor`` (design runs of
       2026-12-23, deck as committed in 33a62fd); not in CI, pending row ``counter_coupling``
   * - 29
     - Two long runs a corner did not fit CI, so the channel rows were never signed off, and a
       2-core machine cannot run CI at all.
     - channel rows not signed off
     - CI runs one long run a corner, on the package path, with the bench cut at 100 minutes.
       The clean run, the coupling floor and the restart check are make targets. The power
       bench runs 520 ns. A long run still takes 67 to 77 CPU-minutes against the plan's 35.
     - channel bench in CI: rows ``channel_typical``, ``fold_count`` and ``reconstruction``
       (design runs of 2026-12-23 at all four corners); README, section CPU; pending row
       ``long_run_cpu``
   * - 30
     - The restart needed the clock low and no fold within 5 ns, which a fold phase that slips
       0.09 ns a period, or folds back to back, can deny for microseconds, so a run ended with
       no result.
     - a long run can end without a result at the specification's own current
     - A restart takes any moment with no edge of the clock, a source or a timing signal within
       2 ns, with the clock and fold high or low.
     - unit tests of the restart; 2 pC at 1.2 uA ran to its end through five restarts; ``make
       channel-range`` (6.5 pC at 0.5 uA) ran to its end through 12 restarts, 260 folds against
       an ideal 260 (README)

Findings of the review of the channel-in-CI and capture work
------------------------------------------------------------

The pending list, CI and the channel, capture and coupling benches were read, capture_flowing at
tt and the ff_cold window with its coupling deck were run again, and copies of the coupling deck
were run with one change each. The revised plan (Counter coupling, CPU) was then read.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 31
     - At reltol 1e-4 the deck's folds scatter by 0.0015 to 0.0023 fC, so eight folds leave about
       0.05 fC of uncertainty on an 80-fold window, the size of the limit, and no figure within
       its uncertainty decides an upper limit.
     - counter_coupling undecidable
     - coupling_fc is the magnitude of the sum plus twice its uncertainty (the fold fit's
       residual over the square root of the folds fitted, times the window's folds). The deck
       fits twelve folds and runs at reltol 1e-5.
     - first deck runs at all four corners gave no figure (design runs of 2026-12-24); pending row ``counter_coupling``
   * - 32
     - The deck's reference copy had an ideal logic supply and ground, so the difference held the
       analog blocks' own fold current through the package path.
     - coupling_fc wrong either way by up to the allowance
     - Both copies are the same channel on the same package path and decoupling. The reference's
       counter fold pin is tied idle with its 37.3 fF load in place, and its clock stops after
       the base readout, which both copies take.
     - ``benches/coupling.sp`` and ``scripts/coupling.py`` (unit tests of the reference netlist's
       pin load and of the events)
   * - 33
     - The deck's folds met the clock at one phase, while the window's folds cover every phase at
       ss and ff and a band of about one nanosecond at tt.
     - counter_coupling at ff_cold, and the tt figure's phase
     - The deck places its twelve folds at the evenly spaced quantiles of the window's fold
       phases. The window_coupling case takes them and the pulse-to-fold delay from its own long
       run.
     - each deck run prints every fold's phase against its target and the mean offset
   * - 34
     - CI took 79 of its 100 minutes with loop, noise and ripple in both configurations and
       twelve ngspice processes on eight cores beside the long runs.
     - CI over its time
     - Every bench runs once, in one configuration, so one scheduler keeps the job count at the
       machine's cores. The packet bench stops after twelve folds. The deck stays a make target,
       because at reltol 1e-5 it costs more than CI's time.
     - ``.ci/run``'s wall time and the README's CPU table (fresh-clone CI runs of commit 42fe246, 6,039 s, and of commit a7373fe, 5,830 s with at most eight ngspice processes at once; pending row ``ci_wall_time``)
   * - 35
     - A deck inside the channel bench that stops or runs out of time makes the command fail,
       and the corner loses its met count, reconstruction and agreement rows.
     - CI red on met rows
     - The deck is not in the CI bench. In the window_coupling case it runs after the long run,
       whose figures are printed before it starts.
     - ``make channel-window-coupling``; pending row ``counter_coupling``

Finding of the review of the ADC handshake
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 36
     - No document gave how long the ADC must sample RES before SAMPLE_ACK.
     - reconstruction row, for a shorter sampling time
     - The README (Ports) requires at least 100 ns.
     - capture_flowing at every corner, acknowledge 100 ns after the request (CI run of 2abcd07)
