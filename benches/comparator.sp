Hogbit comparator operating point, gain and decision time

* Operating point figures come from the transient, not from .op, so a latch can never be left
* metastable by a failed operating point. V_DSAT and V_TH are the kit model's own, read as @m device
* parameters. A 0.25 LSB input at the converter is 0.57 mV here at the lowest alpha (0.773 at ff_hot,
* from the noise deck; 1 LSB = 2.93 mV), so the small input is 0.55 mV.
* Under mismatch the comparator's own offset of a few mV would swamp that input, so the deck first
* finds the threshold with the test sequence switched off and then runs the sequence around it.

.include $ROOT/spice/comparator.spice

.param period = 62.5n
.param pattern = 0
.param threshold = 0
.param small = {0.55m*pattern}
.param large = {1.2*pattern}

vsupply vdd 0 {vdd}
vground vss 0 0
vcm cm 0 {vcm_top}
vthreshold_p threshold_p cm {threshold/2}
vthreshold_n threshold_n cm {-threshold/2}

* Clock high first, so every evaluation starts from a clean reset
vclock clock_drive 0 pulse({vdd} 0 {period/2} 2n 2n {period/2 - 2n} {period})
rclock clock_drive clock 100
venable enable_drive 0 {vdd}
renable enable_drive enable 100
xclock_buffer clock 0 0 vdd vdd clock_buffered sky130_fd_sc_hd__buf_2
xenable_inverter enable 0 0 vdd vdd enable_n sky130_fd_sc_hd__inv_1
xlatch_clock clock_buffered enable_n latch_clk vdd 0 latch_clock

* Differential input, one value per cycle, changed early in the clock-high phase
* Evaluations: -large, +small, -small, +small, +small, -small, +large, -small, -large, +small
vtop_p drive_p threshold_p pwl(
+ 0 {-large/2}
+ {1*period + 3n} {-large/2} {1*period + 5n} {small/2}
+ {2*period + 3n} {small/2} {2*period + 5n} {-small/2}
+ {3*period + 3n} {-small/2} {3*period + 5n} {small/2}
+ {5*period + 3n} {small/2} {5*period + 5n} {-small/2}
+ {6*period + 3n} {-small/2} {6*period + 5n} {large/2}
+ {7*period + 3n} {large/2} {7*period + 5n} {-small/2}
+ {8*period + 3n} {-small/2} {8*period + 5n} {-large/2}
+ {9*period + 3n} {-large/2} {9*period + 5n} {small/2})
vtop_n drive_n threshold_n pwl(
+ 0 {large/2}
+ {1*period + 3n} {large/2} {1*period + 5n} {-small/2}
+ {2*period + 3n} {-small/2} {2*period + 5n} {small/2}
+ {3*period + 3n} {small/2} {3*period + 5n} {-small/2}
+ {5*period + 3n} {-small/2} {5*period + 5n} {small/2}
+ {6*period + 3n} {small/2} {6*period + 5n} {-large/2}
+ {7*period + 3n} {-large/2} {7*period + 5n} {small/2}
+ {8*period + 3n} {small/2} {8*period + 5n} {large/2}
+ {9*period + 3n} {large/2} {9*period + 5n} {-small/2})
rtop_p drive_p top_p 100
rtop_n drive_n top_n 100
ctop_p top_p 0 1.2p
ctop_n top_n 0 1.2p

xcomp top_p top_n latch_clk comp vdd vss comparator
xcomp_load comp 0 0 vdd vdd comp_buffered sky130_fd_sc_hd__buf_2

* A 0.55 mV decision needs a tighter reltol than the default 1e-3
.options reltol=1e-4

.control
set num_threads=1
let period = 62.5e-9
let cycles = 10

* Threshold search, one reset and one evaluation a trial, comp read before the next clock rise:
* bisection over plus and minus 20 mV to 20 uV, then a trial at an end of the range only if the
* search never left it, so a threshold outside the range is still refused. The operating point is
* already a settled reset, so the search cuts the first clock-high phase to 2 ns. A trial stops 1 ns
* after a StrongARM output has fallen to a tenth of the supply, when comp has settled.
save v(comp) v(vdd) v(xcomp.arm_p) v(xcomp.arm_n)
let supply = @vsupply[dc]
let decided = 0.1*supply
set decided = $&decided
alter @vclock[pulse] = [ $&supply 0 2e-9 2e-9 2e-9 29.25e-9 62.5e-9 ]
set t_register = 32.25e-9
set low = -20e-3
set high = 20e-3
set bottom_set = 0
set top_set = 1
set step = 0
repeat 13
  set run = 1
  if $step lt 11
    let middle = ($low + $high)/2
    set trial = $&middle
  else
    set run = 0
    if ($step eq 11) and ($low eq -20e-3)
      set run = 1
      set trial = $low
    end
    if ($step eq 12) and ($high eq 20e-3)
      set run = 1
      set trial = $high
    end
  end
  if $run eq 1
    let half_trial = $trial/2
    alter vthreshold_p dc = $&half_trial
    let half_trial = -$trial/2
    alter vthreshold_n dc = $&half_trial
    stop when v(xcomp.arm_p) < $decided
    stop when v(xcomp.arm_n) < $decided
    tran 100p $t_register
    delete all
    let t_read = min(time[length(time) - 1] + 1e-9, $t_register)
    if time[length(time) - 1] lt t_read
      stop when time > $&t_read
      resume
      delete all
    end
    meas tran comp_trial find v(comp) at=$&t_read
    let trial_set = comp_trial gt v(vdd)[0]/2
    if $step lt 11
      if trial_set
        set high = $trial
      else
        set low = $trial
      end
    else
      if $step eq 11
        set bottom_set = $&trial_set
      else
        set top_set = $&trial_set
      end
    end
    destroy all
  end
  let next = $step + 1
  set step = $&next
end
if ($bottom_set ne 0) or ($top_set ne 1)
  echo "error: the comparator threshold lies outside plus or minus 20 mV, so no figure is printed"
  quit 1
end
let threshold_v = ($low + $high)/2
let threshold_mv = threshold_v*1e3
alterparam threshold = $&threshold_v
alterparam pattern = 1
reset

save v(clock) v(latch_clk) v(comp) v(top_p) v(top_n) v(xcomp.pre_p) v(xcomp.pre_n) v(xcomp.xpre.tail) v(xcomp.xarm.src) v(xcomp.xarm.fn) v(xcomp.xarm.fp) v(vdd)
save v(vss) v(xcomp.xpre.pbias) v(xcomp.xpre.nbias) v(xcomp.arm_p) v(xcomp.arm_n) v(xcomp.xarm.clock_inverted) v(xcomp.xarm.clock_delayed)
save @m.xcomp.xpre.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcomp.xpre.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xcomp.xpre.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xcomp.xarm.xm1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xcomp.xarm.xm2.msky130_fd_pr__nfet_01v8_lvt[vth]
* Steps held to trtol 1 under a 50 ps ceiling take a fifth of the time points of a uniform 10 ps
* step. The device-voltage peaks then read up to 0.7 mV higher than with the 10 ps step, and within
* about 0.1 mV and 2 ps of a 10 ps ceiling at trtol 1.
option trtol=1
tran 50p 640n

let half = v(vdd)[0]/2
let input = v(top_p) - v(top_n)
let preamp_out = v(xcomp.pre_p) - v(xcomp.pre_n)

* Headroom at the end of the second reset phase, with the small input
let t_op = period + period/2 - 1e-9
meas tran tail_v find v(xcomp.xpre.tail) at=$&t_op
meas tran pre_p_v find v(xcomp.pre_p) at=$&t_op
meas tran pre_n_v find v(xcomp.pre_n) at=$&t_op
meas tran supply_v find v(vdd) at=$&t_op
meas tran pair_p_vdsat find @m.xcomp.xpre.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&t_op
meas tran pair_n_vdsat find @m.xcomp.xpre.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&t_op
meas tran tail_vdsat find @m.xcomp.xpre.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&t_op
let pair_margin_p = tail_v - pre_n_v - abs(pair_p_vdsat)
let pair_margin_n = tail_v - pre_p_v - abs(pair_n_vdsat)
let pair_margin_v = min(pair_margin_p, pair_margin_n)
let tail_margin_v = supply_v - tail_v - abs(tail_vdsat)

* Latch overdrive at the end of the second evaluation, where the decision is over, the tail has pulled
* the latch source to vss and the preamp outputs have recovered from the kickback of the edge
let t_late = 2*period - 1e-9
meas tran src_v find v(xcomp.xarm.src) at=$&t_late
meas tran latch_in_p find v(xcomp.pre_p) at=$&t_late
meas tran latch_in_n find v(xcomp.pre_n) at=$&t_late
meas tran latch_vth_p find @m.xcomp.xarm.xm1.msky130_fd_pr__nfet_01v8_lvt[vth] at=$&t_late
meas tran latch_vth_n find @m.xcomp.xarm.xm2.msky130_fd_pr__nfet_01v8_lvt[vth] at=$&t_late
let latch_overdrive_v = min(latch_in_p - src_v - latch_vth_p, latch_in_n - src_v - latch_vth_n)

* Drain-source peak of the latch input pair, against the device limit of vdd + 0.1 V
let pair_vds = max(v(xcomp.xarm.fn), v(xcomp.xarm.fp)) - v(xcomp.xarm.src)
meas tran latch_vds_max_v max pair_vds
let latch_vds_excess_v = latch_vds_max_v - supply_v

* Device voltages of every preamp and StrongARM transistor over the whole run.
* These lists follow the two schematics and must be edited with them.
set device = ( xpre.m1 xpre.m2 xpre.m3 xpre.m4 xpre.m5 xpre.m6 xpre.m7 xpre.m8 xpre.m9 xpre.m10
+ xpre.m11 xpre.m12
+ xarm.m0 xarm.m1 xarm.m2 xarm.m3 xarm.m4 xarm.m5 xarm.m6 xarm.m7 xarm.m8
+ xarm.m9 xarm.m10 xarm.m11 xarm.m12 xarm.m13 xarm.m14 xarm.m15 xarm.m16 xarm.m17 )
set drain = ( xcomp.pre_n xcomp.pre_p xcomp.pre_n xcomp.pre_p xcomp.pre_n xcomp.pre_p
+ xcomp.xpre.tail xcomp.xpre.pbias xcomp.xpre.pbias xcomp.xpre.nbias
+ xcomp.pre_p xcomp.pre_n
+ xcomp.xarm.src xcomp.xarm.fn xcomp.xarm.fp xcomp.arm_n xcomp.arm_p xcomp.arm_n xcomp.arm_p
+ xcomp.arm_n xcomp.arm_p xcomp.xarm.fn xcomp.xarm.fp
+ xcomp.xarm.clock_inverted xcomp.xarm.clock_inverted xcomp.xarm.clock_delayed xcomp.xarm.clock_delayed
+ xcomp.xarm.src vss vss )
set gate = ( top_p top_n xcomp.pre_n xcomp.pre_p xcomp.xpre.nbias xcomp.xpre.nbias
+ xcomp.xpre.pbias xcomp.xpre.pbias xcomp.xpre.nbias xcomp.xpre.nbias
+ xcomp.pre_p xcomp.pre_n
+ latch_clk xcomp.pre_p xcomp.pre_n xcomp.arm_p xcomp.arm_n xcomp.arm_p xcomp.arm_n
+ latch_clk latch_clk xcomp.xarm.clock_delayed xcomp.xarm.clock_delayed
+ latch_clk latch_clk xcomp.xarm.clock_inverted xcomp.xarm.clock_inverted
+ xcomp.xarm.clock_inverted xcomp.arm_n xcomp.arm_p )
set source = ( xcomp.xpre.tail xcomp.xpre.tail vss vss vss vss
+ vdd vdd vss vss
+ xcomp.pre_n xcomp.pre_p
+ vss xcomp.xarm.src xcomp.xarm.src xcomp.xarm.fn xcomp.xarm.fp vdd vdd
+ vdd vdd vdd vdd
+ vdd vss vdd vss
+ xcomp.xarm.src vss vss )

* A device whose nodes are missing from the run leaves checked short, and no figure is printed
let device_worst_v = 0
let checked = 0
set device_worst = none
let k = 1
while k le $#device
  set d = $drain[$&k]
  set g = $gate[$&k]
  set s = $source[$&k]
  let gs_peak = vecmax(abs(v($g) - v($s)))
  let gd_peak = vecmax(abs(v($g) - v($d)))
  let ds_peak = vecmax(abs(v($d) - v($s)))
  let checked = checked + 0*(gs_peak + gd_peak + ds_peak + vecmax(v($d)) + vecmax(v($g)) + vecmax(v($s))) + 1
  if gs_peak gt device_worst_v
    let device_worst_v = gs_peak
    set device_worst = "$device[$&k] gate to source"
  end
  if gd_peak gt device_worst_v
    let device_worst_v = gd_peak
    set device_worst = "$device[$&k] gate to drain"
  end
  if ds_peak gt device_worst_v
    let device_worst_v = ds_peak
    set device_worst = "$device[$&k] drain to source"
  end
  let k = k + 1
end
if checked ne $#device
  echo "error: device voltages missing for some preamp or StrongARM transistors, so no figure is printed"
  quit 1
end
let stress_margin_v = v(vdd)[0] + 0.1 - device_worst_v

* Preamp gain from the ends of reset phases 2 and 3 (+small, then -small). Phase 2 follows the large
* input of the first evaluation, so a slow recovery from it shows up here as lost gain.
let t_gain_a = 1*period + period/2 - 1e-9
let t_gain_b = 2*period + period/2 - 1e-9
meas tran in_a find input at=$&t_gain_a
meas tran in_b find input at=$&t_gain_b
meas tran out_a find preamp_out at=$&t_gain_a
meas tran out_b find preamp_out at=$&t_gain_b
let preamp_gain = (out_a - out_b)/(in_a - in_b)
let small_input_mv = (in_a - in_b)/2*1e3

* Decision time in the small-input evaluations, from latch_clk rising to comp at half supply
let decision_worst = 0
foreach k 2 3 4 6 8 10
  let t_start = ($k - 1)*period
  meas tran decision trig v(latch_clk) val=$&half rise=1 td=$&t_start targ v(comp) val=$&half cross=1 td=$&t_start
  let decision_worst = max(decision_worst, decision)
end
let decision_ns = decision_worst*1e9

* Result registered at each clock rise
compose expected values 0 1 0 1 1 0 1 0 0 1
let comp_errors = 0
let k = 0
while k lt cycles
  let t_register = (k + 1)*period + 1e-9
  meas tran comp_at find v(comp) at=$&t_register
  if abs((comp_at gt half) - expected[k]) gt 0.5
    let comp_errors = comp_errors + 1
  end
  let k = k + 1
end

* Clock-high phases in which comp crossed half supply
let comp_glitches = 0
let k = 1
while k le cycles
  let t_from = k*period + 1e-9
  let t_to = k*period + period/2 + 1e-9
  meas tran comp_max max v(comp) from=$&t_from to=$&t_to
  meas tran comp_min min v(comp) from=$&t_from to=$&t_to
  if (comp_max gt half) and (comp_min lt half)
    let comp_glitches = comp_glitches + 1
  end
  let k = k + 1
end

echo "threshold_mv = $&threshold_mv"
echo "pair_margin_v = $&pair_margin_v"
echo "tail_margin_v = $&tail_margin_v"
echo "latch_overdrive_v = $&latch_overdrive_v"
echo "latch_vds_excess_v = $&latch_vds_excess_v"
echo "stress_margin_v = $&stress_margin_v"
echo "# stress_margin_v is set by $device_worst at $&device_worst_v V"
echo "preamp_gain = $&preamp_gain"
echo "small_input_mv = $&small_input_mv"
echo "decision_ns = $&decision_ns"
echo "comp_errors = $&comp_errors"
echo "comp_glitches = $&comp_glitches"
.endc
.end
