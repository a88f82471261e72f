.. ----------------------------------------------------------------------------
.. sweeps.rst    Corner crossings and long mismatch runs
.. ----------------------------------------------------------------------------

Sweeps outside CI
=================

Every sweep below ran on 2026-12-23, before the feedback bank was switched on both plates (Design
failures, note 74). None has been run on the two-plate bank.

1. Corner crossings
-------------------

The crossings are corners that the specification's ranges allow but CI does not run. They are
defined in ``sweeps/crossings.toml`` and run by ``make crossings``, which writes one log a bench
and corner under ``build/crossings/``.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - ss_cold_high_vdd
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_rc_high
     - ff
     - 1.8 V
     - 27 C
     - high
   * - ss_rc_low
     - ss
     - 1.8 V
     - 27 C
     - low

The table below gives the figures of ``make crossings`` run on 2026-12-23 on the commit that
added the code-step rows, with the TIA core simulated from its extracted layout and no mismatch.
``bias_start`` and ``det_trip`` sweep their own temperature and supply, so a crossing sets only
their process and passives, and their figures are the worst of that sweep. ``loop_start`` at
ff_rc_high stopped on signoff's time limit while the machine carried three jobs at once, and was
run again with the same command beside the mismatch run alone. Rows with ``--samples 0`` print the start-up figures but do
not judge them, so those are given as printed.

.. list-table::
   :header-rows: 1

   * - row
     - ss_cold_high_vdd
     - ff_hot_low_vdd
     - ff_rc_high
     - ss_rc_low
   * - bias_startup_time (us)
     - 0.1455
     - 0.2338
     - 0.1861
     - 0.1762
   * - bias_startup_current (uA)
     - 7.506
     - 9.408
     - 6.925
     - 10.2
   * - tia_transimpedance (dBOhm)
     - 107.8
     - 109.5
     - 107.7
     - 110.3
   * - tia_tuning_range (dB)
     - 12.43
     - 11.68
     - 12.37
     - 12.05
   * - tia_code_step_max (dB)
     - 2.796 (missed)
     - 2.935 (missed)
     - 2.78 (missed)
     - 3.068 (missed)
   * - tia_code_monotonic (dB)
     - 0.007613 (missed)
     - -0.1915 (missed)
     - 0.003932 (missed)
     - -0.1897 (missed)
   * - tia_phase_margin (deg)
     - 80.71
     - 84.05
     - 81.15
     - 79.59
   * - tia_cmfb_phase_margin (deg)
     - 66.75
     - 67.25
     - 63.95
     - 60.29
   * - tia_servo_phase_margin (deg)
     - 77.3
     - 79.49
     - 75.35
     - 78.36
   * - vref_phase_margin (deg)
     - 62.38
     - 67.47
     - 63.39
     - 65.62
   * - loop_gain_code0
     - 6.696
     - 6.874
     - 4.529
     - 10.59
   * - loop_phase_code0 (deg)
     - -9.096
     - 1.188
     - -11.24
     - 3.634
   * - loop_phase_code15 (deg)
     - -7.021
     - 2.521
     - -9.303
     - 5.86
   * - detector_window_low (Vpp)
     - 0.4531
     - 0.4616
     - 0.4545
     - 0.4605
   * - detector_window_high (Vpp)
     - 0.6397
     - 0.6482
     - 0.6408
     - 0.6481
   * - detector_window_ratio
     - 1.384
     - 1.378
     - 1.386
     - 1.376
   * - detector_offset_rejection (%)
     - 0.3479
     - 0.3307
     - 0.3464
     - 0.3363
   * - lock_cycles
     - 95.53
     - 139.5
     - 94.53
     - 91.53
   * - amp_vppd (Vpp)
     - 0.55
     - 0.4787
     - 0.5275
     - 0.5131
   * - clock_mhz (MHz)
     - 9.999
     - 10.05
     - 9.98
     - 10.08
   * - tia_offset_mv (mV)
     - 0.007005
     - 0.1691
     - 0.04508
     - 0.09395
   * - sum_level_mv (mV)
     - -0.19
     - 0.1859
     - -0.613
     - -0.151

Every row of the specification and every project row was met at the four crossings except the
two code-step rows, which miss at every corner as they do in CI (Design failures, note 62). At
ff_hot_low_vdd the code hunted once between 0 and 1 before it locked at 139.5 cycles, the
closest start-up figure to its limit of 150. ff_rc_high gives the lowest loop gain (4.53 against
the project row's 4) and the code-0 loop phase nearest its limit (-11.2 degrees against -12).

2. Mismatch at 100 samples
--------------------------

``make mismatch`` runs ``det_trip`` and ``loop_start`` at tt with 100 fixed-seed samples, with the
TIA core extracted. It was run on 2026-12-23 on the same commit as the crossings. Every run
recorded here used the calibrator as it was before its flag rules and settle input were added,
and none has been repeated on the revised calibrator.

``det_trip`` met every row in all 100 samples. The lower trip read 0.449 to 0.477 Vppd (sigma
6.0 mV), the upper trip 0.621 to 0.654 Vppd (sigma 6.9 mV) and the ratio 1.360 to 1.417, and
30 mV of input offset moved a trip by 0.42% at most.

The ``loop_start`` half was run again on 2026-12-23 after the feedback block was redrawn
(``signoff sim signoff/antler.toml loop_start --corner tt --samples 100 -j 5``, extracted core,
the seeds of ``make mismatch``), and ``det_trip``, which holds no TIA, was not run again. All 100
samples gave figures and all 100 locked, in 79.5 to 122.5 cycles (sample 16 the slowest), at
0.526 to 0.654 Vppd (sample 7 the largest). The summing-node level stayed within -0.42 to +0.52
mV. Five samples (18, 29, 67, 71 and 95) read 10.0 to 11.25 mV of output offset after lock
against the 10 mV of ``tia_output_offset``, and the other 95 read 0.04 to 9.9 mV. The offset
comes from code steps that land at an arbitrary phase of the swing (Design failures, note 64),
and the misses stand in ``signoff/pending``. The run took 25,120 CPU seconds for its 101 runs,
4.1 CPU minutes a run.

The figures of the first run, on the earlier drawing, follow for comparison. ``loop_start``
gave figures in 94 of its 100 samples. Samples 32 to 38 stopped on signoff's time
limit while a clean-clone CI run shared the machine, and were not run again. Of the 94, 79 locked
within the specification's 150 cycles (76.5 to 157.5 cycles for all that locked) at 0.467 to 0.662
Vppd, one locked at 157.5 cycles, and 14 never locked. Those 14 ended at 0.650 to 0.695 Vppd with
34.8 to 70.1 mV of output offset, the code hunting between 0 and 1 because that step exceeds the
window's ratio on the drawn bank (Design failures, note 62). Three runs that locked read 10.2 to
10.8 mV of output offset against 10. The summing-node level stayed within -0.5 to +3.4 mV in every
run that locked.
