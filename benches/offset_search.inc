* Comparator offset search: a bisection on the clocked comparator that leaves its flip point in
* comparator_offset_mv. The offset bench and the model's parameter decks both include it.

.param period = 62.5n

vsupply vdd 0 {vdd}
vcm cm 0 {vcm_top}

* The operating point is already a settled reset, so the first clock-high phase is cut to 2 ns.
* The evaluation phase keeps its full length.
vclock clock_drive 0 pulse({vdd} 0 2n 2n 2n {period/2 - 2n} {period})
rclock clock_drive clock 100
venable enable_drive 0 {vdd}
renable enable_drive enable 100
xclock_buffer clock 0 0 vdd vdd clock_buffered sky130_fd_sc_hd__buf_2
xenable_inverter enable 0 0 vdd vdd enable_n sky130_fd_sc_hd__inv_1
xlatch_clock clock_buffered enable_n latch_clk vdd 0 latch_clock

* Differential input around vcm_top, set per trial
vtop_p drive_p cm dc 0
vtop_n drive_n cm dc 0
rtop_p drive_p top_p 100
rtop_n drive_n top_n 100
ctop_p top_p 0 1.2p
ctop_n top_n 0 1.2p

xcomp top_p top_n latch_clk comp vdd 0 comparator
xcomp_load comp 0 0 vdd vdd comp_buffered sky130_fd_sc_hd__buf_2

* We tighten reltol from 1e-3 to 1e-4, which moves the flip point by up to 40 uV. With it a 100 ps step
* agrees with a 5 ps one to the 20 uV resolution of the search.
.options reltol=1e-4

.control
set num_threads=1
save v(comp) v(vdd) v(xcomp.arm_p) v(xcomp.arm_n)
set t_register = 34.25e-9
set low = -20e-3
set high = 20e-3
set bottom_set = 0
set top_set = 1
let decided = 0.1*@vsupply[dc]
set decided = $&decided

* Eleven bisection steps over plus and minus 20 mV, then a trial at an end of the range only if the
* search never left it, so a flip outside the range is still refused. Each trial is one reset and one
* evaluation. It stops 1 ns after a StrongARM output has fallen to a tenth of the supply, when comp
* has settled, and reads comp there. A trial that has not decided by then reads comp at the
* registering edge.
set stage = 0
repeat 13
  set run = 1
  if $stage lt 11
    let middle = ($low + $high)/2
    set trial = $&middle
  else
    set run = 0
    if ($stage eq 11) and ($low eq -20e-3)
      set run = 1
      set trial = $low
    end
    if ($stage eq 12) and ($high eq 20e-3)
      set run = 1
      set trial = $high
    end
  end
  if $run eq 1
    let input = $trial/2
    let input_n = -input
    alter vtop_p dc = $&input
    alter vtop_n dc = $&input_n
    stop when v(xcomp.arm_p) < $decided
    stop when v(xcomp.arm_n) < $decided
    tran 100p 35.5n
    delete all
    let t_read = min(time[length(time) - 1] + 1e-9, $t_register)
    if time[length(time) - 1] lt t_read
      stop when time > $&t_read
      resume
      delete all
    end
    meas tran comp_at find v(comp) at=$&t_read
    let comp_set = comp_at gt v(vdd)[0]/2
    if $stage lt 11
      if comp_set
        set high = $trial
      else
        set low = $trial
      end
    else
      if $stage eq 11
        set bottom_set = $&comp_set
      else
        set top_set = $&comp_set
      end
    end
  end
  let next = $stage + 1
  set stage = $&next
end

if ($bottom_set eq 0) and ($top_set eq 1)
  let comparator_offset_mv = ($low + $high)/2*1e3
  echo "comparator_offset_mv = $&comparator_offset_mv"
  set comparator_offset_mv = $&comparator_offset_mv
else
  echo "error: the flip lies outside plus or minus 20 mV at the comparator, so no offset is printed"
end
.endc
