Range crossings
===============

The signed-off corners pair slow transistors with low supply and fast
transistors with high supply. Each block's shortest bench was also run once
at the crossings that the supply and temperature ranges allow, with slow or
fast transistors against the opposite passives, and with the typical process
at both ends of temperature and supply. These runs are not part of CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_passives_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_cold_passives_high
     - ff
     - 1.98 V
     - -40 C
     - high
   * - tt_cold_low_supply
     - tt
     - 1.62 V
     - -40 C
     - typical
   * - tt_cold_high_supply
     - tt
     - 1.98 V
     - -40 C
     - typical
   * - tt_hot_low_supply
     - tt
     - 1.62 V
     - 85 C
     - typical
   * - tt_hot_high_supply
     - tt
     - 1.98 V
     - 85 C
     - typical

Each bench ran as ``signoff sim benches/crossings.toml BENCH --corner
CORNER`` (``make -j5 crossings``), with the benches settle (bootstrap_switch),
stress (bootstrap_switch and plate_driver), dac (cdac_array, plate_driver and
top_reset), comparator and noise (preamp and strongarm). Every row of
signoff/hogbit.toml that the bench prints is judged at the crossing with its
own limit. This file is written by ``tools/crossings_report.py`` from the run
logs; edit the script, not the tables. Every figure below comes from the
schematic of each block, with the CDAC extracted from its layout in the
second run. A sample figure is the worst of the five fixed-seed mismatch
samples that the comparator's own rows carry.

The first build ran the crossings before the repairs of the corners. Its
StrongARM input pair reached 0.13 to 0.16 V above vdd at 85 C with the
typical process at both supply ends and with the fast process at 1.62 V.
The latch was mended (see the design notes, "Latch pair drain-source above
the limit" and "Latch devices above the limit"), and those three cases stay
in signoff/hogbit.toml as the rows latch_device_voltage_hot_typical,
latch_device_voltage_fast_low_supply and their comparator_device_voltage
twins. A second run, after those repairs, missed one case: at ff, -40 C and
1.98 V with high passives, the StrongARM output reset PMOS was 0.3 mV over
vdd + 0.1 V gate to drain in one mismatch sample, which gate capacitors on
the StrongARM outputs mended (design notes, "Output reset PMOS at the fast
cold crossing"). The table below is the run after the plate drivers were
balanced (design notes, "Top plate kicked above vdd at the second trial")
and the comparator's searches were shortened, with every block as it is
now: every row holds at every crossing. The comparator and noise benches
ran just before the plate-driver change, which neither bench contains. The
logs of the earlier runs are not kept.

Run after the plate-driver balance
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 9 9 9 9 9 9 9

   * - Bench
     - Row
     - Limit
     - ss cold passives low
     - ff hot low supply
     - ff cold passives high
     - tt cold low supply
     - tt cold high supply
     - tt hot low supply
     - tt hot high supply
   * - comparator
     - comparator_pair_headroom
     - at least 0.05
     - 0.466
     - 0.137
     - 0.367
     - 0.418
     - 0.407
     - 0.215
     - 0.194
   * - comparator
     - comparator_tail_headroom
     - at least 0.05
     - 0.122
     - 0.339
     - 0.524
     - 0.196
     - 0.449
     - 0.305
     - 0.548
   * - comparator
     - latch_overdrive
     - at least 0.15
     - 0.222
     - 0.341
     - 0.273
     - 0.215
     - 0.29
     - 0.316
     - 0.401
   * - comparator
     - preamp_gain
     - at least 3
     - 5.46
     - 4.2
     - 4.88
     - 4.94
     - 5.31
     - 4.6
     - 4.92
   * - comparator
     - decision_time
     - at most 15
     - 6.2
     - 4.44
     - 3.66
     - 5.73
     - 3.72
     - 5.36
     - 4.04
   * - comparator
     - comp_held
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator
     - comparator_decisions
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator
     - latch_device_voltage
     - at most 0.1
     - 0.0609
     - 0.0549
     - 0.0703
     - 0.062
     - 0.0724
     - 0.0656
     - 0.0731
   * - comparator
     - comparator_device_voltage
     - at least 0
     - 0.0359
     - 0.0418
     - 0.0192
     - 0.0349
     - 0.0203
     - 0.0344
     - 0.0269
   * - comparator
     - comparator_pair_headroom_mismatch
     - at least 0.05
     - 0.443 (worst sample)
     - 0.117 (worst sample)
     - 0.347 (worst sample)
     - 0.397 (worst sample)
     - 0.386 (worst sample)
     - 0.194 (worst sample)
     - 0.173 (worst sample)
   * - comparator
     - comparator_tail_headroom_mismatch
     - at least 0.05
     - 0.115 (worst sample)
     - 0.331 (worst sample)
     - 0.517 (worst sample)
     - 0.189 (worst sample)
     - 0.442 (worst sample)
     - 0.298 (worst sample)
     - 0.541 (worst sample)
   * - comparator
     - latch_overdrive_mismatch
     - at least 0.15
     - 0.204 (worst sample)
     - 0.328 (worst sample)
     - 0.259 (worst sample)
     - 0.2 (worst sample)
     - 0.274 (worst sample)
     - 0.301 (worst sample)
     - 0.385 (worst sample)
   * - comparator
     - preamp_gain_mismatch
     - at least 3
     - 5.19 (worst sample)
     - 4 (worst sample)
     - 4.73 (worst sample)
     - 4.71 (worst sample)
     - 5.15 (worst sample)
     - 4.44 (worst sample)
     - 4.76 (worst sample)
   * - comparator
     - decision_time_mismatch
     - at most 15
     - 6.97 (worst sample)
     - 4.77 (worst sample)
     - 3.96 (worst sample)
     - 6.37 (worst sample)
     - 4.03 (worst sample)
     - 5.8 (worst sample)
     - 4.34 (worst sample)
   * - comparator
     - comp_held_mismatch
     - at most 0
     - 0 (worst sample)
     - 0 (worst sample)
     - 0 (worst sample)
     - 0 (worst sample)
     - 0 (worst sample)
     - 0 (worst sample)
     - 0 (worst sample)
   * - comparator
     - comparator_decisions_mismatch
     - at most 0
     - 0 (worst sample)
     - 0 (worst sample)
     - 0 (worst sample)
     - 0 (worst sample)
     - 0 (worst sample)
     - 0 (worst sample)
     - 0 (worst sample)
   * - comparator
     - latch_device_voltage_mismatch
     - at most 0.1
     - 0.0617 (worst sample)
     - 0.0551 (worst sample)
     - 0.0714 (worst sample)
     - 0.0627 (worst sample)
     - 0.0736 (worst sample)
     - 0.0674 (worst sample)
     - 0.0731 (worst sample)
   * - comparator
     - comparator_device_voltage_mismatch
     - at least 0
     - 0.0336 (worst sample)
     - 0.0409 (worst sample)
     - 0.0171 (worst sample)
     - 0.032 (worst sample)
     - 0.0183 (worst sample)
     - 0.0326 (worst sample)
     - 0.0269 (worst sample)
   * - dac
     - dac_settling
     - at most 0.25
     - 0.00205
     - 0.0828
     - 0.00206
     - 0.00333
     - 0.00359
     - 0.105
     - 0.0537
   * - dac
     - bridge_low_conversion
     - at least -0.3
     - -0.0942
     - -0.0932
     - -0.0981
     - -0.0963
     - -0.0962
     - -0.0957
     - -0.0955
   * - noise
     - comparator_noise
     - at most 0.25
     - 0.0804
     - 0.135
     - 0.0821
     - 0.0823
     - 0.0803
     - 0.115
     - 0.114
   * - noise
     - comparator_noise_stretch
     - at most 0.18
     - 0.0804
     - 0.135
     - 0.0821
     - 0.0823
     - 0.0803
     - 0.115
     - 0.114
   * - settle
     - settling
     - at most 0.25
     - 5.02e-05
     - 0.00361
     - 2.51e-05
     - 4.3e-05
     - 2.87e-05
     - 0.000615
     - 0.000712
   * - stress
     - device_voltage
     - at least 0
     - 0.0401
     - 0.0339
     - 0.0151
     - 0.0381
     - 0.0329
     - 0.038
     - 0.0297
   * - stress
     - switch_turn_off
     - at most 0.5
     - 0.287
     - 0.201
     - 0.146
     - 0.236
     - 0.174
     - 0.244
     - 0.183
