Hogbit comparator decision memory

* The top plates float on 1.2 pF each, as they do on the CDAC, so any charge that the comparator
* kicks onto them stays there until the next decision. We bisect on the second of two decisions, once
* with the first evaluation held off for the reference and once after each large input.

.include $ROOT/spice/comparator.spice

.param period = 62.5n
.csparam supply = {vdd}

vsupply vdd 0 {vdd}
vcm cm 0 {vcm_top}

* Clock high for the first 15 ns, then two evaluations
vclock clock_drive 0 pulse({vdd} 0 15n 2n 2n {period/2 - 2n} {period})
rclock clock_drive clock 100
venable enable_drive 0 pwl(0 {vdd} 55n {vdd} 57n {vdd} 200n {vdd})
renable enable_drive enable 100
xclock_buffer clock 0 0 vdd vdd clock_buffered sky130_fd_sc_hd__buf_2
xenable_inverter enable 0 0 vdd vdd enable_n sky130_fd_sc_hd__inv_1
xlatch_clock clock_buffered enable_n latch_clk vdd 0 latch_clock

* Bottom plates step to the large input, then 3 ns after the clock rise to the small one
vtop_p drive_p cm pwl(0 0 2n 0 49.25n 0 51.25n 0 200n 0)
vtop_n drive_n cm pwl(0 0 2n 0 49.25n 0 51.25n 0 200n 0)
rdrive_p drive_p bottom_p 100
rdrive_n drive_n bottom_n 100
ctop_p bottom_p top_p 1.2p
ctop_n bottom_n top_n 1.2p
rhold_p top_p cm 1e12
rhold_n top_n cm 1e12

xcomp top_p top_n latch_clk comp vdd 0 comparator
xcomp_load comp 0 0 vdd vdd comp_buffered sky130_fd_sc_hd__buf_2

* The operating point leaves the NAND latch balanced at mid-supply, so we start comp low
.ic v(comp)=0

* We keep reltol at 1e-4 and the step at 50 ps. With the 2 ns steps of a converter run, the flip point
* moves by a millivolt or more with the time step alone, which looks like memory. A 20 ps step stops
* on a clock breakpoint with a time step too small.
.options reltol=1e-4

.control
set num_threads=1
save v(comp) v(top_p) v(top_n)

* Times of the first and second results and of the settled small input
set t_first = 47.25e-9
set t_second = 109.75e-9
set t_settled = 77e-9
set t_large = 40e-9

* The first case holds the first evaluation off and sets the reference threshold. The others are
* the large differential inputs at the bottom plates (1.3 V puts the top plates near 0.6 V each).
set divider = 0
set reference = 0
set reference_valid = 0
set plate_reference = 0
set worst = 0
set plate_worst = 0
set full_scale_plate = 0
set failed = 0
set case = 0
foreach large 0 20e-3 -20e-3 1.3 -1.3
  let large_half = $large/2
  set large_p = $&large_half
  let large_half = -$large/2
  set large_n = $&large_half
  if $case eq 0
    alter @venable[pwl] = [ 0 0 55n 0 57n $&supply 200n $&supply ]
  else
    alter @venable[pwl] = [ 0 $&supply 55n $&supply 57n $&supply 200n $&supply ]
  end
  set low = -8e-3
  set high = 8e-3
  set bottom_set = 0
  set top_set = 1
  set first_wrong = 0
  set step = 0

  * Two bracket trials, then bisection
  repeat 13
    if $step eq 0
      set input = $low
    else
      if $step eq 1
        set input = $high
      else
        let middle = ($low + $high)/2
        set input = $&middle
      end
    end
    let small_half = $input/2
    set small_p = $&small_half
    let small_half = -$input/2
    set small_n = $&small_half
    alter @vtop_p[pwl] = [ 0 0 2n $large_p 49.25n $large_p 51.25n $small_p 200n $small_p ]
    alter @vtop_n[pwl] = [ 0 0 2n $large_n 49.25n $large_n 51.25n $small_n 200n $small_n ]
    tran 50p 111n

    meas tran comp_first find v(comp) at=$t_first
    meas tran comp_second find v(comp) at=$t_second
    let top_difference = v(top_p) - v(top_n)
    meas tran top_settled find top_difference at=$t_settled
    let half = supply/2
    let second_set = comp_second gt half
    let first_set = comp_first gt half
    let expected_first = $large gt 0
    if ($case ne 0) and (first_set ne expected_first)
      set first_wrong = 1
    end

    if ($case eq 3) and ($step eq 0)
      meas tran top_large find top_difference at=$t_large
      let plate_swing = top_large/2
      set full_scale_plate = $&plate_swing
    end

    * Charge left on the plates, compared at the same small input
    if $step eq 1
      if $case eq 0
        let ratio = top_settled/$input
        set divider = $&ratio
        set plate_reference = $&top_settled
      else
        let plate_residual = max($plate_worst, abs(top_settled - $plate_reference))
        set plate_worst = $&plate_residual
      end
    end

    if $step eq 0
      set bottom_set = $&second_set
    else
      if $step eq 1
        set top_set = $&second_set
      else
        if second_set
          set high = $input
        else
          set low = $input
        end
      end
    end
    destroy all
    let next = $step + 1
    set step = $&next
  end

  * Threshold at the top plates, and its shift from the reference
  if ($bottom_set eq 0) and ($top_set eq 1) and ($first_wrong eq 0)
    let threshold = ($low + $high)/2*$divider
    if $case eq 0
      set reference = $&threshold
      set reference_valid = 1
      let threshold_mv = threshold*1e3
      echo "threshold_mv = $&threshold_mv"
    else
      if $reference_valid eq 1
        let shift_mv = (threshold - $reference)*1e3
        if $case eq 1
          echo "shift_after_20mv_mv = $&shift_mv"
        end
        if $case eq 2
          echo "shift_after_minus_20mv_mv = $&shift_mv"
        end
        if $case eq 3
          echo "shift_after_full_scale_mv = $&shift_mv"
        end
        if $case eq 4
          echo "shift_after_minus_full_scale_mv = $&shift_mv"
        end
        let worst_mv = max($worst, abs(shift_mv))
        set worst = $&worst_mv
      end
    end
  else
    echo "error: case $case has no valid threshold within plus or minus 8 mV at the bottom plates"
    set failed = 1
  end
  let next = $case + 1
  set case = $&next
end

if $failed eq 0
  let plate_residual_mv = $plate_worst*1e3
  echo "divider_ratio = $divider"
  echo "full_scale_plate_v = $full_scale_plate"
  echo "plate_residual_mv = $&plate_residual_mv"
  echo "memory_mv = $worst"
end
.endc
.end
