Crossings
=========

Each block's shortest bench was run once at four crossings of process, supply, temperature and
parasitics that the three corners of the specification leave out. The table below is written by
``measure/crossings.py`` from the values of the run of the configuration at commit 9694d3c (the run was made on b1fb88d with that configuration's change uncommitted), which ``make crossings`` makes with

.. code-block:: sh

   make crossings  # signoff sim crossings/wurx_crossings.toml startup trim slicer stepif carry supply noise -j 4 --out build/crossings

The crossings are:

- ss_1v5_0c: ss devices, 1.5 V, 0 C, high resistance and capacitance
- ff_1v3_70c: ff devices, 1.3 V, 70 C, low resistance and capacitance
- ss_low_rc: ss devices, 1.3 V, 0 C, low resistance and capacitance
- ff_high_rc: ff devices, 1.5 V, 70 C, high resistance and capacitance

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_1v5_0c
     - ff_1v3_70c
     - ss_low_rc
     - ff_high_rc
   * - lo_startup
     - <= 100 ns
     - 8.812
     - 18.76
     - 85.62
     - 4.792
   * - trim_range
     - >= 1 codes
     - 10
     - 10
     - 18
     - 10
   * - slicer_decision
     - <= 100 ns
     - 15.39
     - 10.9
     - 62.03
     - 7.341
   * - slicer_vth_low
     - >= 8 mV
     - 11.16
     - 12.32
     - 10.68
     - 13.28
   * - slicer_vth_high
     - <= 16 mV
     - 11.77
     - 12.8
     - 11.02
     - 13.75
   * - step_min_55
     - >= 40 mV
     - 138
     - 97.51
     - 114.5
     - 109.9
   * - pedestal_55
     - <= 3 mV
     - 0.4179
     - 0.1153
     - -0.1272
     - 1
   * - step_decisions
     - <= 0 cases
     - 0
     - 0
     - 0
     - 0
   * - carry_idle_low
     - >= -3 mV
     - 0.417
     - 0.1146
     - -0.1275
     - 0.9993
   * - carry_idle_high
     - <= 3 mV
     - 0.417
     - 0.1146
     - -0.1275
     - 0.9993
   * - carry_zero_after_low
     - >= -3 mV
     - 0.3203
     - 0.1164
     - -0.1741
     - 0.9611
   * - carry_zero_after_high
     - <= 3 mV
     - 0.3203
     - 0.1164
     - -0.1741
     - 0.9611
   * - carry_second_one
     - >= 0.9 ratio
     - 0.9998
     - 1
     - 0.9998
     - 0.9998
   * - sensitivity
     - <= -55 dBm
     - -68.7
     - -66.57
     - -66.74
     - -67.69
   * - baw_tran_gain_low
     - >= -0.2 dB
     - -0.03561
     - 0.05142
     - 0.05098
     - -0.03487
   * - baw_tran_gain_high
     - <= 0.2 dB
     - -0.03561
     - 0.05142
     - 0.05098
     - -0.03487
   * - supply_step
     - <= 3.3 mV
     - 0.0216
     - 0.1481
     - 2.664
     - 0.07776
   * - supply_decisions
     - <= 0 cases
     - 0
     - 0
     - 0
     - 0

Missed at a crossing: none.
