Design notes
============

Failures met while building the converter, each with its cause and the fix.
Figures name the run that made them and come from the schematic unless they
say otherwise.

Converter and sequencer
-----------------------

LSB residue overflowed the LSB segment
   With the LSB segment left at its 23-unit start code during the MSB
   decisions, the residue after decision 6 spans 23 to 55 units, past the
   segment's 47. The segment now parks at 8 units (``LSB_PARK``) from rise 4
   to the first LSB trial, so the residue lands between 8 and 40 units and
   the redundancy covers errors of either sign. The 23-unit start code is
   still what the bridge nodes are reset against, which keeps them between
   -0.06 and 1.06 V for every LSB code.

Calibration offset in the wrong units
   The plan added the measured offset to the code directly. The offset is
   measured in frames that move one side only, while a conversion moves both
   sides, so it enters the code as half its measured value, and the 23-unit
   start code is subtracted with it. ``tests/test_sequencer.py`` holds a
   mid-scale input at 512 with offsets of both signs.

Bridge ratio undone by rescaling
   Rescaling only the six MSB weights to a 1024 sum returned the bridge ratio
   to its uncalibrated value. The sequencer rescales the LSB weights and the
   offset by the same factor, with one shared divider.

Bridge node below ground in 1r calibration frames
   Searching 32 units down from an all-high LSB segment pulls a bridge node
   to -0.41 V on the way. Eight of the 15 dummy units on each bridge node now
   go to vref at rise 4 of every calibration frame, lifting both nodes by
   0.19 V. The same eight units on both sides cancel in the difference.

One sampling switch could not serve six plates
   The plan drew one bootstrapped switch a side onto the MSB bottom plates,
   but each plate has its own driver in conversion, so one switch would short
   the plates together. ``bootstrap_switch`` now has one boosted gate and six
   switches, sized 5, 2.5, 1.3, 0.65, 0.42 and 0.42 um to their plates.

Sequencer never reset in ngspice
   The sequencer's flops reset on the falling edge of ``rst_n``. A reset
   source that is low from time zero gives Verilator no edge, so every weight
   stayed at zero and the first staircase read all zeros. The benches now
   pulse ``rst_n`` high, low and high again.

Output vector wider than 32 bits
   ngspice's Verilator shim tests output bits with an ``int`` mask, so a
   43-bit output vector came out as zeros. The d_cosim wrapper now has two
   output vectors of 29 and 14 bits. vlnggen orders them itself, so the
   Makefile checks the order after every build.

Staircase too slow
   The first staircase deck asked for a 0.2 ns print step, which ngspice also
   takes as its largest time step, and ran for 8 minutes of CPU at tt. A 2 ns
   print step leaves the step to the truncation-error control and runs in
   about 6 minutes.
