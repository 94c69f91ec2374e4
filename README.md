# boostfold

boostfold is a folding-integration charge-sensitive readout channel for a silicon PIN diode in a wearable dosimeter, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 70 C). A folded-cascode integrator collects the detector current on a 100 fF cap_cmim. Each time its output crosses VRC, a comparator fires, a phase generator opens phi2, and a precharged 50 fF discharge capacitor pushes a 25 fC packet onto the feedback capacitor, which lowers the output by 0.25 V while a counter advances. The fold count and the held residue together resolve about 0.1 fC over 6 pC:

    Q = N * Qpkt + Cf_eff * (V_end - V_base)

with N the 9-bit count (COUNT plus 256 OVERFLOW) of folds between the base and the end capture, Qpkt the packet, Cf_eff the charge gain of the integrator, and V the integrator output recovered from the held residue RES through the residue path's transfer curve.

```
            VREF   VPRE                     VRC
              |      |                       |
 IN --+-------+------|---+---[Cf 2x50f]--+---|---------------+--> residue_buffer: NMOS follower,
      |       |  +---+---+--[reset sw]---+   |               |    rppd filter and its bypass,
  detector    |  | discharge:            |  +-+----------+   |    1 pF hold, PMOS follower --> RES
  2 pF, 1 nA  |  | Cdis 50f, 4 switches  +--| comparator |   |             ^ hold, bypass
              |  +--<-- phi1/phi2 --+    |  +-----+------+   |    +--------+-------+
              +--(+)ota(-)--------- | ---+        | cmp          | phase_gen        |
                  folded cascode    +-------------+--------------| monostable,      |
                                                                 | non-overlap,     |
                         fold, capture / int_rst   <------------>| capture arbiter  |<-- hold_req
                                  |                              +------------------+
                          +-------+--------------+
                          | fold_logic (stdcells) |--> COUNT[7:0], OVERFLOW, OVERLOAD, DATA_VALID, SAMPLE_REQ
                          +-----------------------+<-- CLK, RST_N, INTEGRATE, SAMPLE_ACK
 IBIAS --> bias (cascoded mirrors) --> every block
```

## Results

Every figure below comes from the schematic (leaf cells netlisted by xschem, with the kit's wire-load devices) in ngspice 45 with the kit's PSP models. No layout is drawn yet and the real-number model is not built. Each figure names the run that made it. The design runs of 2026-12-23 ran the committed circuit with commit 6dc0118 of the benches, the same deck and settings as the CI bench.

| row of the specification | limit | figure | corner | run |
|---|---|---|---|---|
| packet over Cf | 0.2425 to 0.2575 V | 0.2491 to 0.2501 V | all four | fresh-clone CI run of commit bc248cd (2026-12-24) |
| 2 pC at 0.5 uA, count against the ideal count | within one fold | 80 / 80 (tt), 73 / 73 (ss_hot, ss_cold), 89 / 88 (ff_cold) | all four | fresh-clone CI run of commit bc248cd (2026-12-24) |
| 2 pC at 0.5 uA, reconstructed against injected plus leakage charge | 1 % | 0.098 % (tt), 0.015 % (ss_hot), 0.036 % (ss_cold), 0.168 % (ff_cold) | all four | fresh-clone CI run of commit bc248cd (2026-12-24) |
| ENC, estimate from .noise plus leakage shot noise | <= 600 e | 549.4 e (tt), 561.3 e (ss_hot) | tt, ss_hot | fresh-clone CI run of commit bc248cd (2026-12-24), with the ADC's capacitor switched in |
| phase margin, reset closed | >= 60 deg | 65.3 deg worst | ss_cold | fresh-clone CI runs of commits 20837f1 (2026-12-22) and 7cd0afc (2026-12-23) |
| phase margin, integrating | >= 60 deg | 81.7 deg worst | ss_cold | fresh-clone CI runs of commits 20837f1 (2026-12-22) and 7cd0afc (2026-12-23) |
| static power, idle channel with CLK running | <= 300 uW | 296.44 uW | tt | power bench, design run of 2026-12-23, commit 6eb9990 |
| supply ripple, referred to the input | <= 0.05 fC | 0.158 to 0.419 fC (worst at ss_hot), unmet | all four | fresh-clone CI run of commit bc248cd (2026-12-24) |
| change of the 2 pC from counter activity through the package path | <= 0.05 fC | no figure from the revised deck yet (see Counter coupling), unmet | all four | two-copy coupling deck, design runs of 2026-12-24 |
| packet over Cf, 10 mismatch samples a corner | 0.2425 to 0.2575 V | 0.24581 to 0.25256 V in the 38 samples that ran; ff_cold sample 10 and ss_cold sample 8 fail their operating point, unmet | all four | fresh-clone CI run of commit 42fe246 (2026-12-24) |
| INL, dynamic range, model agreement | | the model is not built | | |

### Whole channel

The channel bench (`scripts/channel_bench.py`) runs the 2 pC window once on the package path, and beside it spare-core runs for the packet (0.5 uA, from the steady fold period), the charge gain and the residue path's transfer curve. It prints the count beside the ideal count of the corner, the reconstructed charge and its error, and the CPU seconds, timepoints and Newton iterations of the long run with its stops and restarts. The long run drives CLK, RST_N and INTEGRATE with 0.1 ns edges through their 50 Ohm, runs gear at reltol 1e-3 with a 0.2 ns maximum step, and starts from nodesets that `scripts/nodesets.py` writes from a 15 ns run of the same corner.

Runs still stop with 'timestep too small' where a Newton iterate of the kit's PSP103 runs away to NaN (see the design failures). The bench takes such a run up again from the latest nanosecond at least 20 ns before the stop with no edge of the clock, a source, fold, phi1, phi2, the comparator, hold, capture, bypass, the integrator reset or the handshake within 2 ns. The clock and fold may be high or low there. Every node voltage of that moment becomes an `.ic` (no uic), the sources are shifted in time, and the two nodes between a package resistor and its inductor stay free, so the inductor carries the current that the resistor's drop sets. A run that stops where the one before it stopped goes again from the same state at half the maximum step until 200 ns past the stop. The figures come from the stitched waveforms on a 1 ns grid. A restart at a quiet moment moved the clean case's reconstructed charge at tt by 0.015 fC (design runs of 2026-12-22 to 23, commit 962d2c5), more than the 0.01 fC that the check asks for, so the stops stay listed with a 'tool:' reason.

| long run, package path (fresh-clone CI run of commit bc248cd, 2026-12-24) | stops / restarts | count / ideal | reconstructed, error | output span | CPU | timepoints | iterations |
|---|---|---|---|---|---|---|---|
| tt | 2 / 2 | 80 / 80 | 2006.92 fC, 0.098 % | 0.524 to 0.707 V | 3,255 s | 63,522 | 354,085 |
| ss_hot | 0 / 0 | 73 / 73 | 2005.25 fC, 0.015 % | 0.517 to 0.716 V | 3,088 s | 62,623 | 212,939 |
| ss_cold | 2 / 2 | 73 / 73 | 2005.68 fC, 0.036 % | 0.524 to 0.713 V | 3,142 s | 62,686 | 407,242 |
| ff_cold | 5 / 6 | 89 / 88 | 2008.32 fC, 0.168 % | 0.441 to 0.703 V | 3,635 s | 68,878 | 444,597 |

The stops came at 3.605 and 3.955 us (tt), 3.291 and 5.487 us (ss_cold) and 3.139, 4.313, 4.359 (twice) and 5.036 us (ff_cold), and each run was taken up again from a quiet moment before its stop, as described above. The injected plus leakage charge is 2004.95 fC in every run, and OVERLOAD stayed low. Each corner's bench took 3,116 to 3,692 s of wall time, nodesets and spare runs included. Before the capture rework (design runs of 2026-12-23, commit 6dc0118) the same runs stopped 7, 0, 1 and 8 times and took 4,082, 3,995, 4,034 and 4,645 CPU-s at tt, ss_hot, ss_cold and ff_cold, with the same counts and errors of 0.064, 0.020, 0.036 and 0.121 %.

The clean-supply run, the restart check and other inputs are make targets outside CI (see Using it). Their figures from earlier design runs at tt (commits 962d2c5 and 7cd0afc, 2026-12-22 to 23): the clean supply counted 80 / 80 and reconstructed within 0.010 % in 3,505 CPU-s with no stop, 67 pulses of 15 fC every 60 ns counted 40 / 40 within 0.264 %, and 2 pC at 0.55 uA counted 80 / 80 within 0.010 %. 2 pC at 1.2 uA, above the fold rate, now runs to its end capture through five restarts, where the earlier restart found no moment to start from: COUNT 78 against an ideal 80, OVERLOAD set, DATA_VALID raised, and the output up to 1.20 V, so the end residue of 0.941 V lies beyond the residue curve and the charge is not reconstructed (2,486 CPU-s, 43,701 timepoints; design runs of 2026-12-23, commits 6dc0118 and 45b82ea, the second of which reports the count of a run whose residue lies beyond the curve). 6.5 pC at 0.5 uA (`make channel-range`) ran its 15.6 us to the end capture through 10 stops and 12 restarts: COUNT 4 with OVERFLOW set, 260 folds against an ideal 260, OVERLOAD low, output 0.456 to 0.707 V, 6516.01 against 6513.95 fC (0.032 %), 11,427 CPU-s and 167,904 timepoints (design run of 2026-12-23, commit 6dc0118, which allowed at most 12 restarts; the limit now scales with the run's length).

### Counter coupling

The counter coupling is measured on one time grid by the two-copy deck (`benches/coupling.sp`, `scripts/coupling.py`). It holds two whole channels, each with its own references, detector, ADC and package path (0.5 Ohm and 1 nH on VDDD and on VSS), fed the same input. The reference copy is the same channel with its counter's fold pin tied to VSS and the fold net loaded by the 37.3 fF of the 13 logic pins that it drives in the active copy (their Liberty capacitance). A fast bench clock (6 ns) takes both copies through reset, settle and the base readout with its handshake, against an ADC that acknowledges in about 25 ns. Then the reference copy's clock stops, and the active copy's runs on at 20 MHz, so after the base readout the two copies differ only in the counter and the INTEGRATE synchroniser. The capture pin of the reference stays connected, because a stopped readout never requests another capture.

After four quiet periods, twelve charge pulses fire twelve folds, which toggle one to four counter bits. The first pulse lifts the output 0.15 V times the corner's Cf, to about 0.71 V where the window folds, and each later one is the corner's packet, so every fold starts from the same level. The pulses are placed so that each fold ends at one of twelve phases against the rising clock edge, the evenly spaced quantiles of the window's own fold phases. After the folds, the active copy's INTEGRATE falls and its end request runs up to the end hold edge. The difference of the two integrator outputs, read 3 ns before each rising clock edge, gives each kind of event its charge: the base readout, a fold as a fixed part plus a part per toggled bit (least squares over the twelve folds), a clock period (the slope over the quiet periods) and the end request up to the end hold edge. The sum of these parts over the events of the corner's 2 pC window is an estimate by superposition. Its uncertainty is the fold fit's residual over the square root of the folds fitted, times the window's folds, and coupling_fc is the magnitude of the sum plus twice that uncertainty, so it is an upper estimate. The deck runs gear at reltol 1e-5, because at 1e-4 the folds of the earlier deck scattered by 0.0015 to 0.0023 fC, which over 80 folds is the size of the limit.

`make channel-window-coupling CORNER=tt` (or another corner) runs the window's long run and then the deck, with Cf and the packet from the bench's spare run, the fold phases and the pulse-to-fold delay from the long run, and its count and clock periods. `make channel-coupling` runs the deck alone with the values of tt, and `make channel-coupling-floor` runs it as is, at half the maximum step, at reltol 1e-6 and with the copies' roles swapped, and prints the spread. The deck is not in CI, because at the resolution that its row needs it costs more than CI's time (see CPU).

The revised deck ran once at every corner (design runs of 2026-12-24, tt at reltol 1e-4 and 1e-5, the other corners at 1e-4) and gave no figure: each pulse carried only 90 % of its charge, so the second fold was missed and 11 folds followed 12 pulses (see the design failures). The pulses are mended and the deck has not been run again, so the row stays listed. The fold ends that did come at tt sat about 0.5 ns before their target phases. At reltol 1e-4 the first 700 ns of the deck (both copies through the base readout) took 2,101 CPU-s and 19,962 timepoints at tt.

The earlier deck, whose reference copy had an ideal logic supply and ground and whose folds met the clock at one phase, read 0.044 fC (tt), 0.125 fC (ss_hot), 0.045 fC (ss_cold) and 0.568 fC (ff_cold) at reltol 1e-4 (design runs of 2026-12-23, deck as committed in 33a62fd). Those figures charge the counter with the analog blocks' own fold current through the package path, and their uncertainty of about 0.05 fC is the size of the limit, so none decides the row. A larger damped decoupling of VDDD (100 pF in five branches, 4 Ohm in all) moved that figure from 0.062 to 1.041 fC at ff_cold with the folds starting near 0.76 V, and was not kept (see the design failures).

### Captures

A capture holds the residue and copies the count while folds go on (see Ports). The capture benches run core, comparator, phase_gen and residue buffer with hold requests from the bench and the ADC's sampling capacitor switched in from the request to the acknowledge. In capture_flowing, 0.5 uA flows through a base capture requested inside a fold and an end capture requested as the output crosses VRC + 6 mV, about 1.5 ns before a trigger, so that the trigger waits for the hold edge. Two more copies of the residue buffer and its bias sit on the same hold with the ADC's previous sample at 0.4 and 0.9 V, against the first, whose capacitor is preset to the held voltage. The figures come from the fresh-clone CI run of commit bc248cd (2026-12-24):

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| output peak from the request to the end of the served fold | <= 0.74 V | 0.718 V | 0.725 V | 0.723 V | 0.714 V |
| folds ending with the comparator high after a capture | 0 | 0 | 0 | 0 | 0 |
| RES excursion over the ADC's sampling window, 6 or 7 folds in the hold | <= 0.1 mV | 0.016 mV | 0.010 mV | 0.008 mV | 0.030 mV |
| RES at the acknowledge 100 ns after the request, previous sample 0.4 or 0.9 V, against the preset case | <= 0.1 mV | 0.013 mV | 0.036 mV | 0.014 mV | 0.001 mV |
| bypass falling to hold rising (phase_gen bench) | >= 2 ns | 3.0 ns | 3.6 ns | 3.9 ns | 2.7 ns |
| hold rising to the first fold served after it (phase_gen bench) | 0.5 to 3 ns | 0.83 ns | 1.34 ns | 1.27 ns | 0.57 ns |
| capture edge to the nearest end of a fold (phase_gen bench) | >= 3 ns | 14.8 ns | 16.9 ns | 17.3 ns | 13.3 ns |
| residue held 2 ns after the bypass opens, against a long wait (residue bench) | <= 0.1 fC | 0.079 fC | 0.041 fC | 0.060 fC | 0.083 fC |

A trigger that meets a request waits at most from the request to the release, 3.3 to 5.2 ns by the phase_gen figures above, which at 0.5 uA is at most 2.6 fC, less than the 5 fC that one fold catches up. So only the first fold after a capture is exempt from OVERLOAD. The residue of a capture near a fold still differs from one far from any fold while current flows (row capture_after_fold, 1.9 to 3.2 fC at 50 nA, unmet), because the filter's lag behind the ramp starts again from zero at every bypass. Its size is I times the filter's time constant at most, a limit of the datasheet. In the CI run, signoff notes for capture_fold, capture_flowing and capture_windows that their operating point converged only by ngspice's transient fallback.

### Supply current

The power bench runs 520 ns of the idle channel from its operating point with CLK running and averages each supply branch over eight whole clock periods. The analog blocks are placed in the bench with a VDDA source each, wired as in `spice/channel.spice`, because ngspice's `.probe` reaches only top-level instances, so the two files must be changed together. The branches add up to the whole channel's current to 1e-8.

| branch (tt, design run of 2026-12-23, commit 6eb9990) | figure | current | power |
|---|---|---|---|
| bias, with IBIAS (5 uA) and the reference currents it sends to the blocks | power_bias_ua | 35.31 uA | 42.37 uW |
| core: OTA, switches and their drivers | power_core_ua | 153.83 uA | 184.60 uW |
| comparator | power_comparator_ua | 18.71 uA | 22.46 uW |
| phase_gen, idle | power_phase_gen_ua | 0.003 uA | 0.004 uW |
| residue buffer | power_residue_ua | 38.36 uA | 46.03 uW |
| fold logic (VDDD), idle | power_logic_ua | 0.81 uA | 0.98 uW |
| total | static_uw | 247.03 uA | 296.44 uW |

Of the bias branch, 25.26 uA leaves as reference currents (10.11 uA to the OTA and 5.05 uA each to the comparator, the timer and the residue buffer), so the timer's share of the plan's table is drawn through the bias. The margin to the 300 uW limit is 3.56 uW.

### CPU

ngspice evaluates every device at every Newton iteration, so a long run's cost follows its timepoints and the device count. The fold logic is 2,060 of the channel's 2,351 transistors (88 %):

| register | bits | clock | function |
|---|---|---|---|
| fold_count | 8 | fold falling | fold counter |
| wrapped | 1 | fold falling | OVERFLOW, ninth bit of the count |
| range_error | 1 | fold falling | OVERLOAD at a second wrap (over 511 folds) |
| cmp_late, rate_error | 2 | fold falling | OVERLOAD when the comparator is still high after two folds |
| served_toggle, capture_toggle | 2 | fold falling, capture | first fold after a capture exempt from OVERLOAD |
| armed | 1 | capture | counter held cleared until the base capture |
| count, overflow, overload | 10 | capture | capture register, frozen while folding goes on |
| integrate_meta, integrate_sync | 2 | CLK | INTEGRATE synchroniser |
| hold_meta, hold_sync | 2 | gated CLK | capture synchroniser |
| ack_meta, ack_sync | 2 | gated CLK | SAMPLE_ACK synchroniser |
| state | 4 | gated CLK | readout sequence |
| timer | 4 | gated CLK | reset (4 cycles) and settle (10 cycles) timer |
| clear, int_rst_n | 2 | gated CLK | counter clear, integrator reset |
| hold_req, sample_req, data_valid | 3 | gated CLK | readout outputs |

| part | cells | transistors |
|---|---|---|
| flops (sg13g2_dfrbpq_1, 32 transistors each) | 44 | 1,408 |
| other cells, with 22 inverters and the clock gate (sg13g2_lgcp_1) | 110 | 652 |
| fold logic | 154 | 2,060 |
| analog: bias 14, core 122, comparator 16, phase_gen 107, residue buffer 32 | | 291 |

Only `clear` could go for free, since it always equals the inverse of int_rst_n (32 transistors, 1.4 % of the channel). Every other flop carries a function of the readout or of OVERLOAD.

The plan's target for one long run is 35 CPU-minutes (2,100 s). The runs above took 3,088 to 3,635 s, so it is missed by a factor of 1.5 to 1.7. Before the capture rework they took 3,995 to 4,645 s. What each lever gave:
- Lead-in and tail. The base capture comes about 1 us into the run, after RST_N, the INTEGRATE synchroniser and the readout's 4 reset and 10 settle cycles, and its handshake ends about 1.6 us in, when the input starts. DATA_VALID rises about 30 ns before the end of the run. Only about 0.1 us (1.5 %) could go without changing the readout, so the window was left as it is.
- Package path. On a piece from 1.6 to 2.1 us at tt the package path took 5,594 timepoints against 3,623 on the clean supply: VSS rings by 1.5 to 3.5 mV for about 2 ns after every fold and clock edge, and the step control follows it at 10 to 60 ps. The iterations a timepoint are no higher than on the clean supply (3.7 against 4.2), so the package path's extra iterations in a whole run come from its stops and reruns, about a third of its CPU. A damped decoupling four times larger (20 pF direct and 80 pF through about 6 Ohm on each supply) cut the piece's timepoints by 13 % and the bounce from 15 to 5 mV peak to peak. On whole runs, 100 pF of damped VDDD decoupling in five branches (4 Ohm in all) cut the timepoints by 12 to 17 % at every corner (tt 55,446 against 67,788, ff_cold 58,848 against 70,226), and at tt removed every stop and halved the Newton iterations, with 3,895 to 4,585 CPU-s a long run (design runs of 2026-12-23, commit 567c83f with the decoupling added, ten to eleven runs sharing the machine). It was not kept, because it raised the counter coupling at ff_cold to 1.041 fC (see Counter coupling), and it would quintuple the logic decoupling's area.
- Logic. Removing `clear` would save 1.4 % of the devices.

The power bench takes 94 to 117 CPU-s at tt (2,813 timepoints), within its 10 CPU-minutes.

CI runs one configuration, `signoff/boostfold.toml`, with the channel bench's long run at four corners, the packet bench with 10 mismatch samples at each, the capture benches, the short benches and the start-up bench, each once, with signoff's job count at the machine's cores. Before the block rows joined it, the fresh-clone CI run of commit bc248cd took 4,737 s with the block configuration on four more cores beside it: the packet bench ran first, for about 17 minutes, and the ff_cold long run then set the critical path at about 62 minutes. The fresh-clone CI run of commit 42fe246, the first in this arrangement, took 6,039 s, 39 s over the 100 minutes that CI must stay within, and is listed as open. Its long runs started 22 minutes in, after the packet bench, took 4,322 to 5,002 CPU-s for the same timepoints as in the run of commit bc248cd, 1.38 times as much a timepoint, and counted 80 / 80, 73 / 73, 73 / 73 and 89 / 88 with errors of 0.099, 0.018, 0.037 and 0.169 % (tt, ss_hot, ss_cold, ff_cold). The fresh-clone CI run of commit 2abcd07 (2026-12-25) took 5,817 s, but each channel job ran its spare core's packet deck beside its long run, so up to twelve ngspice processes ran on the eight cores. The channel bench now runs its decks one after another. The fresh-clone CI run of commit a7373fe (2026-12-25) held at most eight at once, sampled every 2 s, and took 5,830 s; its long runs took 3,802 to 4,557 CPU-s for the same timepoints, with the same counts and errors. With one run on either side of the limit, CI has no room to spare, and its wall time stays listed. A 2-core machine cannot hold CI within its 120 minutes, since the four long runs alone need about 140 minutes of wall time there. The coupling deck at reltol 1e-5 is not in CI, because after each long run it would more than double the critical path.

The block budgets of the plan, the cases of the design review and the start-up rows stand in `signoff/boostfold.toml` beside the specification's rows, so that one scheduler keeps every bench on the machine's cores and every bench runs once. All are met except the OTA's transconductance at ss_hot (0.941 mS against 1.0 mS), its open-loop gain at an end of the output span (71.2 dB at tt and 60.7 dB at ss_hot against 78 dB), and the capture near a fold at 50 nA (see Captures). The start-up bench ramps VDDA, the references and IBIAS from zero over 10 us and over 1 us, and 40 us later every bias, cascode, replica and booster node of the bias block, the OTA and the residue buffer is within 1 mV of its operating point at every corner (doc/crossings.rst). The residue buffer's bias is the slowest to settle, so a first window must start about 25 us after the supply is up. Each block's shortest bench also ran once at the crossings of supply, temperature and process (doc/crossings.rst, `benches/crossings.toml`), where every row but the OTA's gain and gm is met. Two consecutive windows of 52.7 and 30.6 fC reconstruct within 0.52 % at every corner (capture_windows bench, fresh-clone CI run of commit bc248cd). `signoff/pending` lists every open item with its reason.

## Using it

You need the tools of this machine on PATH: xschem, ngspice 45, Yosys with read_slang, Icarus Verilog, Python 3, and `signoff`, the project's sign-off command. Only the verdict `SIGNOFF PASS` on the last line of `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`.

The main job runs the whole channel with 2 pC at 0.5 uA at the typical corner on the package path and prints the count, the ideal count, the held residues and the reconstructed charge (about 65 CPU-minutes):

    make channel

The tests build everything from source, run the project's own tests, sign off the configuration and print the open items and the wall time:

    make check

The longer runs are make targets outside CI, in `benches/long.toml`. Each takes one to four CPU hours at tt:

| target | what it runs |
|---|---|
| `make channel-clean` | the 2 pC window on a clean logic supply |
| `make channel-flowing` | the window with 4 pC at 0.5 uA, so that the input still flows at the end capture |
| `make channel-waveforms` | the whole channel at 0.55 uA, with 67 pulses of 15 fC every 60 ns, and with 2 pC at 1.2 uA, above the fold rate |
| `make channel-range` | 6.5 pC at 0.5 uA, 260 folds with OVERFLOW as the ninth bit |
| `make channel-coupling` | the two-copy coupling deck at tt; prints `coupling_fc` and its parts |
| `make channel-window-coupling CORNER=ss_hot` | the window's long run and then the coupling deck at its fold phases, at one corner; prints the window's figures and `coupling_fc` summed over its count |
| `make channel-coupling-floor` | the same deck as is, at half the maximum step, at reltol 1e-6 and with the copies' roles swapped; prints `coupling_floor_fc`, the spread |
| `make channel-restart` | the clean case with and without one restart at a quiet moment before 3.3 us; prints `restart_shift_fc` |
| `make psp-diagnostic` | builds the kit's PSP103 with a report of every evaluation whose terminals leave the rails, for diagnosing a stopped run (never for sign-off) |

`make` alone netlists every schematic (one xschem at a time) and synthesises the fold logic into `build/`.

## Ports

| port | direction | level | notes |
|---|---|---|---|
| IN | in | 0.55 V | detector cathode, the summing node |
| VREF, VRC, VPRE | in | 0.55, 0.675, 1.05 V | references, each through 100 Ohm on the bench |
| IBIAS | in | 5 uA | current into the bias block |
| VDDA, VDDD, VSS | supply | 1.2 V | VSS is shared by the analog blocks and the logic |
| CLK | in | 20 MHz | readout clock |
| RST_N | in | | power-on reset of the logic, active low |
| INTEGRATE | in | | rising edge resets the integrator and takes the base capture; falling edge takes the end capture |
| SAMPLE_REQ, SAMPLE_ACK | out, in | | four-phase handshake with the ADC, once for each capture |
| COUNT[7:0], OVERFLOW, OVERLOAD, DATA_VALID | out | | folds between the two captures; valid from DATA_VALID until INTEGRATE rises again |
| RES | out | about 0.5 to 0.8 V | held residue for the ADC's 2 pF sampling capacitor |

OVERFLOW is the ninth bit of the count. OVERLOAD is set when the comparator is still high at the end of two folds in a row (the input is above what the channel follows) or when the count wraps a second time (over 511 folds). The counter is held cleared from INTEGRATE rising until the base capture, so COUNT needs no base count. The readout waits 500 ns after the integrator reset opens before it asks for the base capture.

A capture runs in phase_gen as follows. The hold request lets a fold in flight finish and holds back new triggers. The residue buffer's filter is bypassed from phi1 falling until about 15 ns after phi2, and hold rises about 3 ns after the bypass ends (at least 2 ns), which opens the hold switch. About 1 ns after the hold edge, once the hold switch is off, triggers are served again, so folds go on while the ADC converts the held residue. About 9 ns after the hold edge a separate capture edge copies the count. A fold triggered after the hold edge is still in phi2 then, so no fold ends between the held residue and the copied count. A trigger waits at most the few nanoseconds from the request to the release, and at 0.5 uA a fold catches up 5 fC, so the first fold after a capture, which serves a trigger that may have waited, is exempt from OVERLOAD (fold_logic's EXEMPT_FOLDS = 1). While the integrator is in reset the trigger is blocked too, and for about 67 ns after the reset opens.

The chip's ADC connects its 2 pF sampling capacitor to RES from SAMPLE_REQ until SAMPLE_ACK, with the capacitor still at its previous sample, which is another channel's residue. The ADC must keep its capacitor on RES for at least 100 ns before it raises SAMPLE_ACK, since the residue buffer needs that long to recover from the step (see the capture rows under Captures). The benches model the ADC so (`benches/adc.spice`), and between samples RES drives no capacitor.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf cells: bias, ota, tgate, tgate_reset, reset_driver, phase_driver, comparator, phase_gen, residue_buffer |
| spice/ | hand-written core and channel above the leaf cells |
| rtl/, tb/ | fold logic and its Icarus testbench |
| benches/ | ngspice decks; `scripts/channel_bench.py` runs the whole-channel bench and `scripts/coupling.py` the coupling deck |
| signoff/ | `boostfold.toml` (the specification's rows with the locked limits, the plan's block budgets, the review cases and the start-up rows), `pending` |
| benches/ | also `long.toml`, the whole-channel runs outside CI, and `crossings.toml`, the crossing corners |
| doc/ | design review table and design failures |
| tests/ | tests of the project's own scripts; inputs in tests/cases/ |
