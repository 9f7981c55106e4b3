Crossings
=========

Each block's shortest bench was run once at four crossings of process, supply, temperature and
parasitics that the three corners of the specification leave out. The table below is written by
``measure/crossings.py`` from the values of the run at commit cfa03e5, which ``make crossings`` makes with

.. code-block:: sh

   make crossings  # signoff sim crossings/wurx_crossings.toml startup trim slicer stepif carry noise -j 4 --out build/crossings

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
     - 2.395
     - 2.494
     - 5.682
     - 1.574
   * - trim_range
     - >= 1 codes
     - 14
     - 10
     - 9
     - 6
   * - slicer_decision
     - <= 100 ns
     - 15.39
     - 10.9
     - 62.03
     - 6.925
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
     - 247.6
     - 80.25
     - 215.5
     - 89
   * - pedestal_55
     - <= 3 mV
     - 1.444
     - 1.043
     - 0.4408
     - 2.578
   * - step_decisions
     - <= 0 cases
     - 0
     - 0
     - 0
     - 0
   * - carry_idle_low
     - >= -3 mV
     - 1.432
     - 1.027
     - 0.4347
     - 2.556
   * - carry_idle_high
     - <= 3 mV
     - 1.432
     - 1.027
     - 0.4347
     - 2.556
   * - carry_zero_after_low
     - >= -3 mV
     - 0.4919
     - 0.8863
     - -0.214
     - 2.33
   * - carry_zero_after_high
     - <= 3 mV
     - 0.4919
     - 0.8863
     - -0.214
     - 2.33
   * - carry_second_one
     - >= 0.9 ratio
     - 0.9978
     - 0.9987
     - 0.9983
     - 0.9982
   * - sensitivity
     - <= -55 dBm
     - -70.77
     - -68.54
     - -69.7
     - -68.92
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

Missed at a crossing: none.
