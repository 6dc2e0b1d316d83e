Device voltages of the bootstrapped switch and a plate driver

* The driver shares the switch output, as an MSB plate does in the core, so the
* held switch also sees the plate driven to the far rail from its input.

.param edge = 2n
.param lo = {vcm_in - vref / 2}
.param hi = {vcm_in + vref / 2}
.csparam t_stop = 300n

* Supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vref_src vref_in 0 {vref}
rref vref_in vref 100
vcm_src vcm_in_top 0 {vcm_top}
rcm vcm_in_top vcm 100

* Input, low for the first track and hold, high for the second
vin_src vin 0 pwl(0 {lo} 121n {lo} {121n + edge} {hi} 244n {hi} {244n + edge} {lo})
rin vin sw_in 100

* Track from 10, 133 and 256 ns, hold from 60 and 183 ns
vsample_src sample_src 0 pwl(0 0 10n 0 {10n + edge} {vdd} 60n {vdd} {60n + edge} 0
+ 133n 0 {133n + edge} {vdd} 183n {vdd} {183n + edge} 0 256n 0 {256n + edge} {vdd})

* Driver high, float, high, low, float, low, high, float
* It drives only from 31 ns after sample falls, as in a conversion.
vng_src ng_src 0 pwl(0 0 111n 0 {111n + edge} {vdd} 131n {vdd} {131n + edge} 0
+ 214n 0 {214n + edge} {vdd} 234n {vdd} {234n + edge} 0)
vpg_src pg_src 0 pwl(0 0 8n 0 {8n + edge} {vdd} 91n {vdd} {91n + edge} 0 111n 0 {111n + edge} {vdd}
+ 234n {vdd} {234n + edge} 0 254n 0 {254n + edge} {vdd})
rsample sample_src sample_a 100
rng ng_src ng_a 100
rpg pg_src pg_a 100
xbuf_sample sample_a vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_ng ng_a vss vss vref vref ng sky130_fd_sc_hd__buf_2
xbuf_pg pg_a vss vss vdd vdd pg sky130_fd_sc_hd__buf_2

* Cells under test
xboot sw_in bp bp bp bp bp bp sample vdd vss bootstrap_switch
xdrv bp pg ng vref vss plate_driver m=16
cwire bp vss 20f

* Driver gate wires, with the buffers' drain diffusion that the kit cell netlists leave out.
* Left bare, the buffers' internal edge kicks pg and ng about 0.1 V past the rails.
cwire_pg pg vss 4f
cwire_ng ng vss 4f

* Load of 16 units with their top plates on vcm_top
xload0 vcm bp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xload1 vcm bp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xload2 vcm bp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xload3 vcm bp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xload4 vcm bp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xload5 vcm bp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xload6 vcm bp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xload7 vcm bp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xload8 vcm bp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xload9 vcm bp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xload10 vcm bp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xload11 vcm bp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xload12 vcm bp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xload13 vcm bp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xload14 vcm bp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xload15 vcm bp sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1

.save v(sw_in) v(bp) v(sample) v(vdd) v(vss) v(vref) v(pg) v(ng)
.save v(xboot.gate) v(xboot.boost_top) v(xboot.boost_bottom) v(xboot.link_gate) v(xboot.sample_n)
.save v(xboot.start_mid) v(xboot.park_mid) v(xboot.delay_ramp) v(xboot.ground_on)

.control
set num_threads=1
tran 10p $&t_stop

* Drain, gate and source of every transistor, bootstrap_switch then plate_driver
* These lists follow the two schematics and must be edited with them.
set drain = ( bp vdd sw_in xboot.boost_bottom xboot.boost_bottom
+ xboot.gate xboot.gate xboot.link_gate xboot.link_gate
+ xboot.link_gate xboot.start_mid xboot.start_mid xboot.gate xboot.park_mid xboot.park_mid
+ xboot.sample_n xboot.sample_n xboot.delay_ramp xboot.delay_ramp xboot.ground_on xboot.ground_on
+ bp bp )
set gate = ( xboot.gate xboot.gate xboot.gate xboot.sample_n xboot.ground_on
+ xboot.link_gate xboot.link_gate xboot.gate xboot.gate
+ vdd sample xboot.ground_on vdd xboot.sample_n xboot.sample_n
+ sample sample xboot.sample_n xboot.sample_n xboot.delay_ramp xboot.delay_ramp
+ pg ng )
set source = ( sw_in xboot.boost_top xboot.boost_bottom vss vss
+ xboot.boost_top xboot.boost_bottom xboot.boost_bottom xboot.boost_top
+ xboot.start_mid vdd xboot.sample_n xboot.park_mid vdd xboot.delay_ramp
+ vdd vss vdd vss vdd vss
+ vref vss )

let vgs_max_v = 0
let vgd_max_v = 0
let vds_max_v = 0
let k = 1
while k le $#drain
  set d = $drain[$&k]
  set g = $gate[$&k]
  set s = $source[$&k]
  let vgs_max_v = max(vgs_max_v, vecmax(abs(v($g) - v($s))))
  let vgd_max_v = max(vgd_max_v, vecmax(abs(v($g) - v($d))))
  let vds_max_v = max(vds_max_v, vecmax(abs(v($d) - v($s))))
  let k = k + 1
end
echo "vgs_max_v = $&vgs_max_v"
echo "vgd_max_v = $&vgd_max_v"
echo "vds_max_v = $&vds_max_v"

* Headroom to the vdd + 0.1 V device limit
let stress_margin_v = v(vdd)[0] + 0.1 - max(vgs_max_v, max(vgd_max_v, vds_max_v))
echo "stress_margin_v = $&stress_margin_v"

* Turn-off at the second hold entry, where the input sits at the top of its range
let half_supply = v(vdd)[0] / 2
let gate_over_input = v(xboot.gate) - v(sw_in)
let turn_off_s = -1
meas tran turn_off_s trig v(sample) val=$&half_supply fall=2 targ gate_over_input val=0.5 fall=1 td=180n
if turn_off_s gt 0
  let turn_off_ns = turn_off_s * 1e9
  echo "turn_off_ns = $&turn_off_ns"
else
  echo "turn_off: the gate never fell below vin + 0.5 V after sample fell"
end
.endc

.end
