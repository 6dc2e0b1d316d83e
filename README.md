# Hogbit

Hogbit is a 10-bit, 1 MS/s fully differential SAR ADC hard macro on SKY130
(1.8 V devices) for industrial instrumentation front ends such as bridges and
thermocouples. The input is sampled through bootstrapped switches onto the
bottom plates of the MSB segment of a two-segment MIM capacitor DAC. A
PMOS-input preamplifier and a StrongARM latch compare the two top plates, and
a SystemVerilog sequencer runs the binary search and a foreground calibration
that measures each MSB-segment weight with the already calibrated lower
array. Its main figure is SNDR after calibration. The datasheet is
doc/datasheet.rst.

```
 vinp --100R--> bootstrap_switch --> MSB bottom plates      vcm_top --> top_reset
                                          |                                  |
 plate_driver x13 --> cdac_array (P) --- top_p --+---------------------------+
                                                 +--> preamp --> strongarm --> NAND latch --> comp
 plate_driver x13 --> cdac_array (N) --- top_n --+          latch_clk = NOR(clk, not comp_en)
 vinn --100R--> bootstrap_switch --> MSB bottom plates
   reset_top, convert, drive_en, comp_en, lift, dac_p[11:0], dac_n[11:0]
     <-- kit gates <-- hogbit_sequencer (SystemVerilog, in ngspice through d_cosim)
```

## Results

Every figure in this section comes from one `.ci/run` on a clean clone
(8 cores, with the locked limits beside it and an empty HOME) of commit
02838a6, unless it names another run. `signoff run signoff/cdac.toml`
ended in SIGNOFF PASS and `signoff run signoff/hogbit.toml` in
SIGNOFF PASS (59 of 59 spec items, the goal power_total_mw, 3 of 3
faults). Each analog block is transistors from its schematic, with
junction areas and wire estimates, except the CDAC array, which every bench
simulates as Magic's capacitance extraction of its drawn layout (signoff's
"met on the schematic" refers to the other blocks). The rows sndr,
sndr_nominal, calibration_gain and the model side of model_agreement,
model_effective_input and full_scale_switching come from the real-number
model, whose parameters the same bench measures on those netlists at each
corner and draw; the flow and power_logic rows come from the stock OpenROAD
flow on the sequencer, and logic_bench and logic_reset from the logic
bench. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 85 C) and ff_hot (1.98 V, 85 C). A row with samples is the worst
of that many fixed-seed mismatch samples at each corner (the mean for
calibration_gain, the sigma for comparator_offset and
comparator_offset_budget); the margin is the least distance to the limit
over the corners. The table is printed by
`tools/results_table.py signoff/hogbit.toml build/signoff/hogbit/spec/values.csv`.

| Row | Bench | Limit | tt | ss_cold | ss_hot | ff_hot | Least margin | Samples |
|---|---|---|---|---|---|---|---|---|
| staircase_typical | staircase | at most 2 LSB | 0.5706 |  |  |  | 1.43 |  |
| staircase_corners | staircase | at most 3 LSB | 0.5706 | 0.5706 | 0.5706 | 0.5706 | 2.43 |  |
| msb_weight | msb_weight | at most 1 LSB | 0.1619 | 0.1371 | 0.1371 | 0.1933 | 0.807 |  |
| settling | settle | at most 0.25 LSB | 5.152e-05 | 5.127e-05 | 0.0001526 | 0.004625 | 0.245 |  |
| comparator_noise | noise | at most 0.25 LSB rms | 0.09636 | 0.07448 | 0.1017 | 0.1375 | 0.113 |  |
| comparator_noise_stretch | noise | at most 0.18 LSB rms | 0.09636 | 0.07448 | 0.1017 | 0.1375 | 0.0425 (stretch) |  |
| comparator_offset | offset | none mV | 3.902 |  |  |  |  (stretch) |  |
| power_analog | staircase | at most 0.7 mW | 0.1244 |  |  |  | 0.576 |  |
| power_logic | flow | at most 0.7 mW | 0.483 |  |  |  | 0.217 |  |
| sndr | sndr | at least 57 dB | 60.75 | 60.58 | 60.55 | 60.54 | 3.54 | 20 |
| calibration_gain | sndr | at least 8 dB | 2.067 | 1.776 | 1.664 | 2.434 | -6.34 (stretch) |  |
| model_agreement | staircase | at most 1 LSB | 0 | 1 | 1 | 0 | 0 |  |
| logic_bench | logic | at most 0 | 0 |  |  |  | 0 |  |
| logic_reset | logic | at most 0 | 0 |  |  |  | 0 |  |
| flow_slack_slow | flow | at least 0 ns | 0.4595 |  |  |  | 0.46 |  |
| flow_slack_fast | flow | at least 0 ns | 0.1455 |  |  |  | 0.145 |  |
| flow_violations | flow | at most 0 | 0 |  |  |  | 0 |  |
| device_voltage | stress | at least 0 V | 0.03419 | 0.02293 | 0.03402 | 0.0371 | 0.0229 |  |
| switch_turn_off | stress | at most 0.5 ns | 0.2054 | 0.2811 | 0.2914 | 0.1562 | 0.209 |  |
| dac_settling | dac | at most 0.25 LSB | 0.01441 | 0.001369 | 0.08826 | 0.03382 | 0.162 |  |
| bridge_low_conversion | dac | at least -0.3 V | -0.09605 | -0.09835 | -0.0978 | -0.09294 | 0.202 |  |
| comparator_pair_headroom | comparator | at least 0.05 V | 0.3005 | 0.4905 | 0.2887 | 0.1122 | 0.0622 |  |
| comparator_tail_headroom | comparator | at least 0.05 V | 0.3749 | 0.1506 | 0.2637 | 0.5793 | 0.101 |  |
| latch_overdrive | comparator | at least 0.15 V | 0.3102 | 0.1949 | 0.2949 | 0.4269 | 0.0449 |  |
| preamp_gain | comparator | at least 3 | 4.954 | 5.121 | 4.791 | 4.32 | 1.32 |  |
| decision_time | comparator | at most 15 ns | 4.472 | 7.275 | 6.621 | 3.503 | 7.73 |  |
| comp_held | comparator | at most 0 | 0 | 0 | 0 | 0 | 0 |  |
| comparator_decisions | comparator | at most 0 | 0 | 0 | 0 | 0 | 0 |  |
| latch_device_voltage | comparator | at most 0.1 V | 0.07423 | 0.05742 | 0.06565 | 0.0487 | 0.0258 |  |
| comparator_device_voltage | comparator | at least 0 V | 0.02577 | 0.03596 | 0.03435 | 0.02598 | 0.0258 |  |
| comparator_systematic_offset | offset | at least -0.3 and at most 0.3 mV | 0.009766 | -0.009766 |  | -0.009766 | 0.29 |  |
| comparator_offset_budget | offset | at most 4 mV | 3.285 |  |  |  | 0.715 |  |
| comparator_memory | memory | at most 0.1 mV | 0.007203 | 0.007284 | 0.007224 | 0.007124 | 0.0927 |  |
| comparator_pair_headroom_mismatch | comparator | at least 0.05 V | 0.2794 | 0.4678 | 0.2667 | 0.09201 | 0.042 | 5 |
| comparator_tail_headroom_mismatch | comparator | at least 0.05 V | 0.3676 | 0.1433 | 0.2563 | 0.5717 | 0.0933 | 5 |
| latch_overdrive_mismatch | comparator | at least 0.15 V | 0.2946 | 0.1771 | 0.2782 | 0.4129 | 0.0271 | 5 |
| preamp_gain_mismatch | comparator | at least 3 | 4.802 | 4.888 | 4.662 | 4.081 | 1.08 | 5 |
| decision_time_mismatch | comparator | at most 15 ns | 4.838 | 8.291 | 7.231 | 3.732 | 6.71 | 5 |
| comp_held_mismatch | comparator | at most 0 | 0 | 0 | 0 | 0 | 0 | 5 |
| comparator_decisions_mismatch | comparator | at most 0 | 0 | 0 | 0 | 0 | 0 | 5 |
| latch_device_voltage_mismatch | comparator | at most 0.1 V | 0.07637 | 0.05814 | 0.06765 | 0.05357 | 0.0236 | 5 |
| comparator_device_voltage_mismatch | comparator | at least 0 V | 0.02363 | 0.03454 | 0.03235 | 0.02452 | 0.0236 | 5 |
| aperture | aperture | at most 1 LSB | 0 | 0 | 0 | 0 | 1 |  |
| bridge_low_calibration | hold | at least -0.3 V | -0.0857 | -0.0837 | -0.0822 | -0.0867 | 0.213 |  |
| hold_1r_weight | hold | at most 1 LSB | 0.0243 | 0.0504 | 0.0504 | 0.1166 | 0.883 |  |
| top_low_conversion | hold | at least -0.3 V | -0.176 | -0.2088 | -0.2091 | -0.1411 | 0.0909 |  |
| top_high_conversion | hold | at least 0 V | 0.6358 | 0.3749 | 0.5003 | 0.8361 | 0.375 |  |
| top_reset_device_voltage | hold | at least 0 V | 0.5605 | 0.3749 | 0.5003 | 0.5688 | 0.375 |  |
| top_low_calibration | hold | at least -0.3 V | -0.1816 | -0.2405 | -0.2188 | -0.1132 | 0.0595 |  |
| bridge_high_calibration | hold | at least 0 V | 0.9194 | 0.6974 | 0.7009 | 1.133 | 0.697 |  |
| model_effective_input | staircase | at most 0.5 LSB | 0.0985 | 0.0943 | 0.1112 | 0.1077 | 0.389 |  |
| full_scale_switching | staircase | at most 0.5 LSB | 0.0707 | 0.0534 | 0.0582 | 0.1077 | 0.392 |  |
| held_top_low | staircase | at least -0.3 V | -0.1563 | -0.1883 | -0.1803 | -0.1209 | 0.112 |  |
| held_top_high | staircase | at least 0 V | 0.6684 | 0.3863 | 0.5207 | 0.8682 | 0.386 |  |
| held_bridge_low | staircase | at least -0.3 V | 0.0955 | -0.0395 | 0.0988 | 0.0932 | 0.261 |  |
| held_bridge_high | staircase | at least 0 V | 0.8644 | 0.6535 | 0.695 | 1.063 | 0.653 |  |
| power_up_first_code | staircase | at most 3 LSB | 0 | 0 | 0 | 0 | 3 |  |
| sndr_nominal | sndr | at least 57 dB | 60.82 | 60.75 | 60.66 | 60.9 | 3.66 |  |
| latch_device_voltage_hot_typical | comparator | at most 0.1 V | 0.07315 |  |  |  | 0.0269 | 2 |
| latch_device_voltage_fast_low_supply | comparator | at most 0.1 V |  |  |  | 0.05487 | 0.0451 |  |
| comparator_device_voltage_hot_typical | comparator | at least 0 V | 0.02685 |  |  |  | 0.0269 | 2 |
| comparator_device_voltage_fast_low_supply | comparator | at least 0 V |  |  |  | 0.04181 | 0.0418 |  |

The goal power_total_mw, analog plus logic power, is 0.607 mW against
0.7 mW. The power run takes every register's activity from the logic
bench's VCD. Before, OpenSTA propagated it from the ports alone, which
gave 0.48 mW for a sequencer that drew 0.72 mW once its registers were
annotated; the weights, sums and divider now run on a gated clock
(doc/design_notes.rst, "Logic power estimate set by OpenSTA's propagated
register activity"). comparator_offset is the sigma of 30 samples at tt, in mV at the
converter input; comparator_offset_budget is the same sigma at the
comparator input, held to the plan's 4 mV. comparator_systematic_offset is
the offset with mismatch off, at the comparator input, resolved to the
search's 20 uV grid. comparator_noise is an estimate from .noise, since
ngspice has no periodic noise analysis. The rows with `_hot_typical` and
`_fast_low_supply` run at the range crossings where the first build failed
(85 C at both supply ends with the typical process, 1.62 V with the fast
process; see doc/crossings.rst).

### Model against transistors

The staircase run gives every conversion's effective input: the code of its
last trial plus the top-plate difference left at the last latch, referred to
the input through alpha x 2 vref / 1024. The model converts the same inputs
and gives the same figure from its own charge equations. The two lie within
0.11 LSB of each other over the eight levels (model_effective_input)
and within 0.11 LSB over the conversions that follow a full-scale
change of input and a reset (full_scale_switching), so the sampled charge,
the weights and the DAC residue of the model follow the transistors, and
the SNDR row rests on a model held to them. A whole code still differs by
one where the two effective inputs fall on either side of a code edge:
at the top level (972.8) the transistors read 973 and the model 972 at
ss_cold and ss_hot, whose effective inputs are 973.08 and 973.01 at
ss_cold (model_agreement at its 1 LSB limit there, 0 at tt and ff_hot).

### Power-up

The staircase run starts from power-up. vdd, vref and vcm_top ramp up from
0 V over 20 ns with no initial condition, rst_n is released 3 ns later, and
the input sits at 972.8 codes for the first two frames. The boost capacitors
of the sampling switches are empty in the first frame, so the sequencer
leaves that frame unmarked, and valid first rises at the end of the second.
The row power_up_first_code holds that first valid code within 3 LSB of the
staircase's own later conversion of 972.8. The datasheet's Operation section
gives the codes of both frames at each corner.

### Full-scale input changes and reset

After the eight levels the staircase run converts 1.3 and 1022.6 codes, so
the input changes by nearly full scale between consecutive samples, is
reset by rst_n at rise 8 of a conversion of 2.4, and converts 1021.7 from
the reset state. That last frame is the first after rst_n, so valid leaves
it out and the bench reads its code from data. Every node limit holds from
each sampling instant to the end of its frame, the power-up frames included
(rows held_top_low, held_top_high, held_bridge_low and held_bridge_high). While tracking, the top plates go further, because the
plates jump from the last trial's levels to the new input while top_reset
holds the top plates:

| Corner | Top plates while tracking | Top plates held | Bridge nodes held |
|---|---|---|---|
| tt | -0.533 to 1.263 V | -0.156 to 1.232 V | 0.095 to 1.036 V |
| ss_cold | -0.547 to 1.476 V | -0.188 to 1.334 V | -0.039 to 1.066 V |
| ss_hot | -0.555 to 1.389 V | -0.180 to 1.199 V | 0.099 to 1.025 V |
| ff_hot | -0.496 to 1.224 V | -0.121 to 1.212 V | 0.093 to 1.017 V |

The low values last about a nanosecond at the start of tracking, while the
top_reset switch, which is on, pulls the top plate back to vcm_top; the
sampling instant is 187 ns later.
In those kicks top_reset, which is on, sees more than vdd + 0.1 V between
its gate and the top plate (2.17 to 2.45 V for about a nanosecond after a
full-scale change, and up to 1.99 V at the start of a calibration frame,
printed by `hold`); no row holds top_reset while it is on. The row
top_reset_device_voltage holds each switch while it is off, from rise 3 to
the end of every frame.

### Stretch rows and margins

calibration_gain is a stretch row and misses: calibration raises the mean
SNDR by 1.66 to 2.41 dB a corner against 8 dB. The kit's MIM units match to
about 0.12%, so the reset weights already give nearly 10-bit performance
and calibration mainly lifts the draws with a large comparator offset. It
stands in signoff/pending and gates nothing. Further figures of the model
are in doc/sndr.rst, and the transistor calibration runs of `make cal` in
doc/calibration.rst.

The thinnest margins, and why they stand:

- model_agreement, exactly at its 1 LSB limit at ss_cold and ss_hot: at the
  top level (972.8) the transistors' effective input is 973.08 or 973.09 and
  the model's 973.01 or 973.00, on either side of the 973 code edge.
- device_voltage, 0.023 V at ss_cold: set by the bootstrapped switch's link
  devices, not by the plate drivers.
- comparator_device_voltage, 0.024 V at tt in the worst mismatch sample:
  set by the StrongARM output reset PMOS, gate to drain, at the reset edge.
- latch_overdrive, 0.027 V at ss_cold in the worst sample, and
  comparator_pair_headroom, 0.042 V at ff_hot in the worst sample: both
  follow the preamplifier's load V_GS, which pulls them in opposite
  directions.
- top_low_calibration: the lowest top plate in the 1r calibration pair,
  deeper since the plate drivers were balanced (doc/design_notes.rst,
  "Calibration-start dip deeper with faster plates").
- flow_slack_fast and flow_slack_slow: the flow repairs only until timing is
  met, with 0.1 ns of hold and 0.2 ns of setup margin asked of it.

The staircase codes at tt depend on the run: two of the eight levels (51.2
and 446.17) sit within about 0.2 LSB of a code edge (their effective inputs
are 50.88 and 445.92), so error_lsb has read 0.57, 0.71 or 1.14 LSB in runs
of the same circuit (see doc/design_notes.rst, "Staircase levels on a code
edge").

Planted faults, each caught in the CI run: `bootstrap_unboosted` (the boost
capacitor's bottom plates tied to vss) by the settling row,
`cdac_unit_wrong_bit` by LVS of the drawn array, `cdac_bridge_one_unit` (one
bridge unit on P, in the schematic and the layout) by the sndr_nominal row
through the model (47.5 to 47.9 dB at the four corners in a run before CI),
and `sequencer_uncentred` (the half-step centring removed from the weight
average) by the logic bench.

## CI time

The clean-clone `.ci/run` of commit 02838a6 (8 cores, empty HOME, the
locked limits beside it) took 13 min 30 s of wall time and 74 minutes of
CPU (4,370 s user and 99 s sys by `/usr/bin/time`), within the budget of
30 minutes on 8 cores and 120 minutes of CPU. By report.json of that run:

| Configuration | Check | Seconds |
|---|---|---|
| cdac | drc | 3.7 |
| cdac | lvs | 1.0 |
| cdac | pex | 1.0 |
| cdac | spec | 1.8 |
| cdac | faults | 1.4 |
| hogbit | spec | 709 |
| hogbit | faults | 23 |

The build and the unit tests (211 passed) took about a minute. The stock
flow on the sequencer is the longest bench (about 10 minutes of wall time
on its two threads), and each corner's staircase run, 13.6 frames long
with the two power-up frames, took about 5.5 minutes. The earlier
clean-clone run of commit d4c4406, on a machine of the same size, took
42 min 27 s and 239 minutes of CPU with 11.6 staircase frames. That commit
was not rerun here, so how much of the difference lies in the machine was
not measured. On 2 cores this run has not been timed.

`make tt` on a fresh clone of commit 66f138a ended with "14 benches at tt,
0 failed" after 13 min 23 s (41 minutes of CPU), within its 15 minutes.


## Reference inputs

Every testbench feeds vref and vcm_top through 100 ohm, like the other
inputs. The macro has no decoupling of its own on vref. Each plate settles
through the source resistance, and the vref pin dips by 0.10 to 0.17 V for
a nanosecond or two after the first MSB step, well before the latch fires.
A capacitor on the pin would only stretch that recovery to the source
resistance times its value.

The converter is specified with vref through 100 ohm. Through 2 kohm the
dac testbench's single 16-unit step still settles within 0.25 LSB, but
whole conversions fail, because vref sags over the later trials and the
codes shift. The `dac` testbench (extracted CDAC, the preamplifier and a
StrongARM on the top plates) steps the 16-unit capacitor once from rest and
reads dac_settling, the error at the first latch instant against the
settled value:

| Source resistance | tt | ss_hot |
|---|---|---|
| 2 kohm | 0.144 LSB | 0.185 LSB |
| 3 kohm | 0.50 LSB | 0.58 LSB |

The runs were

```
signoff sim signoff/hogbit.toml dac --corner tt --at reference_ohms=2000,3000
signoff sim signoff/hogbit.toml dac --corner ss_hot --at reference_ohms=2000,3000
```

The converter testbenches take the same `reference_ohms` parameter. Whole
conversions through 2 kohm fail at tt and ss_hot: the staircase levels and
full-scale inputs read other codes than through 100 ohm. In a conversion
the plates switch at every trial, one conversion after another, so the
reference's average current keeps vref low across the source resistance,
and it is still low at the latch instants of the first LSB-segment trials.
The single step of the dac testbench, from rest, does not show this.

## CDAC layout

The capacitor array is the one drawn block, because its ratios set the
linearity. `tools/draw_cdac.py` draws it with KLayout's Python module from
the kit's layers (met3 bottom plate, capm top plate, via3 up to met4). It is
a 16 x 16 grid of cap_mim_m3_1 units of 4 x 4 um, 102 x 102 um of units and
13,650 um2 with the bottom-plate collectors.

![CDAC array](doc/cdac_array.png)

The picture is written by `make layout`
(`$PYTHON_EXE tools/draw_cdac.py build/gds/cdac_array.gds --png doc/cdac_array.png`).

The outer ring of units is grounded dummies, with both plates on vss. The
MSB block takes columns 5 to 10 of rows 2 to 13. Its rows alternate between
the sides (P on rows 3, 5, 7, 8, 10 and 12), so both sides share the array's
centre. Each MSB capacitor of 2 units or more sits in point-symmetric pairs,
and P's 1 and 1r units are the two centre units of their rows, with N's one
row further out. The bridges and the four inner dummies sit at the row ends.
P's LSB segment and lift units fill columns 1 to 4 and row 1, and N's are
their point image in columns 11 to 14 and row 14.

Top plates are joined by met4 straps along each row and one spine per net.
The top_p and top_n spines run in 6 um channels either side of the MSB
block, and lsb_p and lsb_n beside the ring. Grounded met4 shields lie
between every P and N strap, and a grounded met4 and met3 wall between each
top-plate spine and the LSB units. The top plates end inside the array and
are labelled on their spines, so the level above reaches them from met5.
Each bottom-plate net has one met1 track per row, P leaving to the left and
N to the right, to met3 collectors outside the ring that carry the port
labels. Every track of a capacitor starts at the far end of its region, so
all of a capacitor's tracks have one length. LSB-segment and lift tracks run
only under their own segment, the ring and the collectors, and no track
reaches the other side's top-plate spine or straps.

`signoff/cdac.toml` runs DRC, LVS and Magic's capacitance extraction on the
array, and the `cdac` bench on the extracted netlist at tt, ss_cold and
ff_hot. The bench steps each bottom plate through 100 ohm with 2 ns edges
for the LSB-segment weights, and reads the wiring capacitances from AC
currents into probe sources. Figures from `signoff run signoff/cdac.toml`
(extracted, worst of the three corners):

| Row | Limit | Figure | Corner |
|---|---|---|---|
| lsb_weight (largest LSB-segment weight error, segment gain taken out) | at most 0.25 LSB | 0.034 LSB | ff_hot |
| top_ground (top plate to vss and substrate) | at most 60 fF | 43.2 fF | all |
| bridge_parasitic (bridge node, beyond the bridge and its segment) | at most 2 units | 1.39 units | ff_hot |
| top_coupling (top_p to top_n) | at most 2 fF | 1.26 fF | all |
| lsb_top_coupling (an LSB-segment or lift plate into a top plate) | at most 0.1 fF | 0.042 fF | all |
| lift_balance (lift_p into top_p less lift_n into top_n) | at most 0.1 fF | 0.015 fF | all |

signoff/cdac.toml includes no locked limits file, so these rows are the
project's own, taken from the plan's layout budgets. By report.json, DRC
takes 4 s, LVS 1 s, extraction 1 s and the layout fault 2 s. The planted fault `cdac_unit_wrong_bit` wires one unit of the 8-unit
capacitor to the 4-unit capacitor's track, and LVS reports 7 and 5 units
where the schematic has 8 and 4.

## Running it

`make` (target `all`) builds the xschem netlists, the sequencer libraries for
d_cosim, the CDAC layout and the model binaries (`make model`: the model
runner, its 1r-first build for `make cal`, and the logic bench).

The test command, which CI runs, is

```
make check
```

It builds everything from source, runs the unit tests (`pytest`) and then
`signoff run` whole on every configuration in `signoff/`. The open items are
listed in `signoff/pending`, which CI prints last.

The project needs the sign-off command `signoff`, which is installed on the
build machines with ngspice, xschem, Verilator, Icarus Verilog, Yosys,
OpenROAD with its flow scripts, Magic, Netgen, KLayout and the SKY130 kit.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

Other targets, none of them part of CI:

| Target | What it runs |
|---|---|
| `make tt` | every bench of `signoff/hogbit.toml` at the typical corner, side by side on the machine's cores (`CORES=N` to change), ending with each row's figure; a bench that crashed or printed no figure, or a missed row that is neither a stretch row nor on `signoff/pending`, makes it exit non-zero; logs in `build/tt/` |
| `make sndr SEEDS=20` | the `sndr` bench at every corner for that many mismatch draws, then the table of SNDR before and after calibration and the plots in `doc/` (see `doc/sndr.rst`) |
| `make cal CORNER=tt` | a full foreground calibration on transistors, one pair a weight, with the 1r-first sequencer, then a mid-scale conversion; each weight is printed beside its value from the drawn capacitances and from the model; `SEED=S` runs two mismatch draws of that seed (see `doc/calibration.rst`) |
| `make layout` | the CDAC drawing, `signoff run signoff/cdac.toml` and `doc/cdac_array.png` |
| `make -j5 crossings` | the shortest bench of each block at the range crossings of `benches/crossings.toml`; `tools/crossings_report.py` writes `doc/crossings.rst` from the logs |

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: bootstrap_switch, plate_driver, top_reset, cdac_array, preamp, strongarm |
| `spice/` | hand-written levels above them: comparator and hogbit_core |
| `rtl/` | the sequencer, its d_cosim wrapper and the real-number model hogbit_model |
| `benches/` | ngspice decks, the whole-converter command benches, the model runner and the logic bench (Verilator, and Icarus for the reset test) |
| `flow/` | the OpenROAD flow configuration, constraints and bench script for the sequencer |
| `hogbit/` | measurement and deck-writing code used by the benches: converter decks, the model's parameters, SNDR, flow reports |
| `tools/` | the CDAC layout script and the writers of the README's results table, doc/crossings.rst, the `make tt` summary and the `make sndr` table and plots |
| `tests/` | unit tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the signoff configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, range crossings, model SNDR, transistor calibration and their plots |
