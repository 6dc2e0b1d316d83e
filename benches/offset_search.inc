* Comparator offset search: a bisection on the clocked comparator that leaves its flip point in
* comparator_offset_mv. The offset bench and the model's parameter decks both include it.

.param period = 62.5n

vsupply vdd 0 {vdd}
vcm cm 0 {vcm_top}

* The operating point is already a settled reset, so the first clock-high phase is cut to 5 ns.
* The evaluation phase keeps its full length.
vclock clock_drive 0 pulse({vdd} 0 5n 2n 2n {period/2 - 2n} {period})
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
save v(comp) v(vdd)
set t_register = 37.25e-9
set low = -20e-3
set high = 20e-3

* The search range must bracket the flip, comp low at the bottom and high at the top
let input = $low/2
let input_n = -input
alter vtop_p dc = $&input
alter vtop_n dc = $&input_n
tran 100p 38.5n
meas tran comp_at find v(comp) at=$t_register
let comp_set = comp_at gt v(vdd)[0]/2
set bottom_set = $&comp_set
let input = $high/2
let input_n = -input
alter vtop_p dc = $&input
alter vtop_n dc = $&input_n
tran 100p 38.5n
meas tran comp_at find v(comp) at=$t_register
let comp_set = comp_at gt v(vdd)[0]/2
set top_set = $&comp_set

if ($bottom_set eq 0) and ($top_set eq 1)
  * Bisection, one reset and one evaluation a trial, comp read at the registering edge
  repeat 11
    let middle = ($low + $high)/2
    set middle = $&middle
    let input = middle/2
    let input_n = -input
    alter vtop_p dc = $&input
    alter vtop_n dc = $&input_n
    tran 100p 38.5n
    meas tran comp_at find v(comp) at=$t_register
    if comp_at gt v(vdd)[0]/2
      set high = $middle
    else
      set low = $middle
    end
  end
  let comparator_offset_mv = ($low + $high)/2*1e3
  echo "comparator_offset_mv = $&comparator_offset_mv"
  set comparator_offset_mv = $&comparator_offset_mv
else
  echo "error: the flip lies outside plus or minus 20 mV at the comparator, so no offset is printed"
end
.endc
