# Hogbit

Hogbit is a 10-bit, 1 MS/s fully differential SAR ADC hard macro on SKY130
(1.8 V devices) for industrial instrumentation front ends such as bridges and
thermocouples. The input is sampled through bootstrapped switches onto the
bottom plates of the MSB segment of a two-segment MIM capacitor DAC. A
PMOS-input preamplifier and a StrongARM latch compare the two top plates, and
a SystemVerilog sequencer runs the binary search and a foreground calibration
that measures each MSB-segment weight with the already calibrated lower
array. Its main figure is SNDR after calibration.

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

Every figure below comes from the `signoff run` of `make check` on a clean
clone (8 cores), with each analog block as transistors from its schematic,
except the two rows that name the extracted CDAC. Those ran with the drawn
array's capacitance extraction, by `signoff sim` one corner at a time, and
not yet in a whole CI run. Every bench that holds the array (settle, dac,
aperture, hold and the whole-converter benches) now simulates its
extraction; of those only staircase, msb_weight and hold at tt have been
rerun, and the other figures below predate the drawn array. Corner figures
are the worst of tt, ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and
ff_hot (1.98 V, 85 C).

| Row | Limit | Figure | Corner | View | Run | Status |
|---|---|---|---|---|---|---|
| staircase_typical | at most 2 LSB | 1.14 LSB (0.57 LSB before the array was drawn) | tt | extracted CDAC | staircase | met |
| staircase_corners | at most 3 LSB | 1.14 LSB | tt, ff_hot | extracted CDAC | staircase | met |
| msb_weight | at most 1 LSB | 0.67 LSB | ss_hot | extracted CDAC | msb_weight | met |
| settling | at most 0.25 LSB | 0.0046 LSB | ff_hot | schematic | settle | met |
| comparator_noise | at most 0.25 LSB rms | 0.168 LSB rms | ff_hot | schematic, estimate from .noise | noise | met |
| comparator_noise_stretch | at most 0.18 LSB rms | 0.168 LSB rms | ff_hot | schematic, estimate from .noise | noise | met (stretch) |
| comparator_offset | stretch, no limit | sigma 2.92 mV | tt, 30 samples | schematic | offset | printed |
| power_analog | at most 0.7 mW | 0.115 mW | tt | schematic | staircase | met |
| power_logic | at most 0.7 mW | none | | | flow | pending, flow not built |
| power_total_mw (goal) | at most 0.7 mW | none | | | staircase, flow | pending, flow not built |
| sndr | at least 57 dB | none | | model | sndr | pending, model not built |
| calibration_gain | stretch, at least 8 dB | none | | model | sndr | pending, model not built |
| model_agreement | at most 1 LSB | none | | model against schematic | staircase | pending, model not built |
| logic_bench, logic_reset | 0 | none | | | logic | pending, not built |
| flow_slack_slow, flow_slack_fast, flow_violations | slack at least 0, no violation | none | | | flow | pending, not built |

The project's own rows, from the plan's budgets and the review cases:

| Row | Limit | Figure | Corner | Run | Status |
|---|---|---|---|---|---|
| aperture | at most 1 LSB | 0 LSB | all | aperture | met |
| switch_turn_off | at most 0.5 ns | 0.29 ns | ss_hot | stress | met |
| device_voltage | margin at least 0 V | 0.023 V | ss_cold | stress | met |
| dac_settling | at most 0.25 LSB | 0.171 LSB | ss_hot | dac | met |
| bridge_low_conversion | at least -0.3 V | -0.10 V | ss_cold | dac | met |
| bridge_low_calibration | at least -0.3 V | -0.095 V | tt | hold | met |
| hold_1r_weight | at most 1 LSB | 0.87 LSB | ss_hot | hold | met |
| top_low_conversion | at least -0.3 V | -0.169 V | ss_cold | hold | met |
| top_low_calibration | at least -0.3 V | -0.211 V | ss_hot | hold | met |
| bridge_high_calibration | margin to vdd + 0.1 V at least 0 V | 0.67 V | ss_hot | hold | met |
| comparator_pair_headroom | at least 0.05 V | 0.070 V | ff_hot | comparator | met |
| comparator_tail_headroom | at least 0.05 V | 0.150 V | ss_cold | comparator | met |
| latch_overdrive | at least 0.15 V | 0.164 V | ss_cold | comparator | met |
| preamp_gain | at least 3 | 3.42 | ff_hot | comparator | met |
| decision_time | at most 15 ns | 5.5 ns | ss_cold | comparator | met |
| comp_held, comparator_decisions | 0 | 0 | all | comparator | met |
| comparator_memory | at most 0.1 mV | 0.0073 mV | ss_cold | memory | met |
| latch_device_voltage | at most 0.1 V above vdd | 0.176 V | ff_hot | comparator | missed, pending |

The rows of the plate drivers and the reference path (device_voltage,
dac_settling, bridge_low_conversion, the five hold rows, aperture at tt and
ss_cold, the staircase at tt and ss_cold, and msb_weight at tt, 0.50 LSB as
before) were rerun after the plate-driver change with `signoff sim`, one
bench and corner at a time, and not yet in a whole run. The staircase at tt now reads 0.71 LSB, because the
level at 446.17 converts to 445 where it converted to 446 before. That level
and the one at 51.2 sit within about 0.2 LSB of a code edge and follow the
deck's time step (see the design notes). At ss_cold the staircase still
reads 0.57 LSB.

## Reference inputs

Every testbench feeds vref and vcm_top through 100 ohm, like the other
inputs. The macro has no decoupling of its own on vref. Each plate settles
through the source resistance, and the vref pin dips by 0.10 to 0.17 V for
a nanosecond or two after the first MSB step, well before the latch fires.
A capacitor on the pin would only stretch that recovery to the source
resistance times its value.

The macro tolerates a reference source resistance of 2 kohm. The `dac`
testbench (extracted CDAC, the preamplifier and a StrongARM on the top
plates) holds dac_settling, 0.25 LSB within 31 ns, up to 2 kohm:

| Source resistance | tt | ss_hot |
|---|---|---|
| 2 kohm | 0.144 LSB | 0.185 LSB |
| 3 kohm | 0.50 LSB | 0.58 LSB |

The runs were

```
signoff sim signoff/hogbit.toml dac --corner tt --at reference_ohms=2000,3000
signoff sim signoff/hogbit.toml dac --corner ss_hot --at reference_ohms=2000,3000
```

The converter testbenches take the same `reference_ohms` parameter, but
none has been run above 100 ohm yet.

The planted fault `bootstrap_unboosted` (the boost capacitor's bottom plates
tied to vss) is caught by the settling row at every corner.

The whole CI run took 14 minutes on 8 cores (92 minutes of CPU): the `spec`
check took 756 s and `faults` 11 s by report.json, and the build and unit
tests about a minute. That is within the 30-minute aim. It was not run on 2
cores; spread evenly, 92 minutes of CPU would take about 50 minutes there,
within 100. The longest runs are the staircase (about 9 minutes a corner
while the other benches share the machine, over the plan's 6-minute
budget), then aperture, msb_weight and hold at 3 to 4 minutes a corner.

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

By report.json, DRC takes 4 s, LVS 1 s, extraction 1 s and the layout fault
2 s. The planted fault `cdac_unit_wrong_bit` wires one unit of the 8-unit
capacitor to the 4-unit capacitor's track, and LVS reports 7 and 5 units
where the schematic has 8 and 4.

## Running it

`make tt` builds the netlists, the sequencer libraries and the CDAC layout,
then runs every bench of `signoff/hogbit.toml` at the typical corner, one
after the other, and ends with each row's figure. A row whose part is not
built yet (it stands in `signoff/pending`, such as model_agreement) is
reported as not measured yet; a bench that crashed or printed no figure is
reported as failed, and the target then exits non-zero. The logs are in
`build/tt/`. On a fresh clone it ran all eleven benches in 13.5 minutes
(21 minutes of CPU) on the 8-core build machine.

The test command, which CI runs, is

```
make check
```

It builds everything from source, runs the unit tests (`pytest`) and then
`signoff run` whole on every configuration in `signoff/`. The open items are
listed in `signoff/pending`, which CI prints last.

The project needs the sign-off command `signoff`, which is installed on the
build machines with ngspice, xschem, Verilator and the SKY130 kit. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list.

`make layout` draws the CDAC array into `build/gds/`, runs
`signoff run signoff/cdac.toml` and redraws `doc/cdac_array.png`.
`make -j2 crossings` runs the shortest bench of each block at the range
crossings of `benches/crossings.toml` (not part of CI), and
`tools/crossings_report.py` writes `doc/crossings.rst` from its logs.
`make cal CORNER=...` and `make sndr SEEDS=20` are not built yet and stop
with a message.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: bootstrap_switch, plate_driver, top_reset, cdac_array, preamp, strongarm |
| `spice/` | hand-written levels above them: comparator and hogbit_core |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks and the whole-converter command benches |
| `hogbit/` | measurement and deck-writing code used by the benches |
| `tools/` | the CDAC layout script and the writers of the README's results table, doc/crossings.rst and the `make tt` summary |
| `tests/` | unit tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, range crossings and the layout picture |
