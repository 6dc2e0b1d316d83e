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
twins. The second run, after the repairs, holds every row at every crossing
but one. At ff, -40 C and 1.98 V with high passives, the StrongARM output
reset PMOS reaches 2.0803 V gate to drain in one mismatch sample, 0.3 mV
over vdd + 0.1 V (0.0025 V of margin in the nominal run). It is not mended
yet and stands in signoff/pending. The settle and stress runs of the second
table were made before the last two comparator changes, which neither bench
contains; dac, comparator and noise were run after them.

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
     - 5.48
     - 3.94
     - 3.19
     - 5.06
     - 3.28
     - 4.79
     - 3.57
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
     - 0.0649
     - 0.0592
     - 0.0736
     - 0.066
     - 0.0763
     - 0.0703
     - 0.0778
   * - comparator
     - comparator_device_voltage
     - at least 0
     - 0.0292
     - 0.0321
     - 0.0025
     - 0.0299
     - 0.00354
     - 0.0297
     - 0.0188
   * - comparator
     - comparator_pair_headroom_mismatch
     - at least 0.05
     - 0.443 (worst sample)
     - 0.118 (worst sample)
     - 0.347 (worst sample)
     - 0.397 (worst sample)
     - 0.385 (worst sample)
     - 0.195 (worst sample)
     - 0.172 (worst sample)
   * - comparator
     - comparator_tail_headroom_mismatch
     - at least 0.05
     - 0.113 (worst sample)
     - 0.33 (worst sample)
     - 0.515 (worst sample)
     - 0.187 (worst sample)
     - 0.44 (worst sample)
     - 0.296 (worst sample)
     - 0.539 (worst sample)
   * - comparator
     - latch_overdrive_mismatch
     - at least 0.15
     - 0.201 (worst sample)
     - 0.323 (worst sample)
     - 0.254 (worst sample)
     - 0.195 (worst sample)
     - 0.27 (worst sample)
     - 0.297 (worst sample)
     - 0.381 (worst sample)
   * - comparator
     - preamp_gain_mismatch
     - at least 3
     - 5.3 (worst sample)
     - 4.03 (worst sample)
     - 4.82 (worst sample)
     - 4.82 (worst sample)
     - 5.23 (worst sample)
     - 4.5 (worst sample)
     - 4.79 (worst sample)
   * - comparator
     - decision_time_mismatch
     - at most 15
     - 5.99 (worst sample)
     - 4.14 (worst sample)
     - 3.4 (worst sample)
     - 5.51 (worst sample)
     - 3.5 (worst sample)
     - 5.07 (worst sample)
     - 3.74 (worst sample)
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
     - 0.0671 (worst sample)
     - 0.0604 (worst sample)
     - 0.0743 (worst sample)
     - 0.067 (worst sample)
     - 0.0777 (worst sample)
     - 0.0729 (worst sample)
     - 0.0782 (worst sample)
   * - comparator
     - comparator_device_voltage_mismatch
     - at least 0
     - 0.025 (worst sample)
     - 0.0314 (worst sample)
     - **-0.000294 (worst sample), missed**
     - 0.0263 (worst sample)
     - 0.000556 (worst sample)
     - 0.0271 (worst sample)
     - 0.0171 (worst sample)
   * - dac
     - dac_settling
     - at most 0.25
     - 0.000777
     - 0.0476
     - 0.00117
     - 0.00183
     - 0.000451
     - 0.0601
     - 0.0281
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
