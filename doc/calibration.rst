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

The runs below were made on commit 3438aa4, after the plate drivers were
balanced (design notes, "Top plate kicked above vdd at the second trial")
and the converter decks moved to reltol 1e-4, with ``make cal CORNER=tt``
and ``make cal CORNER=tt SEED=1`` (two mismatch draws of seed 1, plus the
nominal circuit, which gave the same figures as the first command). The
run of draw 10002 was stopped before it finished, to free the machine for
CI, and ``make cal CORNER=ss_cold`` was not repeated; the ss_cold row
below is from the circuit before these changes.

Draw 10001 of seed 1 was chosen earlier for its converter offset of -4
calibration steps (-5.86 mV at the input, 1.5 sigma of the offset bench).
The new plate drivers and the extra gate on drive_en come ahead of the
comparator in the netlist, and ngspice draws each device's mismatch in
netlist order, so the same draw now gives the comparator another offset:
its 1r pair reads c_up 31 and c_down 33, an offset of -1 step. The R16 check
(mid-scale within 1 LSB of 512 after calibrating a large offset) therefore
rests on the logic bench around the model, and on the earlier transistor
run of this draw described under "Earlier runs"; a new high-offset draw was
not searched for.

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
     - 0.151
     - 0.091
     - 0
     - 511.75
   * - tt, seed 1, draw 10001
     - 0.012
     - -0.171
     - 0.076
     - 0.004
     - -0.128
     - 0.207
     - -1
     - 511.25
   * - ss_cold, nominal (earlier circuit)
     - -0.236
     - 0.007
     - 0.015
     - 0.005
     - 0.164
     - 0.045
     - 0
     - 511.75

Every scaled weight is within 0.25 LSB of the netlist, and both mid-scale
codes of this run are within 0.75 LSB of 512, within the 1 LSB that the
run asks (row calibrated_midscale of ``benches/cal.toml``). The model,
given the same parameters, reads 511.50 for the nominal circuit and 511.25
for draw 10001.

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
     - 129.99
     - 131.50
   * - 8
     - 261.25
     - 261.75
     - 262.00
     - 259.81
     - 262.75
   * - 16
     - 522.25
     - 523.25
     - 523.25
     - 519.08
     - 524.50

The measured and modelled raw weights run above the netlist by an amount
that roughly doubles from one capacitor to the next, 4.4 steps on the
16-unit capacitor. Each weight is measured against the sum of the ones
below it, so it carries their excess as well as its own, and the scaling
to 1024 removes what is common to all six. The model, with its seeded
comparator noise, reads up to one step higher than the transistors. A
nominal run took about 24 minutes of one core on the shared machine.

Earlier runs
------------

Before the plate-driver balance the same runs read, for draw 10001,
c_up 28 and c_down 36 on the 1r unit (-4 steps of offset), a mid-scale
code of 511.75 and every scaled weight within 0.34 LSB of the netlist; that
was the transistor check of R16 with a large offset. Before the StrongARM's output capacitors, the clkbuf_8 on the sequencer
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
