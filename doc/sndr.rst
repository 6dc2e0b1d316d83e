SNDR of the converter model
===========================

SNDR after calibration is judged on the real-number model
(``rtl/hogbit_model.sv``), because 2,048 conversions plus a calibration on
transistors would take hours a draw. The model wraps the real sequencer and
solves the array's two charge equations on each side at every latch
instant. None of its parameters is typed in. For each corner and mismatch
seed, the ``sndr`` bench measures them in three ngspice decks that run
through signoff's header and netlist, writes them to ``model_params.txt`` in
its run folder, and then runs the model twice on the same 0 dBFS sine: once
with the reset weights and once after the full foreground calibration.

The sine is 2,048 conversions at bin 1,021 (about 0.499 of the sample rate)
with a differential peak of plus and minus vref, 1.5 V. The SNDR takes the
signal bin against every other bin except DC, with no window, since the
record is coherent. The bench prints ``sndr_db`` (calibrated), ``gain_db``
(calibrated less reset weights) and ``alpha``, and comment lines with the
reset-weight SNDR, the parameters and its CPU time.

Where the parameters come from
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Taken from
   * - ``top_s_bpk``, ``top_s_lift``, ``bridge_s_top``, ``bridge_s_bpk``,
       ``bridge_s_lift``
     - Every capacitor of the cdac_array netlist that the corner simulates,
       which is Magic's extraction of the drawn array. Each MIM unit has the
       value ngspice drew for it in the core deck (``show``), and wiring
       capacitors are summed per net pair.
   * - ``top_s_ground``, ``bridge_s_ground``
     - The array's own capacitance to fixed nets (vss, the substrate and the
       other side's nets), replaced by a fit: the charge equations must
       reproduce the top-plate and bridge-node moves of a unit step in the
       core deck, where the comparator, top_reset and the bootstrapped
       switches are attached.
   * - ``offset_v``
     - The offset bench's bisection, ``benches/offset_search.inc``, at the
       same seed. The comparator sets comp when top_p - top_n is above its
       flip point, and the model when top_p - top_n + offset_v is positive,
       so offset_v is the flip point with its sign turned.
   * - ``noise_v``
     - The noise bench's ``.noise`` runs on its own circuit: preamplifier
       noise over its gain, and the held latch's input noise up to
       1/(2 T_int), divided by the gain. T_int is timed in the offset deck
       at the comparator's own threshold.
   * - ``tau_s``
     - The exponential tail of the sampled error after a full-scale input
       step in the core deck, from 1% to 0.01% of the step, the slowest of
       five MSB plates.
   * - ``track_s``
     - sample rising to sample_top falling, over three cycles in the core
       deck.
   * - ``dac_residual``
     - The share of the first trial's top-plate step left at the latch
       instant in the core deck.

The core deck is ``hogbit_core`` itself with its controls from sources. It
starts in reset with one latch evaluation, which times the latch clock's
gates. The top plates and bridge nodes then float, and bit 7 (one MSB unit)
steps up on P and down on N while bit 0 (one LSB unit) steps down on P and
up on N. Tracking follows for three cycles with a full-scale input step,
then the sampling instant, and after 20 ns the first trial of a conversion.
Its bits and drive_en come from an XSPICE flop on clk_seq with a
clock-to-output delay of 2.67 ns (``CLOCK_TO_OUTPUT`` in ``hogbit/bench.py``,
the flow bench's worst at its slow Liberty corner). comp_en stays low in
that trial, as in the ``dac`` bench, so no latch kickback reaches the
settled value read 92 ns after the clock edge. The residual is read at the
clock's fall plus the latch-clock delay from the first evaluation.

The core deck keeps the whole core, although each parameter needs only a
few of its blocks, because ngspice draws every device's mismatch in netlist
order. A deck with fewer blocks draws new mismatch for the blocks it keeps.
As a check, a step deck with only the array, top_reset, the comparator, the
bootstrapped switches and the two stepped plate drivers matched the core's
fitted top-plate ground within 0.4 fF at tt without mismatch, but differed
by up to 5.6 fF (alpha by 0.25%) at seeds 1 to 3. tau_s also moves by a few
percent between draws.

The deck runs at trtol 7, like the converter decks, since ngspice would
drop it to 1 beside the XSPICE flop, and it uses the KLU solver. That
halves its CPU time. At trtol 7 ngspice would cross the latch clock's
first edge in one or two steps and put the latch-clock delay up to 0.3 ns
short, so the clock source carries a breakpoint every 100 ps for 1.5 ns
after the middle of its first fall. Against trtol 1, at tt and ff_hot
without mismatch and at seeds 1 to 3, alpha moves by less than 0.02%,
tau_s by up to 1.9% and dac_residual by up to 6.3e-6, and sndr_db by at
most 0.04 dB. Both figures depend on the 2 ns step ceiling by as much: at
ff_hot seed 2, 0.5 ns steps give a tau_s of 1.86 ns against 1.70 to 1.73 ns,
and a dac_residual of -7.3e-5 to -7.8e-5 against -6.7e-5 to -7.3e-5.

The offset deck stops each bisection trial 1 ns after the latch has
decided, and tries an end of the search range only when the search ends
on it. The noise deck takes the preamplifier and latch circuits of the
noise bench, which come first in that bench, so they keep their draws.

Each run checks the MIM draws. With ``MC_MM_SWITCH`` at 0 every unit must
equal its nominal value, and with it at 1 the units must spread. The kit's
``sw_mm_cmim`` of 4.7e-3 gives a 4 x 4 um unit a sigma of 0.12%, and the
256 units of a sample spread by 0.11 to 0.12%. That is a sixth of the 0.7%
that the plan and review R24 assumed, so the weights are close to their
design values even before calibration.

Typical values at tt (sample 1, extracted CDAC): the fitted top-plate ground
is 144 fF a side, of which 42 to 45 fF is the array's own and the rest the
comparator input and the switches, which gives alpha = 0.844. The bridge
node's fitted ground, 40.5 to 41.7 fF, is within the fit's resolution of the
array's own 41.1 to 41.2 fF. tau_s is 2.3 ns, set by top_reset pulling the
kicked top plates back rather than by the bootstrapped switch, and
dac_residual is -3e-5 (a slight overshoot).

Results
-------

The table comes from the commands of ``make sndr SEEDS=20``,
``signoff sim -j 2 signoff/hogbit.toml sndr --corner C --samples 20`` at
each corner (here the four corners side by side rather than in turn), and
then ``tools/sndr_report.py``, which also draws the two plots below. They
ran after the latch clock became one subcircuit (design notes, "Comparator
benches clocked unlike the core"), and the draws are those of the CI run.
Each sample took 11.3 to 16.9 s of CPU (median 14.1 s over the 80).

=======  ==============  =============  =============  ============  ============  =============  =============
Corner   Before, median  Before, worst  After, median  After, worst  Gain, median  Alpha, median  CPU s, median
=======  ==============  =============  =============  ============  ============  =============  =============
tt       58.96           55.19          60.99          60.65         2.10          0.8429         13.8
ss_cold  59.37           55.11          61.04          60.66         1.63          0.8640         13.9
ss_hot   59.29           55.27          60.97          60.73         1.66          0.8604         14.3
ff_hot   58.26           54.54          60.75          60.45         2.47          0.8162         14.1
=======  ==============  =============  =============  ============  ============  =============  =============

Before is the reset weights, after is the calibrated run of the same draw,
gain is their difference, and CPU is the whole bench a sample (three decks,
two model runs and Python), measured on the shared 8-core machine. Figures
are from the model with parameters from the extracted CDAC and the schematic
of every other block.

The same 80 draws were run again after the deck changes above (trtol 7 in
the core deck, the shorter offset search, the smaller noise deck). Every
median and worst in the table moved by at most 0.04 dB (the ss_hot gain
median, now 1.70 dB), and alpha by at most 0.0001. Those runs took 7.8 to
18.1 s of CPU a sample (median 12.6 s) on the shared machine, whose load
varied. Run back to back on draws 1 to 3 at tt and ff_hot, the old decks
took 16.8 s of ngspice CPU a draw and the new ones 8.7 s, median.

.. image:: sndr_spectrum.png

.. image:: sndr_histogram.png

Every draw meets the 57 dB row after calibration. The reset weights lose
most where the comparator offset is large (55.2 dB at tt in draw 1, with
9.7 mV at the comparator input): the offset shifts the codes of a 0 dBFS
sine into the clamp, and calibration removes it together with the
bridge-node gain. The gain is far from the 8 dB stretch row, as review R10
expected, and smaller than R24's 3.5 dB because the MIM units match six
times better than assumed there.

The planted fault ``cdac_bridge_one_unit`` leaves one bridge unit on P
(``tests/faults/cdac_bridge_one_unit.patch``) and puts the other between
top_p and vss, in the schematic and in the layout. On a patched copy,
``signoff sim signoff/hogbit.toml sndr --corner tt --samples 3``, run
before the last comparator and clock changes, read 48.1 to 49.0 dB after
calibration and 41.8 to 41.9 dB with reset weights,
so the sndr row fails at its first corner. The extracted bridge_p_top is
36.4 fF against 73.4 fF on N, and the calibration measures the 16-unit
weight as 783 LSB-segment steps, against 518 in draw 1 of the sound array.

What the model leaves out
-------------------------

The model has no latch kickback, no charge injection at the sampling
instant, and no slewing while tracking. Only the last is seen in the core
deck: after a full-scale step the top plates slew through top_reset for
about 60 ns at ss_cold, and the error left at the sampling instant is
0.0001 LSB at tt and 0.0044 LSB at ff_hot (first draw of each corner in the
run above). Kickback and injection were not measured for the model. The
comparator noise is the ``.noise`` estimate, since ngspice has no periodic
noise analysis. The calibration in the model runs on the real sequencer,
so its averaging and rounding are those of the logic.

The staircase bench runs the same model, with reset weights, on its eight
levels at the staircase's own corner and seed, and prints the largest code
difference as ``agree_lsb`` (row model_agreement). In the CI run of
commit 4dc4d01 (extracted CDAC) the model gave 972 against the
transistors' 973 at level 972.8 at every corner, and at ss_hot also 578
against 577 at level 577.83; every other level agreed, so agree_lsb is
1 LSB, at the row's limit. With the reset weights every code
is a whole number, and the model's 972 is the ideal code of that level.
The model and its parameter decks add about 10 s of CPU to the staircase's
five minutes a corner.
