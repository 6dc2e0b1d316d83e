Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. Each finding below came with a failing case; the
table keeps the case, its severity, what we changed and the test or run that
covers it. R1 to R15 are from the first review of the plan. A1 to A4 are from
a second reading of the plan and the specification, taken up with the first
whole-converter build.
R16 to R27 come from the review of the first whole-converter build.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - A PMOS-input StrongARM on the diode loads has no headroom at ss_cold,
       and a gain of 4 puts the lvt pair in triode at ff_hot.
     - high
     - NMOS-input StrongARM whose input common mode is the load V_GS.
       Preamplifier gain of at least 3, pair and tail keeping
       V_DSAT + 0.05 V.
     - ``comparator`` bench at every corner: pair and tail margins, latch
       overdrive, gain, decision time at 0.25 LSB.
   * - R2
     - StrongARM outputs resting low force the NAND latch's forbidden state,
       so a slow clock tree reads every decision as 1.
     - high
     - Outputs precharged high, so the NAND latch holds ``comp`` across the
       registering edge.
     - ``comparator`` bench counts ``comp`` changes in clk-high phases
       (``comp_glitches``). The staircase at tt on the schematic, run once
       with ``comp`` reaching the sequencer 2 ns after the clock
       (``benches/staircase.py --comp-delay 2e-9``), gave the same eight
       codes as the plain run: 51, 182, 314, 446, 577, 709, 841 and 972
       (error_lsb 0.572 in both).
   * - R3
     - Weights counted in LSB-segment steps make full scale 1040 codes with
       one unit of bridge parasitic, and the offset was dropped, so a
       full-scale sine clips.
     - high
     - Offset joins the code, every weight is rescaled so the MSB weights sum
       to 1024, and ``data`` has two fractional bits.
     - ``logic`` bench (model): bridge gain 64/67 with unequal MSB
       capacitors and offsets of both signs, normalised weights and offset
       within 0.25 LSB, the 16-unit LSB weight within 0.1 LSB, calibrated
       codes within 0.85 LSB. ``sndr`` (model, C_P and every capacitance
       from the extracted array at each corner and draw): 60.45 dB at worst
       after calibration over 80 draws (``make sndr SEEDS=20``).
   * - R4
     - Each search code is the floor of its residue, so plain means read
       every weight half a step low.
     - high
     - Half a step added to each averaged search code.
     - ``logic`` bench (model): known weights (1r at 33 units, offset of
       plus and minus 4.5 units on one side) recovered within 1/16 LSB. The
       planted fault ``sequencer_uncentred`` reads every weight low and
       fails 20 checks.
   * - R5
     - The plan's weight formula gave S/2 - os, not W.
     - medium
     - W = (c_up + c_down)/2 + 1/2 and os = (c_up - c_down)/2, with c the
       weight switched by each search (see ``doc/design_notes.rst``).
     - Same logic bench cases as R4.
   * - R6
     - With 39 units in the LSB segment the 1r measurement had 7 LSB of
       range, less than 3 sigma of offset plus noise.
     - medium
     - LSB segment 16, 16r, 8, 4, 2, 1 with a 15-unit dummy, 47 units of
       range.
     - ``offset`` bench, 30 samples (3.28 mV sigma at the comparator).
       ``logic`` bench (model) at plus and minus 3.5 times 3.28 mV with
       C_P of 4 units: no search ends at an end of the lower array. At 3.5
       times the plan's 4 mV budget two of 16 searches a side end at the
       top, kept as a listed miss (see ``doc/design_notes.rst``).
   * - R7
     - The CI budget left out the offset samples and the fault reruns.
     - medium
     - Minutes set on long benches, times measured from report.json.
     - Whole CI run timed; the figures are in the README.
   * - R8
     - Drivers switching off on the edge that turns the bootstrapped
       switches on let vref drive the input source.
     - low
     - ``sample`` rises only once ``drive_en`` has fallen, through kit gates
       in the core.
     - ``settle`` bench prints ``peak_input_ma``, starting from a driven
       state.
   * - R9
     - A top plate at -0.11 V during decision 1 leaks through the off reset
       switch at ff_hot.
     - low
     - Top-plate reset switches kept at 1 um.
     - ``hold`` bench at ff_hot prints the lowest top-plate voltage in a
       full-scale conversion.
   * - R10
     - With the kit's MIM matching, calibration can't add 8 dB.
     - note
     - None. The stretch row prints and gates nothing.
     - ``sndr`` prints SNDR before and after calibration for every draw:
       median gain 1.6 to 2.5 dB a corner (``make sndr SEEDS=20``, model);
       the stretch row calibration_gain prints as missed.
   * - R11
     - A bridge node starting all low reaches -0.6 V, where the reset
       junction conducts.
     - medium
     - Each LSB segment is reset at mid-range (23 units on P, 24 on N).
       Bridge reset switches are minimum width.
     - ``dac`` bench prints the lowest bridge node from the mid-range start;
       ``hold`` prints it for a conversion and a 1r calibration pair.
   * - R12
     - ``data`` taken from the accumulator dropped decision 12, and
       ``valid`` never pulsed on a steady input.
     - medium
     - ``data`` includes decision 12; ``valid`` pulses every conversion.
     - ``staircase`` fails unless ``valid`` pulses once per conversion;
       the ``logic`` bench counts pulses against conversions on a steady
       input and checks each pulse is one cycle wide.
   * - R13
     - A decision wrongly kept high is never recovered.
     - low
     - The LSB segment parks at 8 units during the MSB decisions, so the MSB
       residue lands mid-range and the LSB redundancy covers both signs.
     - ``logic`` bench (model): a ramp across the 512 transition in 1/8 LSB
       steps with a DAC residual of 0.1% of every step, monotonic and within
       half an LSB.
   * - R14
     - At 0.25 LSB of comparator noise 5 to 12% of model draws fall below
       57 dB.
     - medium
     - Design target of 0.15 LSB for comparator noise.
     - ``noise`` bench against 0.15 LSB; ``sndr`` at every corner, 20
       draws each, with the noise from each draw's own .noise estimate:
       every draw at least 60.45 dB after calibration.
   * - R15
     - Gaps in the plan: nothing formed pg and ng, calibration-frame
       controls were unstated, and the device-voltage rule was unclear.
     - low
     - ``hogbit_core`` forms pg and ng with kit gates; the sequencer holds
       the upper capacitors and drives ``drive_en`` from rise 0 in
       calibration frames.
     - ``staircase`` and ``msb_weight`` run both frame kinds; ``stress``
       prints the largest V_GS, V_GD and V_DS of the bootstrapped switch and
       a plate driver.
   * - A1
     - In a 1r calibration frame the search pulls a bridge node to -0.41 V,
       where the off reset switch and its junction leak about 1 LSB.
     - high
     - All 15 dummy units on each bridge node are lift units, switched from
       vss to vref at rise 4 of every calibration frame, which lifts both
       nodes by about 0.35 V with no differential effect. A first cut lifted
       eight of them (0.19 V), which still let a bridge node reach -0.306 V
       at ss_cold.
     - ``hold`` bench: lowest bridge node and the 1r weight error over a
       transistor calibration pair.
   * - A2
     - An input step just after the sampling instant reaches the bottom
       plates while the bootstrapped switches stay on for half a clock.
     - high
     - ``sample`` now ends about 1 ns after ``sample_top`` through two kit
       delay cells, instead of at the next falling edge, and the
       bootstrapped switch turns off within 0.3 ns of ``sample``.
     - ``aperture`` bench: a full-scale step starting as the top plates
       open leaves the code unchanged; ``stress`` prints the switch's
       turn-off time.
   * - A3
     - Rescaling only the six MSB weights returns the bridge ratio to its
       uncalibrated value.
     - medium
     - The LSB weights and the offset are rescaled with the MSB weights.
     - ``logic`` bench (model) with a bridge gain of 64/67.
   * - A4
     - The output equation doubled the comparator offset and left out the
       LSB start code.
     - medium
     - Offset enters as +os/2, since it is measured on one side while a
       conversion moves both, and the 23-unit start code is subtracted.
     - ``logic`` bench (model): a calibrated mid-scale input reads 512
       with offsets of 10 mV of both signs.
   * - R16
     - If both sides moved in a calibration frame, adding os/2 to the code
       would leave mid-scale near 510 with a 3 sigma offset.
     - none as built
     - A calibration frame moves one side only, so os counts twice the
       conversion offset and os/2 is right.
     - The ``logic`` bench, in which each side of the model moves only with
       its own dac bits, holds mid-scale at 512 with offsets of 10 mV of
       both signs. ``make cal CORNER=tt SEED=1`` (transistors, extracted
       CDAC) at a draw whose offset is 1.5 sigma: after the calibration the
       mid-scale input read 511.75, with the 1r searches at c_up 28 and
       c_down 36 (``doc/calibration.rst``).
   * - R17
     - Alpha taken from the array alone misses the comparator input and the
       switch junctions, so offset and noise are referred 11 to 15% low.
     - medium
     - The model takes alpha, or the top-plate parasitic, from a deck with
       the real comparator and switches attached.
     - ``sndr`` prints alpha for each draw, from a unit step of the core
       with its comparator and switches: medians 0.816 (ff_hot) to 0.864
       (ss_cold). ``model_agreement`` on the staircase: 1 LSB at every
       corner in the CI run, at the row's limit.
   * - R18
     - Coupling from an LSB-segment plate or track into a top plate adds
       0.94 LSB per fF to that uncalibrated bit, and a lift net's coupling
       goes into the offset unless P and N match.
     - medium
     - LSB-segment and lift tracks run only under their own segment; a
       grounded met4 and met3 wall stands between each top-plate spine and
       the LSB units.
     - ``cdac`` bench of ``signoff/cdac.toml`` on the extracted array:
       ``lsb_top_coupling``, ``lift_balance`` and ``lsb_weight`` rows.
   * - R19
     - Lifting 15 units in a 1r down frame from an all-low P segment would
       take a bridge node to 1.79 V.
     - none as built
     - The idle side holds its start code with the LSB segment all high,
       and the moving side starts all high and only falls.
     - ``hold`` prints ``bridge_high_margin_v`` over the 1r calibration
       pair, held to vdd + 0.1 V by the row ``bridge_high_calibration`` at
       every corner.
   * - R20
     - With the DAC bits allowed 10 ns after the clock, a 512 LSB step
       leaves 0.71 LSB at the latch instant, and a DAC deck timed from the
       clock edge gives the model a residual 40 times too small.
     - low
     - The flow requires the DAC bits within 3 ns of clk, and the converter
       decks' bridges carry the flow's worst clock-to-output delay.
     - The ``flow`` bench prints clock_to_output_ns, 2.67 ns at the slow
       Liberty corner (to dac_p[0]). The converter decks' d_cosim carries
       that delay, and ``dac`` reads its error at the latch instant, 28.6 ns
       after the bit's edge: 0.002 to 0.088 LSB over the corners in the CI
       run.
   * - R21
     - ``noise`` and ``offset`` referred their results to the input with a
       fixed alpha of 0.81, against 0.795 to 0.891 measured.
     - low
     - Each deck measures alpha in an AC run on the real array, the
       top-plate reset switches and the comparator input, and prints it.
     - ``noise`` and ``offset`` print ``alpha`` at every corner (0.772 at
       ff_hot to 0.864 at ss_cold in the CI run, extracted array); ``tests/test_decks.py``
       checks the deck's arithmetic on a small known array.
   * - R22
     - The converter decks drove vref and vcm_top from ideal sources, and
       the reference impedance that the macro tolerates was stated nowhere.
     - medium
     - Every bench feeds vref and vcm_top through 100 ohm. No on-chip
       decoupling is needed, because each plate settles through the
       reference resistance well before the latch fires.
     - ``staircase``, ``msb_weight``, ``hold``, ``aperture`` and ``dac`` at
       every corner with the 100 ohm reference; ``dac`` swept over the
       reference resistance gives the tolerated impedance in the README.
   * - R23
     - ``dac.sp`` loaded the top plates with a PMOS stand-in biased from an
       ideal 1.1 V source.
     - low
     - The real preamp loads the top plates, itself loaded by a StrongARM
       in reset.
     - ``dac`` at every corner (``dac_settling`` row).
   * - R24
     - The unit mismatch was taken as 0.11%; the kit was read as giving
       2.8% over the square root of the area in um2, 0.7% for a 4 x 4 um
       unit.
     - note
     - The kit's model in fact uses 0.47% over the square root of the area
       (``sw_mm_cmim`` of 4.7e-3), 0.12% for a unit, and the 256 units of
       a draw spread by 0.11 to 0.12% (``sndr`` decks). Every unit is its
       own instance in the schematic and in the extraction, so each gets
       its own draw.
     - ``make netlist`` gives 192 cap_mim_m3_1 instances; the benches'
       extracted netlist keeps all 256 units (with the dummies) apart.
   * - R25
     - On the schematic the 16-unit capacitor equals the sum of the lower
       MSB capacitors, so msb_weight read exactly half a step.
     - note
     - None; the extracted array's parasitics make the residue arbitrary.
     - ``msb_weight`` on the extracted array at every corner: 0.14 to
       0.73 LSB in the CI run of commit 4dc4d01, no longer a fixed half
       step.
   * - R26
     - The CDAC schematic was written by a generator script.
     - low
     - Drawn in xschem with vector instances; the generator is retired.
     - LVS of the drawn array against it in ``signoff/cdac.toml``.
   * - R27
     - The plate drivers' NMOS pull-downs were much stronger than their
       PMOS pull-ups, so a floating top plate dipped to -0.46 V at the first
       trial of a near-full-scale conversion.
     - medium
     - Each plate has one unit driver per capacitor unit, with a weak long
       NMOS and its gate driven from vref, so every plate switches with one
       time constant and the pull-down and pull-up are near balanced.
     - ``hold`` at every corner: rows ``top_low_conversion`` and
       ``top_low_calibration`` hold the lowest top plate to -0.3 V.

R28 to R35 come from the third review, of the build after the model, the
logic and the flow, and of the plan for the second input range and tracking.
R28, R29 and R31 belong to the second input range and to background weight
tracking, which are not built yet; they are listed with the run planned for
each.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R28
     - A second range that drove plates between 0 and 0.75 V would pull
       both top plates about 0.3 V down and put the lvt pair in triode at
       ff_hot.
     - high
     - Range 1 switches the plates between vref1n = 0.375 V and
       vref1p = 1.125 V, centred on the input common mode.
     - Not built yet (second input range): a range-1 converter run at every
       corner printing the top plates' common mode at the latch instants,
       and the offset deck at the range-1 operating point.
   * - R29
     - Tracking updates of weights that the rescale had already scaled creep
       up by the bridge gain, and a cal_start between the halves of a
       tracking pair leaves half a pair in the average.
     - high
     - A raw weight set for calibration and tracking, a conversion set
       written by the divider and taken over at a frame boundary, and
       rst_n and cal_start clearing pair sums and half pairs.
     - Not built yet (background tracking): logic-bench cases and a model
       run with a known step after calibration.
   * - R30
     - CI after the model, logic and flow took 49 min on 8 cores and
       245 min of CPU, past what a 2-core machine finishes in 120 min.
     - high
     - The flow first and cheaper, the bridge fault aimed at the nominal
       ``sndr`` draw, the model's block decks and the comparator searches
       shortened, the aperture run a frame shorter, and the full-scale
       changes of R34 carried by the staircase run.
     - ``/usr/bin/time`` on the clean-clone ``.ci/run`` and report.json's
       seconds for each check, in the README.
   * - R31
     - The built comparator's 0.40 mV of noise at ff_hot is 0.275 range-1
       LSB, over the 0.25 LSB row.
     - medium
     - Cut the comparator noise at ff_hot by at least 10% with the second
       range.
     - Not built yet (second input range): the noise deck printing noise in
       range-1 LSB at every corner.
   * - R32
     - A drawn preamplifier held to an offset sigma within 10% of the
       schematic's is a coin toss, while a systematic offset from the
       layout hardly moves the sigma.
     - medium
     - A deterministic row on the systematic offset, and the 30-sample
       sigma held to the plan's 4 mV at the comparator input.
     - ``offset`` rows comparator_systematic_offset (mismatch off, at most
       0.3 mV at tt, ss_cold and ff_hot) and comparator_offset_budget
       (sigma of 30 samples at tt, at most 4 mV), on the schematic until
       the comparator is drawn.
   * - R33
     - The R27 plate drivers pulled up faster than down, so at the second
       trial of a near-zero conversion both top plates kicked up to 1.72 V
       at ss_hot, vdd + 0.1 V there, with no row on a top plate's high side
       or on top_reset's device voltages.
     - medium
     - A pfet_01v8_lvt 1.35/1 pull-up whose threshold tracks the 0.42/1
       pull-down's, ng from a nor2_2 enabled one inverter earlier, so a
       falling plate no longer lags a rising one (design notes, "Top plate
       kicked above vdd at the second trial").
     - ``hold`` at every corner converts 0.4, -24, 1040 and 1015 codes:
       rows top_high_conversion (highest top plate at most vdd + 0.1 V),
       top_low_conversion over the four frames, and
       top_reset_device_voltage (each reset switch while off, conversion
       and calibration frames).
   * - R34
     - No transistor run converted a full-scale change of input between
       consecutive samples, or a frame after rst_n asserted in
       mid-conversion.
     - low
     - The node limits hold from the sampling instant to the end of the
       frame; while tracking a top plate may reach the junction clamp,
       which the README states.
     - ``staircase`` at every corner: after the eight levels it converts
       1.3 and 1022.6, is reset at rise 8 of a conversion of 2.4, and
       converts 1021.7 from the reset state. Rows full_scale_switching
       (effective input against the model's, at most 0.5 LSB),
       held_top_low, held_top_high, held_bridge_low and held_bridge_high
       over every frame from its sampling instant; the extremes while
       tracking are printed.
   * - R35
     - Whole-code agreement hid model errors: at 4 of 24 held-out levels
       the codes differed by one.
     - medium
     - The converter benches and the model print each conversion's
       effective input (the last trial's code plus the last-latch residue
       over alpha x 2 vref / 1024). They agree within 0.14 LSB at tt on the
       staircase (design notes, "Model and transistors one code apart").
     - ``staircase`` row model_effective_input at every corner, at most
       0.5 LSB, and full_scale_switching for the R34 conversions.
   * - R36
     - The documents claimed 2 kohm of reference source resistance from one
       settled DAC step.
     - low
     - Claim withdrawn; 100 ohm is specified.
     - Whole conversions through 2 kohm gave wrong codes (README, Reference
       inputs).
   * - R37
     - After power-up the first valid code sampled with empty boost
       capacitors, 309 LSB low at ss_cold.
     - high
     - valid stays low for the first frame after rst_n.
     - ``staircase`` from ramped supplies, row power_up_first_code at every
       corner; logic bench reset cases.
