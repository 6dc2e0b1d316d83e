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
   start code is subtracted with it. The ``logic`` bench holds a mid-scale
   input at 512 with offsets of both signs.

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

First valid code after power-up sampled with empty boost capacitors
   While ``rst_n`` is low the sequencer holds ``reset_top`` and ``convert``
   high and ``drive_en`` low, so ``sample`` stays high from power-up until
   rise 3 of the first frame. The boost capacitors charge only while
   ``sample`` is low, so at the first sampling instant after power-up the
   switch gate sat near vdd instead of vin + vdd, the MSB plates took only
   part of the input, and ``valid`` marked that code. No converter deck had
   ramped the supply: each started from the operating point at full supply,
   where the capacitors are already charged. The staircase run now ramps vdd,
   vref and vcm_top up from 0 V over 20 ns, releases ``rst_n`` 3 ns later and
   converts 972.8 codes in its first two frames. With the sequencer as it
   was, the first valid code read 757 at tt and 664 at ss_cold, against 973
   from a later conversion of the same input (``signoff sim
   signoff/hogbit.toml staircase``, extracted CDAC). The sequencer now keeps
   ``valid`` low for the first frame after every release of ``rst_n``; that
   frame's 13 hold cycles charge the capacitors, as in every frame. The first
   valid code then read 973 at all four corners (row power_up_first_code),
   and the switch gate at its sampling instant was 2.89 to 3.15 V, against
   1.08 to 1.77 V in the unmarked first frame. Holding the switches open
   during reset instead would have needed a minimum reset length and a
   shortened first tracking phase. Outside CI, the same deck at ss_cold with
   ``rst_n`` held 5 us and 20 us after the ramp gave 973 for the first two
   valid codes.

Bootstrapped switch
-------------------

Gate pulled straight to ground
   Pulling the gate down from vin + vdd through one NMOS with its gate at
   vdd put 2.5 V across that NMOS (ff_hot, vin at 1.5 V). The boost
   capacitor's bottom is now pulled to ground first, with the gate still
   linked to its top, and the gate is released after that.

Gate lagging the capacitor
   A fast fall of the capacitor bottom left the gate up to 0.35 V behind the
   capacitor top, putting 2.2 to 2.3 V on two devices. The pull-down's gate
   now ramps over a few nanoseconds and the link PMOS was widened to 4 um,
   which holds the lag under 0.06 V.

Kick at the start of tracking
   Releasing the capacitor bottom before the gate had taken its charge
   kicked it to about -0.3 V and overstressed the link-control devices. The
   bottom now stays grounded 1 to 3 ns into tracking, released by a NAND of
   sample and delayed sample. An ordering by inverter thresholds failed at
   ss_cold, where the inverter threshold and the pull-down's threshold meet.

Crowbar at hold entry
   The device that ties the capacitor bottom to vin fights the pull-down as
   tracking ends. It is kept weak (0.42/1 um), so the bottom ends within
   20 mV of ground.

Edges coupled into small nodes
   Long weak devices coupled sample edges into small nodes, up to 2.39 V
   above and 0.3 V below ground. A MIM load on the ramp node, a series PMOS
   for the slow pull-up and the later-falling input on top of each NAND
   stack fixed it.

Time step failures in the settle deck
   At a 20 ps step ngspice stopped with "timestep too small" at the falling
   edge of sample for about a third of the clock offsets tried. The deck uses
   a 50 ps step, with no failure over 70 offsets across the corners.

Capacitor DAC
-------------

Slow DAC deck
   The first ``dac`` deck took 71 s, with a 0.05 ns step over 1.1 us and 26
   drivers. A 0.5 ns step, a 600 ns timeline and indexed reads after
   ``linearize`` brought it to about 6 s.

Unit steps read at the wrong operating point
   Unit steps taken with the top plates at their decision-1 extremes read
   0.94 and 30.5 LSB at ss_cold, because the comparator's input capacitance
   depends on voltage while alpha was taken at vcm_top. The deck now returns
   the 16-unit bit before the unit steps, so they are taken near vcm_top.

Bridge node below -0.3 V in a calibration pair
   With 8 of the 15 dummy units lifted, the 1r pair still took a bridge node
   to -0.306 V for about 1 ns at a code change, where one plate falls before
   another rises (``hold`` at ss_cold). All 15 dummy units are now lift
   units, which lifts both bridge nodes by 0.35 V in calibration frames.
   ``hold`` then reads -0.155 V at worst (ff_hot).

Switch stayed on after sample fell
   The first cell released the gate 6 to 14 ns after ``sample`` fell, to keep
   every device within vdd + 0.1 V, so an input step at the sampling instant
   reached the bottom plates and pushed a floating top plate to -0.49 V,
   where the off reset switch leaked (``aperture`` read 1 to 4 LSB). Grounding
   the capacitor bottom fast with the gate still linked let the gate lag by
   0.3 to 0.5 V, and a cascode pull-down from vss puts vin + V_T across the
   cascode, too much at ss_cold above vin = 0.9 V. The gate is now steered by
   a latch powered from the boost capacitor itself, which a MIM kick from
   ``sample_n`` flips as sample falls: the gate drops onto the capacitor's
   bottom, still at the input, so the switches turn off within 0.16 to
   0.29 ns, and only then is the bottom pulled to ground. A start stack flips
   it back as tracking begins and a park stack holds the gate low late in the
   hold, and also sets the latch at power-up.

Latch flip-back and park paths
   Several first versions of the latch failed: two series NMOS with a
   floating middle node were kicked 0.2 V below ground, a park device on the
   sample line made a DC path that the kit buffer could not lift at ss_cold,
   and cascode nodes held at vdd at the wrong time either slowed turn-off to
   0.85 ns or pulled the gate to a V_GS of 1.97 V. Each device now takes its
   second condition on its source (``sample_n`` or ``delay_ramp``), and the
   cascode nodes are held only in the phase where they are safe.

Buffer overshoot on plate-driver gates
   In ``stress`` the kit buffers kicked pg and ng about 0.1 V past the rails,
   because the kit cell netlists carry no drain junctions and the nets had no
   wire load. Wire estimates of 4 to 6 fF on pg and ng, in the deck and in
   ``hogbit_core``, bring the worst plate-driver voltage to 1.70 V at
   ss_cold against 1.72 V.

CDAC layout
-----------

Figures in this section come from Magic's capacitance extraction of each
drawing (``signoff extract``), which does not depend on the corner, and the
final ones from the ``cdac`` bench of ``signoff/cdac.toml`` at tt.

Top plates coupled through alternating straps
   P and N rows alternate in the MSB block, and in the first drawing their
   met4 straps were 1.6 um apart, which gave 14.6 fF from top_p to top_n
   against 2 fF. A grounded met4 shield now runs in every row gap between a
   P and an N strap, fed through a met2 line in the spine channel from the
   ring's vss track. The coupling is 1.26 fF, and each top plate gained about
   30 fF to vss (43.2 fF in all, against 60 fF).

Bridge track beside bottom-plate tracks
   The bridge units reach lsb_p and lsb_n through a met1 track to their
   collector. In the first drawing it ran 80 um in the slot next to MSB
   tracks and picked up 14.8 fF from bp_p[9] (0.43 units on a 4-unit bit)
   and 36 fF to vss. The track now starts at the bridge's own column, with an
   empty slot on each side and the lift and vss tracks beyond them. bp_p[9]
   couples 0.44 fF into lsb_p, and the bridge node's parasitic is 1.0 to 1.4
   units over the corners.

LSB plates beside the top-plate spines
   The units in the column next to each top-plate spine still coupled 0.02
   to 0.03 fF each into it past the met4 shield, because the fringe reached
   their met3 rims below it. Bit 3 has four units there and read 0.109 fF
   into top_p and 0.116 fF into top_n, over the 0.1 fF budget. A met3 strip
   under each shield, tied to it by via3, now takes that fringe, and the
   largest LSB-segment or lift coupling into a top plate is 0.042 fF.

Metal3 pads below minimum area
   The shield feeder's met3 pads of 0.4 x 0.4 um broke the 0.24 um2 minimum
   area in both DRC decks. They are 0.5 um square.

Plate drivers and references
----------------------------

Top plate dragged below its settled value
   At the first trial of a near-full-scale conversion top_p fell to -0.45 V
   against a settled -0.11 V (``hold``, tt, schematic, first build), and
   ``hold`` read -0.41 to -0.50 V over the corners in conversion and -0.35
   to -0.39 V in the 1r calibration pair. Every plate had the same driver, a 2/0.15 PMOS
   at V_SG = vref and a 1/0.15 NMOS at V_GS = vdd. The 8, 4, 2 and 1-unit
   plates fell within a few hundred picoseconds, and the floating top plate
   dragged the 16-unit plate down with them faster than its pull-up could
   hold it. A 6 um pull-up alone still left -0.26 V at tt and -0.31 V at
   ss_cold in a scratch run of the first conversion, because the small
   plates stayed far faster than the large one. The plate driver is now the
   driver of one unit, and the core puts as many copies on a plate as it
   has units, so every plate switches with one time constant. Its pull-down
   is a long 0.42/1 NMOS whose gate swings to vref, so both devices see
   1.5 V of drive at every corner. Swinging a fixed load half way, it takes
   1.02 times as long as the 0.6/0.15 pull-up at ss_cold, 1.8 times at tt,
   2.2 at ss_hot and 2.6 at ff_hot (a DC sweep of the two devices, outside
   the benches). A pull-down that is faster than the pull-up drags the top
   plate down, while a slower one only lets it overshoot upward. ``hold``
   now reads -0.11 to -0.17 V in conversion and -0.08 to -0.21 V in the
   calibration pair, held to -0.3 V by the rows top_low_conversion and
   top_low_calibration.

Top plate kicked above vdd at the second trial
   The 0.6/0.15 pull-up was faster than the 0.42/1 pull-down, and the kit
   NOR that forms ng (nor2_1, with its series PMOS from vref) rose late, so
   a falling plate lagged a rising one by 0.5 to 0.9 ns. At the second trial
   of a near-zero conversion both top plates kicked up, and ``hold`` read
   1.67 to 1.72 V over the corners, over vdd + 0.1 V at ss_hot. The pull-up
   is now a pfet_01v8_lvt of 1.35/1, whose threshold tracks the NMOS's, ng
   comes from a nor2_2, and the NOR's enable is one inverter from drive_en
   so the slower ng edge starts first. The and3 that forms sample still
   waits for de_n, so sample rises only once every pull-up is off. Half the
   swing now takes the pull-up 0.98 (ss_cold) to 0.62 (ff_hot) times as
   long as the pull-down. ``hold`` reads 1.22 to 1.33 V in conversion, held
   by the row top_high_conversion; its conversions are 0.4, -24, 1040 and
   1015 codes.

Multiplier ignored on kit cells
   ngspice applies ``m`` on a subcircuit call only to device lines that carry
   their own ``m=``. xschem writes one on every device, but the kit's
   standard cells have none, so a kit gate called with ``m=16`` stays one
   gate and nothing warns. Gate strength is chosen by cell size.

Calibration-start dip deeper with faster plates
   At rise 0 of a calibration frame the P-side plates fall while the 1 um
   top_reset switch is on. With the faster drivers top_p reaches -0.242 V at
   ss_cold (it was -0.148 V), and -0.286 V with a nor2_4 on ng, so the NOR
   stays a nor2_2. The row top_low_calibration holds it to -0.3 V. Changing
   the plates a cycle before the reset, or a stronger reset switch, would
   give more margin; neither was tried.

top_reset above the device limit while on
   While top_reset is on, a top plate that plates drag below ground puts
   more than vdd + 0.1 V between its gate and the top plate: 1.99 V at tt
   and 1.86 V at ss_cold at the start of a calibration frame, and 2.17 to
   2.45 V for about a nanosecond while tracking after a full-scale change of
   input (``hold``, printed as comments). The plan allows a top plate at the
   junction clamp while tracking, and no row holds top_reset while it is on;
   the row top_reset_device_voltage holds each switch while it is off, from
   rise 3 to the end of every frame, calibration frames included.

Top plate dip at the start of a calibration frame
   With a 0.42/0.7 pull-down driven from vdd, top_p fell to -0.35 V at rise 0
   of the first calibration frame (``hold``, tt and ss_cold, schematic).
   There the drivers move every P-side MSB plate to the frame's start code
   while the top-plate reset, a 1 um NMOS, is still pulling the top plate
   to vcm_top. A slower pull-down (0.42/1 with its gate at vref) keeps it
   above -0.22 V at every corner, lowest at ss_hot, where the reset switch is
   weakest.

Charge injected into a floating plate
   A 0.42/1.2 pull-down with its gate at vdd left 0.004 V of device_voltage
   margin at ff_hot (``stress``, schematic). As drive_en falls, its channel
   charge goes into the plate, which floats until sample rises, and took it
   to -0.096 V while pg sat at vdd. That put 2.076 V across the pull-up's
   gate and drain. With the gate of the pull-down at vref and L = 1 um the
   plate reaches -0.057 V and the plate driver's largest voltage at ff_hot
   is 2.037 V against 2.08 V. pg stays on vdd, because a pull-up whose gate only reaches
   vref leaked 119 nA into each 16-unit plate at ff_hot (``dac``,
   driver_off_leak_na) and moved the sampled input by 0.021 LSB
   (``settle``, ff_hot). The smallest device_voltage margin is now 0.023 V
   at ss_cold, in the bootstrapped switch's link devices (gate to
   boost_bottom), which the plate driver does not set.

DAC settling with the preamplifier as load
   With the preamplifier and a StrongARM in reset on the top plates in place
   of a PMOS gate stand-in, dac_settle_lsb rose from 0.0005 to 0.17 LSB at
   ss_hot (``dac``, schematic array, both with the unit drivers). With the
   extracted array it reached 0.269 LSB at ss_hot, past the row's 0.25 LSB,
   and 0.225 LSB at tt_hot_low_supply (``dac``, extracted CDAC, schematic
   comparator and drivers).

   The 16-unit step leaves top_n at -0.13 V, which puts the whole tail
   current into one input device of the lvt pair at V_SG near 1.2 V. Its
   drain, the diode-loaded output, rises to 1.04 V, and the tail follows it
   20 mV higher, so the device sits deep in triode (V_SD 0.02 V against
   V_DSAT 0.52 V). Its gate capacitance grows from 93 to 235 fF, all of it
   to the tail and the output, while the output settles with a time
   constant near 7 ns. At the decision instant the tail is still 5 mV below
   its final value. We checked this in a copy of the ss_hot deck with a 0 V
   source in series with each preamplifier input. Between 82 and 150 ns
   1.06 fC came out of the N input, which moves top_n by 0.7 mV, about the
   whole error. The P input, whose device is off, gave 0.004 fC.

   Two back-to-back diode-connected NMOS (1/0.5 um, M11 and M12) now clamp
   the preamplifier outputs. At balance they carry no current, so the gain,
   the noise and the offset stay as they were. After the full-scale step at
   ss_hot the high output stops at 0.95 V and the low one at 0.14 V (1.04 V
   and 0 V before). The tail and both outputs still drift together with a
   time constant of 6 to 7 ns, set by the load diodes, but that drift now
   starts from a third of the size: 9 ns after the step the tail is 35 mV
   from its final value, against 103 mV before. The charge out of the N
   input between 82 and 150 ns fell to 0.23 fC. The clamp also keeps the
   low output off vss, where the bleed used to starve it.

   The first clamp was lvt. It held dac_settle_lsb to 0.078 LSB at worst
   (tt_hot_low_supply), but it left the low output at 0.20 V. In an
   evaluation that follows a full-scale decision that output drifts up by
   20 mV, and the floating drain node of the latch input device that it
   holds off rose with it, to 1.855 V against 1.839 V before (tt). The
   ``comparator`` bench (schematic) read latch_vds_excess_v of 0.086 V at tt
   (0.065 V before) and 0.090 V in the worst of five mismatch samples,
   against 0.1 V, and a comparator_device_voltage margin of 0.010 V in that
   sample. The standard-threshold clamp holds the low output 60 mV lower,
   settles the DAC slightly better, and costs the latch less. We did not
   try a smaller pair, which would cut the coupling only in proportion to
   its area. ``dac`` (extracted CDAC) reads:

   ======================  ======  =========  ============
   corner                  before  lvt clamp  final clamp
   ======================  ======  =========  ============
   tt                      0.046   0.013      0.008
   ss_cold                 0.014   0.005      0.002
   ss_hot                  0.269   0.060      0.059
   ff_hot                  0.066   0.039      0.020
   ss_cold_passives_low    0.007   0.001      0.001
   ff_hot_low_supply       0.164   0.076      0.048
   ff_cold_passives_high   0.003   0.001      0.001
   tt_cold_low_supply      0.014   0.001      0.002
   tt_cold_high_supply     0.001   0.000      0.000
   tt_hot_low_supply       0.225   0.078      0.060
   tt_hot_high_supply      0.102   0.046      0.028
   ======================  ======  =========  ============

   The reference source resistance that the macro tolerates still holds at
   2 kohm, now with less help from the preamplifier's pull: ``dac`` reads
   0.144 LSB at tt and 0.185 LSB at ss_hot there, and 0.50 and 0.58 LSB at
   3 kohm (``--at reference_ohms``, extracted CDAC, final clamp).

References through 100 ohm
   The converter decks now feed vref and vcm_top through 100 ohm, as the
   block decks did. The first MSB step draws about 0.9 pC, and the vref pin
   dips by 100 to 170 mV for a nanosecond or two before it recovers, long
   before the latch fires (a run of the first conversion of ``hold`` at each
   corner). We placed no decoupling on chip. The plates
   settle through the source resistance itself, and a capacitor on vref
   would only stretch the recovery of that dip to 100 ohm times its value.
   The ``dac`` deck holds dac_settling up to 2 kohm at tt and ss_hot and
   reads 0.254 LSB at 3 kohm at tt. Its error is not monotonic in the
   resistance (0.17, 0.15 and 0.03 LSB at 100 ohm, 1 and 2 kohm at ss_hot),
   because the reference's recovery and the preamplifier's slow pull on the
   top plate partly cancel.

Sequencer out of reset with wrong codes at ss_hot
   After the drivers' ng gates moved to vref, ``hold`` at ss_hot read a
   frame-0 code of 0 and a 1r weight of 0.5 LSB (weight_error_lsb 31.9),
   twice through ``signoff sim``. The sequencer's DAC outputs left reset at
   P code 3 instead of the 23-unit start code, and the trials then ran
   during sampling. The same deck run by hand with the same .spiceinit
   converted correctly, so we did not pin the cause down. The operating
   point leaves the comparator's NAND latch balanced near 0.8 V, on the
   0.81 V threshold of the comp bridge at ss_hot. The converter decks now
   start comp low with ``.ic``, as the ``memory`` deck does, and ``hold``
   at ss_hot converts again.

1r decision at ss_hot depends on the time step
   In the 1r pair at ss_hot the second decision of each frame sees a
   settled residue of +0.46 mV (about 0.4 LSB). With the references through
   100 ohm the converter deck reads it with the wrong sign in both frames,
   so weight_error_lsb is 0.87 LSB, where one right decision gives 0.37 LSB
   and two give 0.13 LSB (``hold``, ss_hot, schematic, with a 0.42/1.2
   pull-down driven from vdd and again with the final driver). With that
   earlier driver the up frame read the right sign when the largest step
   was cut from 2 ns to 0.1 ns, and the deck read 0.37 LSB with a 0.001 ohm
   reference (``--at reference_ohms=0.001``). The row's 1 LSB holds, so the
   step stays at 2 ns, which keeps the staircase within its time budget.
   With the extracted array and the final comparator, the clean-clone CI
   run reads 0.05 LSB at ss_hot and 0.12 LSB at worst (ff_hot).

Model and transistors one code apart
   At 4 of 24 held-out levels the model's and the transistors' codes
   differed by one (tt, nominal draw). Each conversion's effective input,
   the code of its last trial plus the top-plate difference left at the
   last latch over alpha x 2 vref / 1024, now comes from the staircase run
   and from the model for the same inputs. On the staircase at tt the two
   lie within 0.14 LSB at every level, and within 0.03 LSB over the
   full-scale changes and the conversion after a reset. The sampled charge,
   the weights and the DAC residue of the model therefore follow the
   transistors, and a code differs where the two effective inputs fall on
   either side of a code edge: at the 972.8 level the transistors read
   973.14 and the model 973.00, so the codes are 973 and 972. A wrong last
   decision of the latch would also move a code by one while the effective
   input stays put, since the residue and the kept bits move together; the
   row model_effective_input therefore judges the model, and the locked
   whole-code row model_agreement sees both.

Staircase levels on a code edge
   Two staircase levels at tt convert within about 0.2 LSB of a code edge,
   51.2 and 446.17. After the plate-driver change the deck read 51 and 445
   there (error_lsb 0.71 LSB), against 51 and 446 in the first build
   (0.57 LSB). With a 0.001 ohm reference it read 50 and 446 (0.86 LSB), and
   with steps of at most 0.5 ns a run of the first four levels read 50 and
   446. These two codes follow the deck's time step and small reference
   transients, and every reading holds the 2 LSB row. At ss_cold the
   staircase gives the first build's codes (0.57 LSB).

Comparator
----------

Pair in triode at ff_hot
   With its n-well at the source, the lvt pair went into triode at ff_hot
   (margin -0.05 V). The well is tied to vdd, which raises the pair's
   threshold from 0.27 to 0.50 V there, and the loads and latch pair use
   L = 2 um.

Tail current spread
   A PMOS-diode reference moved the tail current by 2.3 times across corners.
   Feeding the resistor from vdd into an NMOS diode brought that to 1.9
   times, and the same diode biases the bleed current.

Wrong decisions at ff_hot
   With the NAND latch straight on the StrongARM outputs, the NAND about to
   switch adds Miller charge to its own side only, which favours the previous
   decision. Two kit inverters a side isolate them.

Latch drain nodes above vdd
   The drain nodes rose 0.6 V above vdd at the clock edge, as the long pair's
   channel charge is pushed into its drains. A delayed drain-node reset, a
   weaker tail and a narrower pair leave 0.04 to 0.18 V.

Slow recovery from a full-scale decision
   100 fF of output capacitance left the preamplifier unrecovered 25 ns after
   a full-scale decision at ss_cold. The output capacitors went down to 32 fF.

Latch noise at a balanced point
   A ``.noise`` run at the balanced evaluation point gave a gain of only 0.37,
   since that point does not regenerate. The ``noise`` deck integrates the
   held pair's input-referred noise over the integration phase instead.

Offset search depended on the time step
   The bisection in ``offset`` moved with the time step at default settings.
   The deck uses reltol 1e-4 and a 100 ps step, which agrees with a 5 ps step.

ngspice control language
   ``>`` and ``<`` inside ``let`` and ``if`` are read as redirection, so the
   decks use ``gt`` and ``lt``.

Comparator decisions wandered in converter decks
   In the 1r calibration pair at tt the comparator read +0.54 mV as negative
   right after a +20 mV decision, and the mirror case in the next frame too.
   The comparator itself holds less than 8 uV of memory at every corner
   (``memory`` bench, floating plates, 50 ps steps). The converter decks ran
   trapezoidal integration with steps of up to 2 ns, at which the latch's
   flip point moves by about a millivolt. The decks now use Gear integration,
   which gives the same decisions as 50 ps trapezoidal steps on that pair
   for about the same run time.

Wrong decisions at the converter decks' own truncation tolerance
   Any XSPICE device in a deck makes ngspice lower trtol from 7 to 1, which
   roughly doubles the time points of a converter run. Raising it back to 7
   (``set xtrtol=7``) at the default reltol of 1e-3 let the StrongARM keep
   the previous decision against up to 2.2 mV of top-plate difference, about
   0.9 LSB (staircase at tt, extracted CDAC: codes 49, 183 and 315 for
   inputs whose residues put them at 50.88, 182.54 and 314.34, error_lsb
   1.995). A Newton tolerance of 1e-3 of a 1 V node is about the signal that
   the latch resolves near its threshold, as the comparator bench already
   noted for 0.55 mV decisions. The converter decks now run trtol 7 with
   reltol 1e-4 and device bypass. On the first four staircase conversions
   at tt every one of the 48 decisions follows the sign of the top-plate
   difference, the effective inputs lie within 0.03 LSB of a run at trtol 1
   and reltol 1e-4, and the run takes 17% less CPU than the old setting
   (trtol 1, reltol 1e-3) and 45% less than trtol 1 with reltol 1e-4
   (scratch decks of four frames, all run side by side).

NAND latch starting metastable
   The operating point leaves the NAND latch balanced near 0.8 V, and it
   drifts to a rail during the run. The ``memory`` deck starts ``comp`` low
   with ``.ic``.

Latch pair drain-source above the limit
   The ``comparator`` bench put the StrongARM pair's V_DS at vdd + 0.176 V at
   ff_hot, vdd + 0.116 V at ss_hot and vdd + 0.098 V at tt, against
   vdd + 0.1 V. The peak came at the reset edge that follows a full-scale
   decision. The 1/0.5 um tail turned off within 0.1 ns and left its channel
   charge on the pair's source node, which fell to -0.13 V, while the drain
   node of the side that had not discharged floated near vdd and was kicked
   up by the output reset. The tail is now the smallest device
   (0.42/0.15 um, an eighth of the channel charge at about the same
   strength), and a dummy of the same size on ``clock_inverted``, with drain
   and source on the source node, takes back about half of what is left.
   The inner nodes carry wire estimates. The bench now reads vdd + 0.035 V
   at ff_hot, vdd + 0.030 V at ss_hot, vdd + 0.011 V at tt and vdd - 0.011 V
   at ss_cold, and at most vdd + 0.038 V over five mismatch samples at each
   corner (schematic). The other latch devices were still above the limit
   (see "Latch devices above the limit" below).

Thin headroom at the corners
   The first build left the preamplifier pair 0.070 V of margin at ff_hot
   (row 0.05 V) and the latch pair an overdrive of 0.164 V at ss_cold
   (row 0.15 V). Both follow the load V_GS, which is also the latch's input
   common mode. It rises with the tail current from ss_cold to ff_hot, so a
   lower V_GS helps the pair and hurts the latch. The loads and the latch
   pair are now both nfet_01v8_lvt at L = 2 um. The latch still tracks its
   input common mode, and the lower V_GS leaves room for the pair. The load
   width of 1.1 um sets the balance between the two. ``comparator``
   (schematic) now reads a pair margin of 0.112 V at ff_hot (0.091 V in the
   worst of five mismatch samples) and a latch overdrive of 0.195 V at
   ss_cold (0.179 V in the worst sample). The gain went from 3.4 to 4.3 at
   ff_hot. The lvt loads match less well, so the offset sigma at the
   comparator input rose from 2.4 to 3.0 mV (``offset``, 30 samples at tt),
   within the 4 mV budget.

Slow recovery with a larger bleed
   A first attempt lowered the load V_GS with a larger bleed, two thirds of
   the pair current instead of 0.6. In mismatch sample 3 at ss_cold
   (``comparator`` with five samples, schematic) the output that a
   full-scale input had starved was still 45 mV from its settled value at
   the next evaluation, and three small decisions after a large one came
   out wrong. The bleed went back to 0.6 of the pair current and the lvt
   loads give the headroom instead. The same sample then recovers to 98% of
   its settled output.

Comparator test sequence under mismatch
   The comparator's own offset (sigma 3.0 mV at its input, ``offset`` at tt)
   would swamp the 0.55 mV inputs of the ``comparator`` sequence in a
   mismatch sample. The deck first bisects for the sample's threshold to
   20 uV with the sequence switched off, from a settled reset, and then runs
   the whole sequence about that threshold. The offset itself is held by
   the offset row and the calibration range. What these rows check is that
   the comparator resolves 0.25 LSB in time and recovers from full scale
   wherever its threshold lies, and memory of a large decision still counts
   against the 0.55 mV.

Fixed attenuation in the noise and offset decks
   ``noise`` and ``offset`` referred their results to the converter input
   with alpha = 0.81, while alpha moves with the corner. Each deck now takes
   alpha from an AC run in the same deck. The six MSB bottom plates of each
   side are driven in antiphase and the top plates carry the array (by its
   ports, so the extracted array fits the same lines), the reset switches
   held off and the comparator's input. The schematic gives 0.847 at tt,
   0.869 at ss_cold, 0.850 at ss_hot and 0.773 at ff_hot, where the MIM
   capacitors are at their low corner. With it ``noise`` reads 0.157 LSB rms
   at ff_hot, a little over the 0.15 LSB design target, and 0.08 to
   0.11 LSB at the other corners. ``offset`` reads a sigma of 3.55 mV at the
   converter input (30 samples at tt, alpha 0.844 to 0.849). The small
   input of the ``comparator`` sequence went from 0.6 to 0.55 mV, which is
   0.25 LSB at the ff_hot alpha.

Latch devices above the limit
   The ``comparator`` bench also reports, as ``stress_margin_v``, how far
   the largest gate-source, gate-drain or drain-source voltage of any
   preamplifier or StrongARM transistor in its whole run stays below
   vdd + 0.1 V, and names that device in a comment line. With the first
   latch the margin was -0.084 V at ff_hot and -0.073 V at
   tt_hot_high_supply (schematic), set by the drain-node reset PMOS M10
   from gate to drain (2.164 V at ff_hot, the worst of five mismatch
   samples -0.088 V). Two effects were behind it. When the tail turns on,
   the 2/2 um pair forms its channel and draws that charge out of its drain
   nodes faster than a 1 um reset PMOS can supply it, so ``fp`` rose
   0.17 V above vdd while the reset gate sat at vss. At the reset edge the
   fast rise of ``clock_inverted`` kicked ``clock_delayed`` 0.12 V above
   vdd through the delay inverter's gate-drain capacitance, which loaded
   M14, and through the reset PMOS's overlap lifted the drain node that had
   not discharged.

   Trials of the ``comparator`` deck at ff_hot (schematic, nominal models)
   showed that wider reset devices alone bring M10 down, to vdd + 0.12 V
   at 2 um and vdd + 0.08 V at 4 um, but couple more of that kick into the
   floating drain node, so the pair's V_DS rose to vdd + 0.08 V. The fix
   has four parts. The reset PMOS are 5 um wide. A 2 x 2 um MIM capacitor
   (about 10 fF) on ``clock_delayed`` removes the kick and holds the reset
   devices on longer into evaluation. M14 is 1 um wide, and the dummy on
   ``src`` is three times the tail's width, which keeps ``src`` above
   -0.02 V at the reset edge. M12 went to minimum length, since with
   L = 0.5 um ``clock_inverted`` was pulled 0.1 V below vss as
   ``latch_clk`` fell and M11 reached vdd + 0.10 V at tt. The first three
   parts alone left a margin of -0.003 V at tt.

   The ``comparator`` bench (schematic, nominal and the worst of five
   mismatch samples) now reads:

   ==================  ==================  ==================
   corner              stress_margin_v     latch_vds_excess_v
   ==================  ==================  ==================
   tt                  0.019 (0.017)       0.065 (0.068)
   ss_cold             0.029 (0.025)       0.061 (0.065)
   ss_hot              0.029 (0.027)       0.061 (0.065)
   ff_hot              0.016 (0.014)       0.054 (0.057)
   tt_hot_high_supply  0.018 (0.017)       0.064 (0.066)
   tt_hot_low_supply   0.033 (0.032)       0.060 (0.063)
   ff_hot_low_supply   0.032 (0.031)       0.051 (0.054)
   ==================  ==================  ==================

   The smallest margin is now set by the output reset PMOS M7 and M8 from
   gate to drain, about vdd + 0.08 V, where ``latch_clk`` from its kit
   NOR gate dips 0.05 V below vss while the outputs are kicked above vdd.
   The pair's V_DS rose from vdd + 0.035 V to vdd + 0.054 V at ff_hot, as
   the wider reset devices still couple some charge into the floating
   drain node. The longer hold-off costs decision time, which went from
   2.3 to 3.1 ns at ff_hot and from 4.9 to 6.4 ns at ss_cold. It also
   lengthens the latch's integration, so ``noise`` now reads 0.142 LSB rms
   at ff_hot, within the 0.15 LSB design target (0.157 before), and 0.076
   to 0.103 LSB at the other corners. ``offset`` reads a sigma of 3.55 mV at
   the converter input (30 samples at tt), as before.

Clamp on the preamplifier outputs
   The preamplifier outputs carry the clamp described under "DAC settling
   with the preamplifier as load". The ``comparator`` bench (schematic)
   gives the same headroom, overdrive, gain and decision time as before
   within 0.03 ns and 0.03 in gain, and the latch pair's V_DS peak after a
   full-scale decision rose by up to 0.014 V:

   ==================  ==================  ===============  ============
   corner              latch_vds_excess_v  stress_margin_v  preamp_gain
   ==================  ==================  ===============  ============
   tt                  0.065 -> 0.078      0.019 -> 0.021   4.95 -> 4.95
   ss_cold             0.061 -> 0.062      0.029 -> 0.029   5.14 -> 5.12
   ss_hot              0.061 -> 0.071      0.029 -> 0.029   4.82 -> 4.79
   ff_hot              0.054 -> 0.051      0.016 -> 0.016   4.32 -> 4.32
   tt_hot_high_supply  0.064 -> 0.078      0.018 -> 0.019   4.92 -> 4.92
   tt_hot_low_supply   0.060 -> 0.070      0.033 -> 0.030   4.60 -> 4.60
   ff_hot_low_supply   0.051 -> 0.059      0.032 -> 0.032   4.20 -> 4.20
   ==================  ==================  ===============  ============

   Over five mismatch samples at each of the four corners the worst figures
   are a latch V_DS of vdd + 0.081 V (tt), a device-voltage margin of
   0.015 V and a pair margin of 0.092 V (ff_hot), a latch overdrive of
   0.173 V and a decision time of 7.15 ns (ss_cold), and a gain of 4.08,
   with no wrong or unheld decision. ``noise`` reads 0.139 LSB rms at
   ff_hot and 0.074 to 0.102 LSB at the other corners, ``memory`` at most
   0.0073 mV. ``offset`` (30 samples at tt) gives a sigma of 2.88 mV at the
   comparator input and 3.43 mV at the converter input. The two new devices
   take their own draws from the seeded sequence, so every sample differs
   from the earlier run, and 30 samples pin a sigma down only to about 13%.

Output reset PMOS at the fast cold crossing
   At the range crossing ff, -40 C and 1.98 V with high passives, the
   StrongARM output reset PMOS (M7, M8) reached 2.078 V gate to drain in
   the nominal run and 2.0803 V in one of five mismatch samples, 0.3 mV
   over vdd + 0.1 V (``signoff sim benches/crossings.toml comparator
   --corner ff_cold_passives_high``, schematic). At the reset edge the
   output that was low rises through its reset PMOS in about 0.15 ns and
   kicks the output that was high to 2.08 V through the gate-drain
   capacitance of M4 and M6, while latch_clk sits at 0 V. The comparator
   bench also drove latch_clk straight from a NOR, where the core has a
   buf_2 and 10 fF of wire after it. With the core's buffer in the bench the
   margin fell to -2.3 mV (four of five samples over). A wider reset PMOS
   (W = 2) sped up the rising output and raised the kick to 2.10 V, and a
   narrower one (W = 0.6) held the high output less firmly and also reached
   2.10 V. Each output now carries an NMOS gate capacitor (M16, M17,
   W = 0.42, L = 1, about 4 fF), which brings the kick down to 2.061 V
   nominal. The same run then reads 0.0175 V of margin at worst over the
   five samples, ff_hot reads 0.0245 V, and the ss_cold decision time
   rises from 7.15 to 8.29 ns at worst, against 15 ns
   (``signoff sim signoff/hogbit.toml comparator --corner ss_cold,ff_hot
   --samples 5``, schematic).

Comparator benches clocked unlike the core
   The core drives latch_clk from a NOR2 through a buf_2 with 10 fF of
   wire, but the ``offset`` and ``noise`` benches, and with them the
   model's offset and noise decks, drove it from the bare NOR2, and the
   ``comparator`` and ``memory`` benches each wrote the core's buffer out
   by hand. The latch clock is now one subcircuit, ``latch_clock`` in
   ``spice/comparator.spice``, which the core and all four benches use.
   With the core's sharper edge the offset bench reads a sigma of 3.90 mV
   at the converter input and 3.28 mV at the comparator, against 3.41 and
   2.88 mV before, and one of its 30 samples sits at 9.7 mV at the
   comparator (``signoff sim signoff/hogbit.toml offset --corner tt``,
   schematic, extracted CDAC). The noise estimate did not move (0.1375 LSB
   at ff_hot). The ``logic`` bench's range case now takes 3.5 times
   3.28 mV and still ends no search at an end of the lower array.

Model parameters
----------------

Core deck tracked for too short a time
   The first core deck of the ``sndr`` bench tracked the full-scale input
   step for 40 ns instead of three cycles, to save CPU. At ss_cold the
   sampled error was still 6.3% of the step when reset_top fell, and the
   settling fit stopped the run (``sndr``, ss_cold, two samples, extracted
   CDAC). The step kicks top_p up to 1.40 V, and top_reset slews it back at
   about 25 mV/ns for some 60 ns before the exponential tail starts. The
   deck now tracks for the full three cycles, and the error left at the
   sampling instant is 0.0009 LSB at ss_cold. The ``settle`` bench does not
   see the top plates, since it reads only the bottom plates against the
   input.

Model parameters over their CPU budget
   The first set of parameter decks took 21 to 22 s of CPU a sample at
   ss_cold against 20 s for a whole sample with its two model runs
   (``sndr``, ss_cold, two samples): 10.4 to 10.9 s in the core deck and
   8.5 to 10.1 s in the offset search. The search ran inside the offset
   bench's own deck, whose second comparator and array, there only for
   alpha, were simulated in every one of its 14 transients. The search now
   sits in ``benches/offset_search.inc``. The offset bench includes it ahead
   of its alpha fixture, so its elements and mismatch draws keep their
   order, and its first two samples at tt print the same
   comparator_offset_mv as before (-0.615235 and -1.53321 mV). The model's
   deck includes the search alone. The core deck's largest step went from
   1 to 2 ns, which moved alpha by less than 0.01% and tau_s by 1%, and its
   two unit steps were merged into one. Over the 80 samples of
   ``make sndr SEEDS=20`` a sample took 8.1 to 18.3 s of CPU (median
   12.4 s) on the shared machine.

Latch integration window too short at ss_cold
   Once the model's offset deck took the core's buffered latch clock, one
   of 80 draws in the CI run of commit 6e26e9f (ss_cold, draw 13) stopped
   the ``sndr`` bench: the run that times the latch's integration ended
   12 ns into the deck, 4.9 ns after latch_clk rose, with both StrongARM
   outputs still at vdd, so the measure failed and no noise band could be
   set. The run now lasts 30 ns, which stays inside the evaluation phase
   (the clock rises again near 36 ns), and the 20 ns bound on the
   integration time is unchanged. All 80 draws then ran (``signoff sim
   signoff/hogbit.toml sndr --samples 20`` at each corner).

Latch-clock delay read short at trtol 7
   With the model's core deck at trtol 7, the latch clock's first edge was
   crossed in one or two time points, and the deck read the clock delay as
   173 ps against 473 ps, which moved dac_residual by 1.2e-5. The deck now
   places clock breakpoints every 100 ps over the first 1.5 ns of the
   evaluation and fails if the edge falls outside that window.

Smaller block decks redraw the mismatch
   ngspice draws each device's mismatch in netlist order, so a deck with
   fewer blocks than hogbit_core changes the draws of the blocks it keeps.
   A step deck of the array, top_reset, the comparator, the switches and two
   drivers matched the core's top-plate ground within 0.4 fF without
   mismatch, but was up to 5.6 fF off at seeds 1 to 3 (alpha 0.25%). The
   model keeps one whole core deck, now at trtol 7 with the KLU solver
   (6.1 s against 10.7 s of CPU a draw, run back to back).

Comparator peaks under-resolved by a uniform step
   The comparator bench's uniform 10 ps step read the latch-pair and
   device-voltage peaks 0.2 to 0.8 mV low against a run at trtol 1 with
   10 ps steps. Its pattern run now uses trtol 1 under a 50 ps ceiling
   (ff_hot, seed 2: 0.0520 V against 0.0521 V, the old deck 0.0513 V), and
   every search trial stops 1 ns after the latch decides.

Settling figures follow the core deck's step ceiling
   At ff_hot, seed 2, a core deck with 0.5 ns steps gives tau_s 1.86 ns
   against 1.70 to 1.73 ns at the 2 ns ceiling, and dac_residual -7.3e-5 to
   -7.8e-5 against -6.7e-5 to -7.3e-5. Both stay far below what moves a
   code (the residual is 0.0001 of a step), and the deck keeps the 2 ns
   ceiling. This is not mended.

Model and logic bench
---------------------

Calibration range at 3.5 sigma of offset
   In the ``logic`` bench (model, ideal array with the plan's top-plate
   parasitic of 5.5 units, alpha 0.81) an offset of 3.5 times 4.5 mV at the
   comparator with 4 units on each bridge node moves one side's 1r search
   by 14.1 LSB-segment units. The 1r capacitor weighs 34 units with that
   bridge-node parasitic, so the search needs 48 of the 47 units below it
   and all 16 searches on that side end at the top of the lower array, for
   both signs of offset. At the plan's offset budget of 4.0 mV sigma two of
   the 16 searches on each side still end at the top, with 0.36 mV of
   comparator noise. The lower array has room for the offset that the
   comparator has, not for the budget: at the offset bench's 3.28 mV sigma
   (30 samples, tt, schematic, with the core's latch clock) 3.5 sigma moves
   the search by about 10 units and every search ends inside the array. The
   bench now runs the range case at 3.5 times 3.28 mV as a counted case, and
   at 3.5 times 4.0 mV as a listed
   miss that prints its failures without counting them
   (``signoff sim signoff/hogbit.toml logic --corner tt``: failures 0, two
   listed misses). Widening the range would take more lift or LSB units in
   the drawn array, which was not done.

Calibration gain short of the stretch row
   The specification's stretch asks calibration to raise the median SNDR
   by 8 dB. The first ``make sndr SEEDS=20`` (model, extracted CDAC) gave
   a mean gain of 1.65 to 2.46 dB a corner, and the run after the
   comparator and clock changes 1.77 to 2.51 dB (CI run of commit 4dc4d01),
   and the run after the latch clock became one subcircuit 1.93 to 2.63 dB
   (``sndr`` at each corner, 20 draws, the draws of the CI run). The reset
   weights reach 58.3 to 59.4 dB at the median, against 61.9 dB for an
   ideal 10-bit quantiser, because the kit's MIM units match to 0.12% each (review
   R24). What calibration removes is mostly the comparator offset, which
   pushes a 0 dBFS sine into the clamp, and the bridge-node gain; the
   draws with the largest offset gain 5.6 to 6.1 dB. No change of the
   calibration can add 8 dB to a median that sits 2.5 to 3.6 dB below the
   quantisation limit, so the row is left as measured and unmet in
   signoff/pending.

Sequencer flow
--------------

The sequencer goes through the kit's stock OpenROAD flow (sky130hd) from
``flow/run.py``, which the ``flow`` bench runs. Figures below come from the
flow's routed layout, with parasitics from its own extraction, timed by
OpenSTA one Liberty corner at a time with the 5% derate.

Of the closing settings for a stock flow, the flow takes CORNERS = slow
fast with both Liberty lists and a hold margin of 0.1 ns. It does not
re-source the SDC after the clock tree with its ports counted from the mean
clock arrival at the registers (SKIP_CTS_REPAIR_TIMING with POST_CTS_TCL):
the DAC bits drive the analog core, whose latch clock comes from clk
through kit gates, not from the sequencer's tree, so their 3 ns is counted
from the clk pin with the tree's delay included, which is the stricter
budget. No conb_1 is placed, so its padding is not needed.

DAC bits late from the clock
   The first run (``CORE_UTILIZATION`` 40, ``ss_100C_1v60`` as the slow
   corner, clk driven by a buf_1 as in hogbit_core) left the DAC bits
   3.44 ns after clk, a setup slack of -0.54 ns against the 3 ns budget.
   Of that, 2.0 ns was the clock tree behind a buf_1 whose 0.83 ns slew
   slowed the root buffer too, and 1.21 ns came from the dfstp_1 that
   holds every bit that resets high. Repair could not help, because a
   dfstp is slow at every drive strength (1.37, 1.39 and 1.49 ns for
   dfstp_1, _2 and _4 into 10 fF at ss_n40C_1v60, against 0.86 ns for a
   dfrtp_1). Flops with a set input are now excluded from synthesis, so
   those bits become a dfrtp between two inverters, and the SDC takes clk
   from a clkbuf_8, which hogbit_core must then use for the sequencer
   clock. The flow's post-tree repair now aims for 0.2 ns of setup margin.

Slow corner taken hot
   On the first layout the two 1.6 V ss libraries gave setup slacks of
   -0.54 ns (``ss_100C_1v60``) and -1.31 ns (``ss_n40C_1v60``), since the
   kit's cells are slower cold at low supply. Hold was 0.18 ns at
   ``ff_n40C_1v95`` and 0.20 ns at ``ff_100C_1v95``. The flow now repairs
   and reports at ``ss_n40C_1v60`` and ``ff_n40C_1v95``. Neither library
   sits exactly at the macro's supply range (1.62 to 1.98 V), and the kit
   has none closer.

Core larger than the logic budget
   At 40% utilization the core was 69,066 um2 against the plan's
   0.05 mm2 for logic. At 55% (``PLACE_DENSITY`` 0.65) it is 51,302 um2,
   and the router ends with no violation.

Results
   ``signoff sim signoff/hogbit.toml flow --corner tt`` on 2 cores took
   11 min 56 s (20 min of CPU, most of it in detailed routing):

   ====================  ===========================================
   figure                value
   ====================  ===========================================
   slack_slow_ns         0.233 (setup, to dac_p[0]; hold 0.814)
   slack_fast_ns         0.190 (hold; setup 2.008)
   clock_to_output_ns    2.667 (dac_p[0], ss_n40C_1v60)
   violations            0 routing, 0 antenna
   power_mw              0.484 (tt_025C_1v80)
   cells                 3987, of which 680 tap cells and 359 flops
   core_area_um2         51,302 (die 52,806)
   ====================  ===========================================

   The power takes its activity from the logic bench's own run
   (``build/model/logic_tb +vcd=FILE``: reset, one calibration, then 256
   conversions of a full-scale sine near Nyquist, with the sequencer inside
   the real-number model). The timing is the flow's own, on its RC
   extraction, not signoff's. The power figure above was the first build's
   and was wrong, as the next note explains.

Logic power estimate set by OpenSTA's propagated register activity
   The VCD is of the RTL, so ``read_vcd`` matched only the 46 ports of the
   flat routed netlist, and OpenSTA propagated the activity of every
   register from them. The one flop that the power-up fix added (``primed``)
   moved that estimate from 0.48 to 0.594 mW. Synthesis mapped the adders
   and multiplexers a little differently, and their propagated activity
   more than doubled, while the flops and the clock tree stayed at 0.41 mW.
   The power run now gives every register output its activity and duty
   from the same VCD (``flow/run.py`` matches each named net of the routed
   netlist to its RTL bit and sets it with ``set_power_activity``). Both
   netlists then give 0.717 and 0.718 mW (``signoff sim signoff/hogbit.toml
   flow``, tt Liberty), so the figure no longer follows the mapping. The
   logic alone was over the specification's 0.7 mW, and with the 0.124 mW
   of the analog core the total was 0.84 mW. The flops took 0.256 mW,
   nearly all of it drawn by their clock pins, the clock tree 0.160 mW and
   the combinational logic 0.301 mW, much of it in the decision-weight
   multiplexer, whose select lines change every cycle. Counting only the
   256 conversions after the calibration, a run outside CI gave 0.661 mW.
   The weights, sums, offset and divider change only at the end of a
   calibration frame and while normalising, so 258 of the 364 flops now run
   on a clock gated by ``normalising || (frame_end && frame !=
   CONVERSION)``, through the platform's ``OPENROAD_CLKGATE`` (the kit's
   ``dlclkp_1``). The flops then take 0.10 mW and the clock tree 0.08 mW,
   and the logic draws 0.483 mW (CI run of the code of commit f6c33c9).

DAC bits late behind the calibration clock gate
   The clock tree builder took the gate as a sink and balanced the ungated
   registers to the latency of the gate's own subtree. The DAC bits' flops
   then saw the clock 2.12 ns after the pin instead of 1.37 ns, the bits
   arrived 3.34 ns after clk, and the slow corner's setup slack was
   -0.44 ns. The flow now runs the tree builder with
   ``-no_insertion_delay``, so it builds the two trees apart. The gated
   registers talk to the others only over whole clock periods, and the
   hold repair covers the skew between them. The DAC bits then arrive
   2.44 ns after clk, with 0.46 ns of setup slack at the slow corner and
   0.146 ns of hold slack at the fast one (``signoff sim
   signoff/hogbit.toml flow``). The converter decks keep their 2.67 ns.
