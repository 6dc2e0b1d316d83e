Calibration on transistors
==========================

The foreground calibration runs in CI only in the model, because a
transistor run of the product's 16 pairs a weight would take hours.
``make cal CORNER=...`` runs the whole calibration once on transistors at
one corner: the 1r-first sequencer with one up/down pair a weight
(``CAL_FIRST = 0``, ``CAL_PAIRS_LOG2 = 0``) in d_cosim around the whole
converter, 31 frames of 1 us. Frames 1 to 12 are the six pairs, the
sequencer's divider rescales the weights in frames 13 to 28, and the
conversions after that read a mid-scale input (zero differential) with the
new weights. The bench is ``benches/cal.py`` in ``benches/cal.toml``, which
includes the main configuration, so it runs on the same netlists as CI: the
CDAC extracted from its drawn layout, the other blocks from their
schematics.

For each weight the bench prints the two search codes read from the DAC
bits, the weight that the sequencer computes from them, and beside it two
references:

* netlist: the weight from the array's charge equations with the
  capacitances that ngspice drew for this run (each MIM unit's own draw,
  the extraction's wiring capacitors, and the top-plate and bridge-node
  ground fitted to a unit step of the core), in LSB-segment steps;
* model: the weight that the real-number model's calibration measures with
  the same build of the sequencer and the parameters of this corner and
  draw (``sndr`` bench's decks).

Because the divider scales the six weights to 1024 codes, only their
ratios matter, so ``weightK_error_lsb`` compares the measured and netlist
weights after each set is scaled to sum to 1024. With one pair a weight,
each search result is quantised to the smallest lower weight, and each
weight is measured against the ones below it, so a raw weight can sit
several steps from the netlist value while the scaled error stays small.

Runs
----

All three were run on the same commit with
``make cal CORNER=tt``, ``make cal CORNER=ss_cold`` and
``make cal CORNER=tt SEED=1`` (two mismatch draws of seed 1, plus the
nominal circuit). Draw 10001 of seed 1 was picked for its converter offset
of -4 calibration steps, -5.86 mV at the input, which was 1.7 times the
offset bench's sigma of 3.43 mV then, and is 1.5 times its 3.90 mV since
the offset bench takes the core's latch clock (design notes, "Comparator
benches clocked unlike the core"). The runs came before the latch clock
became one subcircuit, which leaves the core's devices and their order, and
so its mismatch draws, as they were. It was found with the bench's 1r pair
alone (``signoff sim benches/cal.toml cal_offset --corner tt --samples 2
--seed S`` for S = 1, 2 and 4). The model's offset of the same draw differs,
because its offset deck draws the comparator's mismatch in a smaller
circuit.

Scaled weight errors, measured against netlist, in LSB:

.. list-table::
   :header-rows: 1

   * - Run
     - 1r
     - 1
     - 2
     - 4
     - 8
     - 16
     - Offset, steps
     - Mid-scale code
   * - tt, nominal
     - -0.240
     - 0.003
     - 0.008
     - -0.013
     - -0.094
     - 0.335
     - 0
     - 512.00
   * - ss_cold, nominal
     - -0.236
     - 0.007
     - 0.015
     - 0.005
     - 0.164
     - 0.045
     - 0
     - 511.75
   * - tt, seed 1, draw 10001
     - 0.172
     - -0.051
     - -0.057
     - -0.148
     - -0.153
     - 0.237
     - -4
     - 511.75
   * - tt, seed 1, draw 10002
     - -0.234
     - 0.028
     - -0.023
     - 0.127
     - 0.160
     - -0.058
     - 0
     - 511.50

Every scaled weight is within 0.34 LSB of the netlist, and every mid-scale
code is within 0.5 LSB of 512, within the 1 LSB that the run asks. Draw
10001 shows that the offset is taken out with the right weight (review
R16): its searches read c_up 28 and c_down 36 on the 1r unit, and its
mid-scale code is 511.75.

Raw weights of the tt nominal run, in LSB-segment steps:

.. list-table::
   :header-rows: 1

   * - Capacitor
     - c_up
     - c_down
     - Measured
     - Netlist
     - Model
   * - 1r
     - 32.00
     - 32.00
     - 32.50
     - 32.49
     - 32.50
   * - 1
     - 32.00
     - 32.50
     - 32.75
     - 32.49
     - 33.00
   * - 2
     - 64.75
     - 65.25
     - 65.50
     - 64.98
     - 65.75
   * - 4
     - 130.25
     - 130.75
     - 131.00
     - 130.00
     - 131.50
   * - 8
     - 261.25
     - 261.25
     - 261.75
     - 259.81
     - 262.75
   * - 16
     - 523.00
     - 523.00
     - 523.50
     - 519.09
     - 524.50

The measured and modelled raw weights run above the netlist by an amount
that roughly doubles from one capacitor to the next, 4.4 steps on the
16-unit capacitor. Each weight is measured against the sum of the ones
below it, so it carries their excess as well as its own, and the scaling
to 1024 removes what is common to all six. The model, with its seeded
comparator noise, reads up to one step higher than the transistors. A
nominal run takes about 17 minutes of one core.

Earlier runs
------------

Before the StrongARM's output capacitors, the clkbuf_8 on the sequencer
clock and the 2.67 ns clock-to-output delay went in, the same bench ran
once at tt without the model column (``signoff sim benches/cal.toml cal
--corner tt --samples 0``). Its raw weights were 32.50, 32.75, 65.25,
130.75, 261.50 and 522.25 steps and its mid-scale code 511.75. That run
compared them with netlist weights counted in unit capacitors rather than
LSB-segment steps, which showed a false error of 27 steps on the 16-unit
capacitor; the bench now scales the netlist weights so that the LSB
segment counts 47 steps. The 1r pair alone, run on eight draws of that
circuit (seeds 1 to 4), gave offsets of -2.5 to +4 steps; the largest,
+4 steps in draw 30002, belonged to a circuit that the later changes
replaced, so the high-offset run was made on the draw found afterwards.
