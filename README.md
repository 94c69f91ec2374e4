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

Every figure below comes from the schematic (leaf cells netlisted by xschem, with the kit's wire-load devices) in ngspice 45 with the kit's PSP models; no layout is drawn yet and the real-number model is not built. Each names the run that made it.

| row of the specification | limit | figure | corner | run |
|---|---|---|---|---|
| packet over Cf | 0.2425 to 0.2575 V | 0.2491 to 0.2501 V | all four | fresh-clone CI runs of commits 20837f1 (2026-12-22) and 7cd0afc (2026-12-23) |
| ENC, estimate from .noise plus leakage shot noise | <= 600 e | 543.1 e (tt), 552.5 e (ss_hot) | tt, ss_hot | fresh-clone CI runs of commits 20837f1 (2026-12-22) and 7cd0afc (2026-12-23) |
| phase margin, reset closed | >= 60 deg | 65.3 deg worst | ss_cold | fresh-clone CI runs of commits 20837f1 (2026-12-22) and 7cd0afc (2026-12-23) |
| phase margin, integrating | >= 60 deg | 81.7 deg worst | ss_cold | fresh-clone CI runs of commits 20837f1 (2026-12-22) and 7cd0afc (2026-12-23) |
| static power, idle channel with CLK running | <= 300 uW | 296.4 uW | tt | fresh-clone CI runs of commits 20837f1 (2026-12-22) and 7cd0afc (2026-12-23) |
| supply ripple, referred to the input | <= 0.05 fC | 0.160 to 0.417 fC (worst at ss_hot), unmet | all four | fresh-clone CI runs of commits 20837f1 (2026-12-22) and 7cd0afc (2026-12-23) |
| 2 pC at 0.5 uA: count against the ideal count, reconstruction | within one fold; 1 % | 80 / 80 and 0.072 % (tt), 73 / 73 and 0.020 % (ss_hot), 73 / 73 and 0.035 % (ss_cold), 89 / 88 and 0.115 % (ff_cold); not measured in CI, where the bench is cut at 55 minutes | all four | design runs of 2026-12-22 to 23, commit 962d2c5, with restarts (below) |
| 2 pC: change from counter activity through the package path | <= 0.05 fC | 1.229 fC (tt), 0.273 (ss_hot), 0.872 (ss_cold), 1.120 (ff_cold), unmet, and of the same size as the numerical floor of 0.732 fC (tt), so no measurement yet | all four | design runs of 2026-12-22 to 23, commits 962d2c5 (coupling) and 7cd0afc (floor) |
| packet over Cf, 10 mismatch samples a corner | 0.2425 to 0.2575 V | 0.2457 to 0.2519 V where the sample ran; 4 samples fail their operating point and ff_cold sample 9 reads -0.297 V, unmet | all four | fresh-clone CI runs of commits 20837f1 (2026-12-22) and 7cd0afc (2026-12-23) |
| INL, dynamic range, model agreement | | the model is not built | | |

The whole-channel bench (`scripts/channel_bench.py`) runs the channel with the 2 pC window twice, on the package path and on a clean logic supply, and spare-core runs for the packet (0.5 uA, from the steady fold period), the charge gain and the residue path's transfer curve. It prints the count beside the ideal count of the corner, the reconstructed charge and its error, the CPU seconds, timepoints and Newton iterations of each long run, and its stops and restarts. The long runs drive CLK, RST_N and INTEGRATE with 0.1 ns edges through their 50 Ohm, run gear at reltol 1e-3 with a 0.2 ns maximum step, and start from nodesets that `scripts/nodesets.py` writes from a 15 ns run of the same corner.

Runs still stop with 'timestep too small' where a Newton iterate of the kit's PSP103 runs away to NaN (see the design failures). The bench takes such a run up again from the state of the latest quiet nanosecond at least 20 ns before the stop (clock low, no source edge, no fold, hold or handshake edge within 5 ns): every node voltage as `.ic` without uic, the sources shifted in time, the two nodes between a package resistor and its inductor left free so that the inductor carries the current that the resistor's drop sets. A run that stops where the one before it stopped goes again from the same state at half the maximum step until 200 ns past the stop. The figures come from the stitched waveforms on a 1 ns grid. A restart at a quiet moment moved the clean case's reconstructed charge at tt by 0.015 fC (the restart case's restarted run against the window bench's clean run, since the restart case's own clean run was stopped to free the machine), more than the 0.01 fC that the check asks for, so the restart stays on the list of open items with a 'tool:' reason.

| long run (design runs of 2026-12-22 to 23, commit 962d2c5) | corner | stops / restarts | count / ideal | reconstructed, error | output span | CPU |
|---|---|---|---|---|---|---|
| package path | tt | 4 / 5 | 80 / 80 | 2006.39 fC, 0.072 % | 0.524 to 0.707 V | 4,653 s, 66,509 timepoints, 426,910 iterations |
| clean supply | tt | 0 / 0 | 80 / 80 | 2005.16 fC, 0.010 % | 0.518 to 0.707 V | 3,505 s, 44,901 timepoints, 166,582 iterations |
| clean supply, one planned restart at 3.267 us (the bench's restart case, which `make channel-restart` runs) | tt | 0 / 1 | 80 / 80 | 2005.17 fC, 0.011 % | 0.518 to 0.707 V | 3,572 s |
| package path | ss_hot | 0 / 0 | 73 / 73 | 2005.34 fC, 0.020 % | 0.516 to 0.715 V | 4,318 s |
| clean supply | ss_hot | 0 / 0 | 73 / 73 | 2005.62 fC, 0.033 % | 0.519 to 0.715 V | 3,328 s |
| package path | ss_cold | 2 / 2 | 73 / 73 | 2005.65 fC, 0.035 % | 0.523 to 0.713 V | 4,510 s |
| clean supply | ss_cold | 1 / 1 | 73 / 73 | 2006.52 fC, 0.078 % | 0.531 to 0.713 V | 3,470 s |
| package path | ff_cold | 5 / 5 | 89 / 88 | 2007.26 fC, 0.115 % | 0.427 to 0.703 V | 4,988 s |
| clean supply | ff_cold | 0 / 0 | 89 / 88 | 2008.38 fC, 0.171 % | 0.438 to 0.703 V | 3,978 s |

The injected plus leakage charge is 2004.95 fC in every run, and OVERLOAD stayed low in all of them. The figures of a run with restarts rest on the restart, which moved the charge by 0.015 fC at a quiet moment: small beside the rows' one fold and 1 % (20 fC), but more than the 0.01 fC that the check asks for. The runs with no stop (tt, ss_hot and ff_cold clean, ss_hot package) need no restart at all. Each corner's two long runs ran side by side with nine to thirteen runs sharing the machine's eight cores, and a corner's bench took 4,347 to 5,137 s of wall time. CI cuts the channel bench at 55 minutes, so the channel rows stay in `signoff/pending` with these figures: by the wall times above, the channel bench alone would need 75 to 90 minutes in CI, and CI would run past its 100 minutes. The coupling figures, 0.27 to 1.23 fC, are differences of runs whose time steps differ, and the clean case at tt read 2004.94 fC in an earlier run of the same circuit without a restart (ngspice's measurements at its own timepoints, commit 20837f1) against 2005.16 fC here, and the clean case at tt at half the maximum step read 2005.89 fC, a numerical floor of 0.732 fC (the bench's floor case, with the window case's clean run in place of its own, 5,277 CPU-s; design run of 2026-12-23, commit 7cd0afc). The coupling figures are of the same size as that floor, so none is a measurement yet, and tolerances that would put the floor under 0.01 fC cost more CPU than a run has.

Two other inputs ran at tt with restarts (the bench's pulses and current cases, as `make channel-waveforms` runs them; design runs of 2026-12-23, commit 7cd0afc): 67 pulses of 15 fC every 60 ns ran to the end capture with no stop, COUNT 40 / 40, 1012.62 against 1009.95 fC (0.264 %), output 0.418 to 0.783 V, 3,926 CPU-s; 2 pC at 0.55 uA went through 3 stops, COUNT 80 / 80, 2005.16 against 2004.95 fC (0.010 %), 5,206 CPU-s.

The block budgets of the plan and the cases of the design review are rows of `signoff/blocks.toml`; all are met except the OTA's transconductance at ss_hot (0.941 mS against 1.0 mS), its open-loop gain at the top of the output span (60.7 dB at ss_hot against 78 dB), and three capture cases: a capture 44 ns after a fold at 50 nA reads 1.0 to 1.9 fC away from one far from any fold, and at 0.5 uA the output climbs to 1.07 to 1.29 V while a capture blocks triggers and the next folds flag OVERLOAD (capture benches, design runs of 2026-12-22). Two consecutive windows of 52.7 and 30.6 fC reconstruct within 0.14 % at every corner. `signoff/pending` lists every open item with its reason.

## Using it

You need the tools of this machine on PATH: xschem, ngspice 45, Yosys with read_slang, Icarus Verilog, Python 3, and `signoff`, the project's sign-off command. Only the verdict `SIGNOFF PASS` on the last line of `signoff run` is a sign-off; `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`.

The main job runs the whole channel with 2 pC at 0.5 uA at the typical corner and prints the count, the ideal count, the held residues and the reconstructed charge (more than an hour of CPU; see Results):

    make channel

The tests build everything from source, run the project's own tests, sign off both configurations and print the open items. Each configuration prints its wall time; in the fresh-clone CI run of commit 7cd0afc, with three design runs sharing the machine, the specification's configuration took 4,866 s and the block configuration 403 s, 5,271 s in all with installation:

    make check

Four longer runs are make targets outside CI. Each takes one to three CPU hours at tt:

| target | what it runs |
|---|---|
| `make channel-waveforms` | the whole channel at 0.55 uA, and with 67 pulses of 15 fC every 60 ns |
| `make channel-floor` | the clean case again at half the maximum step; prints `floor_fc`, the numerical floor of the coupling figure |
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

A capture runs in phase_gen as follows. The hold request lets a fold in flight finish and blocks new triggers. The residue buffer's filter is bypassed from phi1 falling until about 19 ns after phi2, and hold rises at least 20 ns after the bypass ends, which opens the hold switch. About 9 ns later a separate capture edge copies the count, so no fold falls between the held residue and the copied count. Triggers stay blocked until hold falls, so RES is quiet while the ADC samples it, and the first fold after a capture, which serves a trigger that waited, is exempt from OVERLOAD. While the integrator is in reset the trigger is blocked too, and for about 67 ns after the reset opens.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf cells: bias, ota, tgate, tgate_reset, reset_driver, phase_driver, comparator, phase_gen, residue_buffer |
| spice/ | hand-written core and channel above the leaf cells |
| rtl/, tb/ | fold logic and its Icarus testbench |
| benches/ | ngspice decks; `scripts/channel_bench.py` runs the whole-channel bench |
| signoff/ | `boostfold.toml` (the specification's rows, with the locked limits), `blocks.toml` (block budgets of the plan and review cases), `pending` |
| doc/ | design review table and design failures |
| tests/ | tests of the project's own scripts; inputs in tests/cases/ |
