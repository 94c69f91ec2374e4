Crossings and start-up
======================

The corners of CI move process, supply, temperature and passives together: tt, ss_hot (ss,
1.08 V, 70 C, wcs), ss_cold (ss, 1.08 V, 0 C, wcs) and ff_cold (ff, 1.32 V, 0 C, bcs). The
specification's ranges (1.08 to 1.32 V, 0 to 70 C) also allow their crossings, so each block's
shortest bench was run once at four more corners, outside CI. Each block's start-up from a supply
ramp is shown by the start-up bench, which runs at the four CI corners and at the crossings.

Crossing corners
----------------

The corners are defined in ``benches/crossings.toml``, which lives outside ``signoff/`` so that
CI does not run it. It carries the library, the short benches and the block rows of
the block configuration as they were at commit 4ffabef, plus the start-up bench and its rows.

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 8 10 50

   * - corner
     - devices
     - VDDA
     - temp
     - passives
     - why
   * - slow_cold
     - ss
     - 1.08 V
     - 0 C
     - bcs
     - Slow and cold. ss_cold already has the wcs passives, so this corner takes bcs.
   * - fast_hot_low
     - ff
     - 1.08 V
     - 70 C
     - wcs
     - Fast and hot at the low supply. ff_cold already has the bcs passives, so this corner takes
       wcs.
   * - slow_bcs
     - ss
     - 1.08 V
     - 70 C
     - bcs
     - Slow devices against small resistors and capacitors. The low supply takes headroom, and the
       heat lowers gm and gain, where ss_hot is the OTA's worst corner. slow_cold covers the same
       passives in the cold.
   * - fast_wcs
     - ff
     - 1.32 V
     - 0 C
     - wcs
     - Fast devices against large resistors and capacitors. The high supply and the cold give the
       fast devices their most current, while the RC of the filters and timers is at its slowest.
       fast_hot_low covers the same passives hot and at the low supply.

Each bench was run with one ngspice process, for example::

    signoff sim benches/crossings.toml ota --corner fast_hot_low -j 1 --out build/run/crossings/ota_fast_hot_low

with the bench and corner names of the tables below. No shorter bench than the ones listed
exists for any block: bias, ota and tgate are single DC or AC sweeps, and the core bench (730 ns)
is the shortest that folds the core.

Results at the crossings
------------------------

Every figure comes from the schematic, in runs of commit e7f3db4 (the circuit of commit
4ffabef). The start-up bench ran from commit 739331d.

.. list-table::
   :header-rows: 1
   :widths: 12 18 10 15 15 15 15

   * - block (bench)
     - row or figure
     - limit
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - tgate (tgate)
     - reset_switch_ron
     - <= 2 kOhm
     - 0.524
     - 0.294
     - 0.520
     - 0.111
   * - tgate (tgate)
     - discharge_switch_ron
     - <= 20 kOhm
     - 14.32
     - 6.79
     - 13.25
     - 2.74
   * - bias (bias)
     - bias_ota_current
     - 9.5 to 10.5 uA
     - 10.04
     - 10.29
     - 10.08
     - 10.17
   * - bias (bias)
     - bias_residue_current
     - 4.75 to 5.25 uA
     - 5.020
     - 5.144
     - 5.038
     - 5.083
   * - ota (ota)
     - ota_gm
     - >= 1.0 mS
     - 1.131
     - 0.981, unmet
     - 0.941, unmet
     - 1.190
   * - ota (ota)
     - ota_gain
     - >= 78 dB
     - 66.7, unmet
     - 60.3, unmet
     - 60.7, unmet
     - 73.8, unmet
   * - ota (ota)
     - ota_psrr
     - >= 66 dB
     - 84.5
     - 81.1
     - 81.9
     - 88.3
   * - comparator (comparator)
     - comparator_delay
     - <= 5 ns
     - 3.83
     - 4.16
     - 4.16
     - 3.99
   * - comparator (comparator)
     - comparator_hysteresis
     - 5 to 15 mV
     - 9.57
     - 10.74
     - 10.14
     - 9.77
   * - phase_gen (phase_gen)
     - phi2_width
     - 15 to 25 ns
     - 19.24
     - 19.60
     - 17.92
     - 23.36
   * - phase_gen (phase_gen)
     - non_overlap
     - >= 0.5 ns
     - 1.83
     - 1.58
     - 2.08
     - 1.04
   * - phase_gen (phase_gen)
     - fold_cycle
     - <= 40 ns
     - 25.8
     - 25.4
     - 25.3
     - 27.7
   * - phase_gen (phase_gen)
     - capture_settling
     - >= 2 ns
     - 3.44
     - 2.84
     - 3.21
     - 3.04
   * - phase_gen (phase_gen)
     - capture_delay
     - 5 to 15 ns
     - 9.33 to 9.52
     - 8.97 to 9.18
     - 8.75 to 8.96
     - 10.29 to 10.50
   * - phase_gen (phase_gen)
     - bypass_lead
     - >= 0 ns
     - 0.388
     - 0.255
     - 0.390
     - 0.172
   * - phase_gen (phase_gen)
     - capture_fold_margin
     - >= 3 ns
     - 14.7
     - 14.7
     - 14.5
     - 15.8
   * - phase_gen (phase_gen)
     - trigger_release
     - 0.5 to 3 ns
     - 1.23
     - 0.88
     - 1.30
     - 0.58
   * - phase_gen (phase_gen)
     - capture_under_overload
     - <= 100 ns
     - 23.5
     - 21.2
     - 19.4
     - 35.8
   * - residue_buffer (residue)
     - residue_settling
     - <= 500 ns
     - 291
     - 438
     - 294
     - 431
   * - residue_buffer (residue)
     - residue_bypass_error
     - <= 0.1 fC
     - 0.070
     - 0.060
     - 0.086
     - 0.086
   * - residue_buffer (residue)
     - residue_bypass_pedestal
     - <= 0.5 mV
     - 0.181
     - 0.166
     - 0.153
     - 0.381
   * - core (core)
     - core_step_v
     - no row
     - 0.2472
     - 0.2478
     - 0.2446
     - 0.2505
   * - core (core)
     - core_release_mv
     - no row
     - 7.75
     - 0.57
     - 8.89
     - 0.42

The other phase_gen rows (race_full_phi2, race_one_hold, race_one_hold_max, phase_gen_dc_idle,
phase_gen_dc_phi2, reset_blocks_folds, reset_resumes, hold_between_folds) were met at every
crossing. Each bench ran to its end at every crossing, with every measure found.

The OTA misses its gain row at every crossing, and its gm row at fast_hot_low as well as at
slow_bcs. The OTA bench has no resistor or capacitor of the kit's own, so slow_cold reads the same
figures as ss_cold, slow_bcs the same as ss_hot and fast_wcs the same as ff_cold. Run at the CI
corners from the same commit, the gain row reads 71.2 dB at tt, 60.7 dB at ss_hot, 66.7 dB at
ss_cold and 73.8 dB at ff_cold, so it is missed at every corner, not at ss_hot alone. The one new
case is gm at fast_hot_low (0.981 mS). The OTA's tail current is set by IBIAS at every corner, and
the heat lowers the gm that it gives, as at ss_hot. Both rows stay listed, and the OTA is not
changed here.

Some figures without a row moved at the crossings. The residue path's curvature over 0.425 to
0.72 V (res_nonlin_mv) reads 4.27 mV at fast_hot_low against 0.10 to 0.13 mV at the other
crossings, and its droop (res_droop_uv) reads 201 uV at fast_wcs. The residue bench's rows hold
there, and the channel reconstructs through the residue curve of its own corner, which takes the
curvature in. The core's first release from reset lifts the output 7.7 to 8.9 mV at the slow
crossings against 0.4 to 0.6 mV at the fast ones.

Start-up
--------

None of the analog blocks has a zero-current state of its own, since every branch is fed from
IBIAS through the bias mirrors. What each block derives for itself must still come up with the
supply:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - block
     - self-biased part
     - shown by
   * - bias
     - PMOS cascode gate pcas and mirror gate pgate, set by R2 in the diode branch, and the NMOS
       gate ngate behind R1
     - the four reference currents and pcas, pgate and ngate
   * - OTA
     - input cascode gate casc_i from the replica M19, M20 and M21, and the regulated cascodes of
       the NMOS mirror (M22 and M24 on the left, M23 and M25 on the right)
     - the core's supply current, casc_i, casc_p, bias_b, gate_l and gate_r, and the integrator
       output in reset
   * - residue buffer
     - the follower's cascode gate vcas from the replica MR and MQ, the PMOS mirror gate pg and its
       cascode gate pgc, each behind the filtered gate nbf
     - its supply current, vcas, pg, pgc and RES

The start-up bench (``benches/startup.sp``) holds the bias block, the core, the comparator,
phase_gen and the residue buffer as they sit in the channel, with the detector, the VDDA
decoupling and the idle ADC. VDDA, VREF, VRC, VPRE, IBIAS, the detector leakage and the
integrator reset all ramp from zero to their levels together. The reset stays high, as the
logic's power-on reset holds it. Each block draws VDDA through a 0 V source of its own, and each
reference current passes another. The bench first takes the settled state from the operating
point at the full supply, then ramps over 10 us and over 1 us and reads every branch and node 40
us after each ramp. Each figure is printed once for each ramp and both are judged. A node is
given as its distance from the operating point, a current as its value, or for a supply as its
distance in percent. It also times the OTA branch and the core and residue supplies into 1 % of
their settled values, from the start of the ramp, and reads the highest of phi2, fold and hold
once the supply is above 0.75 of its level.

The bench and its rows are part of ``signoff/boostfold.toml``, so CI runs it at every corner.
Run it at one corner with::

    signoff sim signoff/boostfold.toml startup --corner ss_cold -j 1 --out build/run/startup_ss_cold

The figures at the CI corners below were made by the same bench and rows in a configuration of
their own (``benches/startup.toml`` at commit 76862d4), before the rows joined it.

The figures below come from commit 76862d4 at the CI corners and from commit 739331d at the
crossings. Where the two ramps differ, the worse is shown, and a row that joins several figures
gives the largest magnitude among them.

.. list-table::
   :header-rows: 1
   :widths: 26 12 8 8 8 8 8 8 8 8

   * - figure
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - startup_bias_ota_ua
     - 9.5 to 10.5
     - 10.11
     - 10.07
     - 10.03
     - 10.15
     - 10.04
     - 10.29
     - 10.07
     - 10.16
   * - startup_bias_res_ua
     - 4.75 to 5.25
     - 5.052
     - 5.033
     - 5.013
     - 5.072
     - 5.018
     - 5.142
     - 5.035
     - 5.082
   * - startup_bias_cmp_ua, startup_bias_tim_ua
     - 4.75 to 5.25
     - 5.052
     - 5.033
     - 5.014
     - 5.072
     - 5.018
     - 5.143
     - 5.035
     - 5.082
   * - startup_bias_pcas_mv, startup_bias_pgate_mv
     - +-1
     - 0.0001
     - 0.0001
     - 0.0004
     - 0.0004
     - 0.0005
     - 0.0001
     - 0.0004
     - 0.0005
   * - startup_core_supply_pct
     - +-0.5
     - 0.0001
     - 0.0000
     - 0.0003
     - 0.0001
     - 0.0001
     - 0.0002
     - 0.0001
     - 0.0001
   * - startup_ota_casc_i_mv, startup_ota_gate_l_mv, startup_ota_gate_r_mv
     - +-1
     - 0.0004
     - 0.0003
     - 0.0003
     - 0.0003
     - 0.0005
     - 0.0002
     - 0.0005
     - 0.0004
   * - startup_out_mv (against VREF)
     - +-10
     - -0.014
     - -0.013
     - -0.008
     - -0.015
     - -0.008
     - -0.031
     - -0.013
     - -0.015
   * - startup_residue_supply_pct
     - +-0.5
     - 0.0001
     - -0.0001
     - -0.0023
     - -0.0001
     - 0.0000
     - -0.0002
     - 0.0001
     - -0.0015
   * - startup_residue_vcas_mv
     - +-1
     - 0.0004
     - -0.0009
     - -0.0043
     - -0.0003
     - -0.0003
     - -0.0006
     - -0.0004
     - -0.0034
   * - startup_residue_pgc_mv
     - +-1
     - -0.0002
     - 0.0006
     - 0.0088
     - -0.0001
     - 0.0004
     - -0.0003
     - 0.0004
     - 0.0064
   * - startup_residue_res_mv
     - +-1
     - 0.0002
     - -0.0003
     - -0.0018
     - 0.0004
     - 0.0001
     - -0.0003
     - -0.0005
     - -0.0012
   * - startup_cmp_v, startup_phase_outputs_v, startup_phase_peak_v
     - +-0.1 V
     - 2.4e-5
     - 3.0e-5
     - 3.1e-5
     - 2.0e-5
     - 3.2e-5
     - 2.7e-5
     - 3.4e-5
     - 2.1e-5
   * - startup_ota_settle_us, 10 us and 1 us ramps
     - no row
     - 10.0, 1.18
     - 10.0, 1.23
     - 10.0, 1.21
     - 9.98, 1.14
     - 9.98, 1.15
     - 10.0, 1.23
     - 9.99, 1.17
     - 10.0, 1.20
   * - startup_core_settle_us
     - no row
     - 10.9, 4.62
     - 11.2, 5.16
     - 11.2, 5.21
     - 10.6, 4.06
     - 10.5, 3.99
     - 10.9, 4.93
     - 10.5, 3.96
     - 11.3, 5.30
   * - startup_residue_settle_us
     - no row
     - 17.4, 13.8
     - 20.5, 16.8
     - 24.5, 20.8
     - 14.1, 10.1
     - 14.9, 10.7
     - 19.4, 15.6
     - 13.3, 8.7
     - 22.7, 19.7

phi1 stays within 1 uV of VDDA at every corner, so Cdis is precharged after start-up. Every
block reaches its operating point after both ramps, and every row of the start-up bench is met at
the four CI corners and at the crossings.

The OTA follows IBIAS and settles within about 0.2 us of the end of the ramp. The core's supply
takes 3 to 4 us more, because the rail of the summing-node switches (vnw) is filtered with an RC of
about 2 us. The residue buffer is the slowest: its mirror gate nbf sits behind an rhigh filter of
about 0.9 MOhm and 2 pF, so its supply current needs up to 20 us after a 1 us ramp to come within
1 % (ss_cold). Read 20 us after the ramp, in an uncommitted version of the bench, its cascode gate
pgc was still 3.5 mV from the operating point there. A measurement started
sooner than about 25 us after the supply reaches its level would see the residue path drift, so
the bench reads at 40 us.

Run time
--------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - bench
     - wall time a corner, one ngspice process each, two side by side
   * - tgate, bias, ota
     - 1 to 3 s
   * - comparator, residue
     - 7 to 12 s
   * - core
     - 45 to 54 s
   * - phase_gen
     - 93 to 106 s
   * - startup
     - 30 to 42 s (30.7 CPU-s at tt run alone, 13 to 17 s of it in the two transients)
