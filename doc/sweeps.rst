.. ----------------------------------------------------------------------------
.. sweeps.rst    Corner crossings and long mismatch runs
.. ----------------------------------------------------------------------------

Sweeps outside CI
=================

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

The table below gives the figures of the run of 2026-12-23, made with
``make crossings CROSSING_BENCHES="bias_start tia_ac tia_loop loop_open"`` on the schematic
TIA, no mismatch, after the commit that shortened the pseudo-resistors. Every row was met. The
bias figures are the worse of -40 and 85 C.

.. list-table::
   :header-rows: 1

   * - row
     - ss_cold_high_vdd
     - ff_hot_low_vdd
     - ff_rc_high
     - ss_rc_low
   * - bias_startup_time (us)
     - 0.145
     - 0.234
     - 0.186
     - 0.176
   * - bias_startup_current (uA)
     - 7.51
     - 9.41
     - 6.93
     - 10.20
   * - tia_transimpedance (dBOhm)
     - 109.4
     - 112.1
     - 109.4
     - 112.5
   * - tia_tuning_range (dB)
     - 12.97
     - 12.49
     - 12.92
     - 12.72
   * - tia_phase_margin (deg)
     - 86.5
     - 87.2
     - 86.2
     - 85.4
   * - tia_cmfb_phase_margin (deg)
     - 81.8
     - 66.7
     - 72.2
     - 70.9
   * - tia_servo_phase_margin (deg)
     - 86.2
     - 91.4
     - 88.7
     - 90.0
   * - loop_gain_code0
     - 6.97
     - 7.82
     - 4.70
     - 11.64
   * - loop_phase_code0 (deg)
     - -5.2
     - +4.5
     - -7.3
     - +7.2
   * - loop_phase_code15 (deg)
     - -4.2
     - +5.1
     - -6.4
     - +8.4

Not run at the crossings: ``vref_loop``, ``det_trip`` and ``loop_start``. ff_rc_high gives the
lowest loop gain (4.70 against the project row's 4), the case to watch when the limiter or the
TIA's load changes.

2. Mismatch at 100 samples
--------------------------

``make mismatch`` runs ``det_trip`` and ``loop_start`` at tt with 100 fixed-seed samples. It was
not run: ``loop_start`` takes about 4.5 CPU minutes a run, so the target needs about 7.5 CPU
hours. It stands in ``signoff/pending``.
