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
CORNER`` (``make -j2 crossings``), with the benches settle (bootstrap_switch),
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
twins. The second run, after the repairs, held every row at every crossing
but one. At ff, -40 C and 1.98 V with high passives, the StrongARM output
reset PMOS reached 2.0803 V gate to drain in one mismatch sample, 0.3 mV
over vdd + 0.1 V. Each StrongARM output then gained a gate capacitor of
about 4 fF (see the design notes, "Output reset PMOS at the fast cold
crossing"), and the comparator bench took the core's buffer on latch_clk.
The comparator, noise and dac benches were then run again at every
crossing, and the second table holds those runs: every row holds at every
crossing, with 0.0175 V of margin at worst on the comparator's device
voltage. The settle and stress runs of the second table were made before
the last three comparator changes, which neither bench contains.

First build
-----------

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
     - 0.398
     - 0.0825
     - 0.293
     - 0.343
     - 0.343
     - 0.162
     - 0.154
   * - comparator
     - comparator_tail_headroom
     - at least 0.05
     - 0.121
     - 0.337
     - 0.523
     - 0.196
     - 0.448
     - 0.304
     - 0.547
   * - comparator
     - latch_overdrive
     - at least 0.15
     - 0.187
     - 0.31
     - 0.235
     - 0.183
     - 0.248
     - 0.287
     - 0.358
   * - comparator
     - preamp_gain
     - at least 3
     - 4.74
     - 3.26
     - 4.25
     - 4.31
     - 4.61
     - 3.79
     - 4.12
   * - comparator
     - decision_time
     - at most 15
     - 4.71
     - 3.3
     - 2.66
     - 4.25
     - 2.68
     - 3.92
     - 2.98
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
     - 0.0395
     - **0.141, missed**
     - 0.0842
     - 0.0467
     - 0.0679
     - **0.129, missed**
     - **0.163, missed**
   * - dac
     - dac_settling
     - at most 0.25
     - 0.000296
     - 0.00275
     - 0.000781
     - 0.000396
     - 0.0019
     - 0.000992
     - 0.000659
   * - dac
     - bridge_low_conversion
     - at least -0.3
     - -0.0975
     - -0.0968
     - -0.101
     - -0.0991
     - -0.0993
     - -0.0988
     - -0.0988
   * - noise
     - comparator_noise
     - at most 0.25
     - 0.0974
     - 0.172
     - 0.106
     - 0.103
     - 0.0996
     - 0.148
     - 0.142
   * - noise
     - comparator_noise_stretch
     - at most 0.18
     - 0.0974
     - 0.172
     - 0.106
     - 0.103
     - 0.0996
     - 0.148
     - 0.142
   * - settle
     - settling
     - at most 0.25
     - 4.49e-05
     - 0.00618
     - 2.21e-05
     - 3.8e-05
     - 2.44e-05
     - 0.000802
     - 0.000708
   * - stress
     - device_voltage
     - at least 0
     - 0.0175
     - 0.0437
     - 0.0152
     - 0.0324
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

After the repairs
-----------------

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
     - 0.289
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
     - 6.22
     - 4.44
     - 3.66
     - 5.75
     - 3.73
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
     - 0.0608
     - 0.0544
     - 0.0697
     - 0.0618
     - 0.0723
     - 0.0656
     - 0.0729
   * - comparator
     - comparator_device_voltage
     - at least 0
     - 0.0358
     - 0.0416
     - 0.0191
     - 0.0364
     - 0.0204
     - 0.0344
     - 0.0271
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
     - 4.04 (worst sample)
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
     - 0.0616 (worst sample)
     - 0.0552 (worst sample)
     - 0.0712 (worst sample)
     - 0.0624 (worst sample)
     - 0.0732 (worst sample)
     - 0.0674 (worst sample)
     - 0.0729 (worst sample)
   * - comparator
     - comparator_device_voltage_mismatch
     - at least 0
     - 0.0337 (worst sample)
     - 0.0408 (worst sample)
     - 0.0175 (worst sample)
     - 0.0338 (worst sample)
     - 0.0185 (worst sample)
     - 0.0326 (worst sample)
     - 0.0268 (worst sample)
   * - dac
     - dac_settling
     - at most 0.25
     - 0.00124
     - 0.0789
     - 0.00107
     - 0.00158
     - 0.000352
     - 0.0935
     - 0.0476
   * - dac
     - bridge_low_conversion
     - at least -0.3
     - -0.0942
     - -0.0933
     - -0.0981
     - -0.0964
     - -0.0963
     - -0.0958
     - -0.0956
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
     - 5.1e-05
     - 0.0059
     - 2.69e-05
     - 4.36e-05
     - 3.07e-05
     - 0.000928
     - 0.000712
   * - stress
     - device_voltage
     - at least 0
     - 0.0394
     - 0.0432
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
