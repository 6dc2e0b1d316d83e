Hogbit datasheet
================

Hogbit is a 10-bit, 1 MS/s fully differential SAR ADC hard macro on SKY130
with 1.8 V devices, made for the bridge and thermocouple front ends of
industrial instrumentation chips. The input is sampled through two
bootstrapped switches onto the bottom plates of the MSB segment of a
two-segment MIM capacitor DAC. A PMOS-input preamplifier and a StrongARM
latch compare the two top plates, and a SystemVerilog sequencer runs the
binary search. A foreground calibration measures each of the six MSB-segment
weights against the already calibrated lower array, from the smallest
upward, and the sequencer builds every output code from the measured
weights, less the measured offset, scaled so that full scale spans 1024
codes.

Every figure below names the run that made it and says whether it comes
from the real-number model, from transistors with the schematic of each
block, or from transistors with the CDAC array extracted from its drawn
layout (the other blocks are schematics in every transistor run). None of
the figures is from silicon.

Key figures
-----------

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 36

   * - Parameter
     - Value
     - Unit
     - Source
   * - Resolution
     - 10 (12-bit output, two fractional bits)
     - bit
     -
   * - Sample rate
     - 1
     - MS/s
     - 16 MHz clock, 16 cycles a conversion
   * - Input range
     - plus and minus 1.5 (differential), 0.75 common mode
     - V
     - vref = 1.5 V; 1 LSB is 2.93 mV
   * - SNDR after calibration, 0 dBFS near Nyquist, worst of 20 draws a corner
     - 60.45 (ff_hot)
     - dB
     - model, sndr bench in the CI run of the code of commit 6a6255f
   * - SNDR after calibration, median of 20 draws a corner
     - 60.75 to 61.04
     - dB
     - model, ``make sndr SEEDS=20`` (the same draws)
   * - SNDR with the reset weights, median of 20 draws a corner
     - 58.26 to 59.37
     - dB
     - model, ``make sndr SEEDS=20``
   * - Staircase error after an endpoint fit, eight levels over 90% of full scale
     - 0.57
     - LSB
     - CI run of the code of commit 6a6255f, transistors, extracted CDAC, worst corner
   * - Model against transistors on the staircase
     - 1
     - LSB
     - CI run of the code of commit 6a6255f, tt
   * - Comparator noise referred to the input (.noise estimate)
     - 0.138
     - LSB rms
     - CI run of the code of commit 6a6255f, worst corner
   * - Comparator offset referred to the input, sigma of 30 draws (untrimmed; calibrated out)
     - 3.90
     - mV
     - CI run of the code of commit 6a6255f, tt
   * - Sampled input error 187 ns after a full-scale step
     - 0.0046
     - LSB
     - CI run of the code of commit 6a6255f, worst corner
   * - Analog power (supply and references) at 1 MS/s
     - 0.121
     - mW
     - CI run of the code of commit 6a6255f, tt, staircase
   * - Logic power at 16 MHz
     - 0.48
     - mW
     - CI run of the code of commit f6c33c9, flow bench, tt Liberty
   * - Total power
     - 0.61
     - mW
     - analog power of the same run (0.124 mW) plus the logic
   * - First valid code after rst_n is released
     - 32
     - clock cycles
     - the first frame after rst_n is not marked valid (Operation)
   * - Calibration time
     - about 209
     - us
     - 6 weights x 16 up/down pairs of 1 us frames, then 256 cycles of rescaling
   * - Supply
     - 1.62 to 1.98
     - V
     -
   * - Temperature
     - -40 to 85
     - C
     -
   * - Reference source resistance
     - 100
     - ohm
     - every converter testbench; whole conversions through 2 kohm fail

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vref
     - input
     - 1.5 V bottom-plate reference
   * - vcm_top
     - input
     - 0.5 V top-plate common mode
   * - vinp, vinn
     - input
     - analog input, 0.75 V common mode, each 0 to 1.5 V
   * - clk
     - input
     - 16 MHz, 16 cycles a conversion
   * - rst_n
     - input
     - asynchronous reset, active low; assert it at power-up
   * - cal_start
     - input
     - starts the foreground calibration
   * - data[11:0]
     - output
     - code with ten integer and two fractional bits, clamped to 0 to 1023.75
   * - valid
     - output
     - high for one cycle when a conversion ends, except the first after
       rst_n
   * - cal_busy
     - output
     - high while calibrating

Operation
---------

A conversion takes 16 clock cycles. The inputs are tracked for three
cycles while the top plates are held at vcm_top, and the sampling instant is
the fall of the top-plate reset at rise 3. The bootstrapped switches open
about 1 ns later, so an input step after the sampling instant never reaches
the held charge. Twelve decisions follow, one a cycle, with the latch
evaluating while clk is low. The decisions run over the MSB segment (16, 8,
4, 2, 1 and a redundant 1 unit, each unit 32 LSB) and then the LSB segment
behind its 2-unit bridge (16, a redundant 16, 8, 4, 2 and 1 LSB). While the
MSB decisions run, the LSB segment parks at 8 units, so either redundant
capacitor can correct an earlier error of either sign. At the next rise 0
the code goes to data and valid pulses for one cycle.

The code is the sum of the weights of the kept decisions, plus half the
measured offset, less the 23-unit start code of the LSB segment. With the
reset weights (after rst_n) the design values are used and the offset is
zero.

rst_n must be asserted at power-up. While it is low, the top plates are held
at vcm_top, the sampling switches track the input, the weights return to
their design values, and a calibration in progress is abandoned. The first
frame starts at the first clock rise after rst_n is released. The boost
capacitors of the sampling switches charge only while the switches are open,
so after power-up that first frame samples with empty capacitors. Its code
goes to data at the end of the frame, but valid stays low, and the
capacitors charge while that frame converts. The first valid code comes at
the 32nd clock rise after the release, 2 us at 16 MHz, and the same holds
after a reset with the supply up. In the staircase testbench (transistors,
extracted CDAC, in the four corner runs of
``signoff sim signoff/hogbit.toml staircase`` on the code of commit 0faed45),
the supplies ramp up from 0 V in 20 ns and rst_n is released 3 ns later,
with the input at 972.8 codes. The unmarked first frame read 757 (tt), 664
(ss_cold), 729 (ss_hot) and 888 (ff_hot), and the first valid code read 973
at every corner, as did a later conversion of the same input. With rst_n
held 5 us or 20 us after the ramp at ss_cold, the first two valid codes also
read 973 (a run of the same deck outside CI).

Calibration is started by a pulse on cal_start and takes about 209 us, during
which valid stays low and cal_busy is high. For each MSB capacitor, from
the redundant 1r unit up to the 16-unit capacitor, the sequencer runs 16
pairs of frames. In the up frame the P side switches the capacitor high and
a binary search over the lower capacitors of the same side brings the top
plates back to balance; the down frame does the same on the N side. The
weight is the mean of the two searches plus half a step, and the offset is
half their difference, measured in the first weight's pairs. At the end a
divider scales the six weights, the LSB unit and the offset so that the
MSB weights sum to 1024 codes.

Performance
-----------

Transistor figures from the CI run of the code of commit 6a6255f, with the CDAC
extracted from its layout and every other block from its schematic, at the
four corners of the specification: tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). Mismatch rows are
the worst of five fixed-seed samples.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Limit
   * - Staircase error after an endpoint fit, LSB
     - 0.57
     - 0.57
     - 0.57
     - 0.57
     - 2 (tt), 3
   * - MSB weight from one up/down pair against the netlist, LSB
     - 0.70
     - 0.14
     - 0.14
     - 0.73
     - 1
   * - Sampled input error 187 ns after a full-scale step, LSB
     - 0.00005
     - 0.00005
     - 0.0002
     - 0.0046
     - 0.25
   * - Comparator noise at the input (.noise estimate), LSB rms
     - 0.096
     - 0.074
     - 0.102
     - 0.138
     - 0.25
   * - DAC error at the latch instant after the 16-unit step, LSB
     - 0.014
     - 0.002
     - 0.088
     - 0.036
     - 0.25
   * - Decision time for 0.25 LSB, worst sample, ns
     - 4.84
     - 8.29
     - 7.23
     - 3.74
     - 15
   * - Preamplifier gain, worst sample
     - 4.80
     - 4.89
     - 4.66
     - 4.08
     - 3
   * - Model SNDR after calibration, worst of 20 draws, dB
     - 60.65
     - 60.66
     - 60.73
     - 60.45
     - 57

Power at 1 MS/s and tt is 0.121 mW from vdd, vref and vcm_top during the
staircase. The sequencer draws 0.48 mW at 16 MHz by the flow's power
report at the typical Liberty corner (CI run of the code of commit
f6c33c9), with the activity of every register taken from the logic bench's
calibration and full-scale sine. The weights, sums and divider run on a
clock gated off outside the ends of calibration frames and the final
rescaling, so the flops take 0.10 mW, the clock tree 0.08 mW and the
combinational logic 0.30 mW. The sequencer meets timing at
the kit's slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners with a 5% derate, with 0.46 ns and 0.15 ns of slack, and its DAC
bits arrive 2.44 ns after the clock at the slow corner, against 3 ns
(same run).
Comparator offset is 3.90 mV sigma at the input (30 samples at tt),
untrimmed; the calibration measures it and takes it out of every code.

Model SNDR
~~~~~~~~~~

SNDR is judged on the real-number model (``rtl/hogbit_model.sv``), which
wraps the real sequencer and solves the array's charge equations on each
side at every latch instant. Its capacitances, offset, noise, settling and
DAC residual are measured for each corner and mismatch draw by ngspice
decks that run on the same netlists as the transistor benches, so each of
the 80 draws is a different circuit (see ``doc/sndr.rst``). The spectrum is
the calibrated model at tt, draw 1; the histogram holds all 80 draws before
and after calibration.

.. image:: sndr_spectrum.png

.. image:: sndr_histogram.png

Calibration on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make cal`` runs the whole calibration once on transistors, one pair a
weight with the 1r-first sequencer, and then converts a mid-scale input
(``doc/calibration.rst``). At tt, at ss_cold, and at tt in a mismatch draw
with a converter offset of -5.86 mV (1.7 sigma), each of the six weights,
scaled with the others to 1024 codes, was within 0.34 LSB of its value
from the drawn capacitances, and the mid-scale input read between 511.50
and 512.00.

Layout
------

The CDAC array is the one block that is drawn: 256 units of 4 x 4 um in a
16 x 16 grid, 102 x 102 um of units and 13,650 um2 with the bottom-plate
collectors. P and N rows interleave about one centroid, each MSB capacitor
of 2 units or more sits in point-symmetric pairs, and a ring of grounded
dummies surrounds the active units. It passes DRC and LVS in
``signoff run signoff/cdac.toml``, and every transistor bench simulates
Magic's capacitance extraction of it. The sequencer goes through the kit's
stock OpenROAD flow (sky130hd) with 3,987 cells on 51,300 um2 of core; the
other analog blocks are not drawn.

.. image:: cdac_array.png

Changes from the published original
-----------------------------------

The architecture follows "A Power-Efficient 16-bit 1-MS/s Successive
Approximation Register Analog-to-Digital Converter with Digital Calibration
in 0.18 um Complementary Metal Oxide Semiconductor" (He, Qiao, Xing and
Feng, Journal of Low Power Electronics and Applications, 2024): high-bit
sampling onto the MSB segment so that the bridge is a whole number of
units, a redundant capacitor in each segment with a 15-unit dummy on the
bridge node, and foreground calibration of the MSB weights with the lower
array (sections 3.2 and 4.2). Hogbit differs as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Original
     - Hogbit
     - Why
   * - 3.3 V devices and supply in 180 nm CMOS
     - 1.8 V devices of SKY130, 1.62 to 1.98 V
     - The macro sits on 1.8 V instrumentation chips. The input range
       shrinks to plus and minus 1.5 V, and the sampling switches are
       bootstrapped to keep their resistance low at that headroom.
   * - 16 bits, 10-bit MSB and 6-bit LSB segments
     - 10 bits, six decisions in each segment
     - Bridge and thermocouple front ends here need 10 bits; the MIM units
       then match well enough that calibration only trims the worst draws.
   * - Asynchronous conversion loop with a bias-tuned delay line
     - A bench clock of 16 MHz, 16 cycles a conversion
     - A synchronous loop is timed by the stock digital flow at its slow
       and fast corners, with no analog delay to tune over process,
       voltage and temperature.
   * - Four auto-zeroed preamplifier stages before the latch
     - One PMOS-input preamplifier with diode loads, no auto-zeroing
     - The comparator's offset is only a DC shift, which the calibration
       measures and takes out of every code; one stage is enough for the
       noise at 10 bits.
   * - Calibration averaging and weights as in the original's logic
     - Weights kept with four fractional bits, each search centred by half
       a step, the offset measured on one side and halved in the code, and
       all weights rescaled to 1024 codes
     - A floored search reads every weight half a step low, and without
       rescaling a bridge-node parasitic makes full scale wider than 1024
       codes (``doc/design_review.rst``, R3 to R5).

Limits not met
--------------

Calibration raises the mean SNDR by 1.9 to 2.6 dB (model, 20 draws a corner),
against the specification's stretch of 8 dB. The kit's MIM units match to
about 0.12% each, so the uncalibrated converter is already near its noise
floor and calibration mainly lifts the draws with large offsets. This row
is a stretch and gates nothing.
