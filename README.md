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

RESULTS_TABLE

## Running it

`make tt` builds the netlists and the sequencer library and runs every bench
at the typical corner. The test command, which CI runs, is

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

`make cal CORNER=...`, `make layout` and `make sndr SEEDS=20` are not built
yet and stop with a message.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: bootstrap_switch, plate_driver, top_reset, cdac_array, preamp, strongarm |
| `spice/` | hand-written levels above them: comparator and hogbit_core |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks and the whole-converter command benches |
| `hogbit/` | measurement and deck-writing code used by the benches |
| `tools/` | the generator of `xschem/cdac_array.sch` |
| `tests/` | unit tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
