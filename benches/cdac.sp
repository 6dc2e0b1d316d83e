CDAC array alone: LSB-segment weights and wiring parasitics of the extraction

* Transient array. Every bottom plate is driven through 100 ohm with 2 ns edges; the top
* plates and bridge nodes float on 1 Tohm to vcm_top, which holds them at vcm_top before
* the steps and drifts them by under 1 ppm over the run.
vcm vcm 0 {vcm_top}
rt_p t_p vcm 1e12
rt_n t_n vcm 1e12
rb_p b_p vcm 1e12
rb_n b_n vcm 1e12
xarray t_p t_n b_p b_n d_p11 d_p10 d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_n11 d_n10 d_n9 d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_liftp d_liftn 0 cdac_array

* Plate steps from 0 to vref, one every 100 ns: P bits 0 to 7, then N bits 0 to 7.
* Bits 6 and 7 are the two single MSB units that set the scale (32 LSB each).
vd_p11 s_p11 0 0
rd_p11 s_p11 d_p11 100
vd_p10 s_p10 0 0
rd_p10 s_p10 d_p10 100
vd_p9 s_p9 0 0
rd_p9 s_p9 d_p9 100
vd_p8 s_p8 0 0
rd_p8 s_p8 d_p8 100
vd_p7 s_p7 0 pwl(0 0 800n 0 802n {vref})
rd_p7 s_p7 d_p7 100
vd_p6 s_p6 0 pwl(0 0 700n 0 702n {vref})
rd_p6 s_p6 d_p6 100
vd_p5 s_p5 0 pwl(0 0 600n 0 602n {vref})
rd_p5 s_p5 d_p5 100
vd_p4 s_p4 0 pwl(0 0 500n 0 502n {vref})
rd_p4 s_p4 d_p4 100
vd_p3 s_p3 0 pwl(0 0 400n 0 402n {vref})
rd_p3 s_p3 d_p3 100
vd_p2 s_p2 0 pwl(0 0 300n 0 302n {vref})
rd_p2 s_p2 d_p2 100
vd_p1 s_p1 0 pwl(0 0 200n 0 202n {vref})
rd_p1 s_p1 d_p1 100
vd_p0 s_p0 0 pwl(0 0 100n 0 102n {vref})
rd_p0 s_p0 d_p0 100
vd_n11 s_n11 0 0
rd_n11 s_n11 d_n11 100
vd_n10 s_n10 0 0
rd_n10 s_n10 d_n10 100
vd_n9 s_n9 0 0
rd_n9 s_n9 d_n9 100
vd_n8 s_n8 0 0
rd_n8 s_n8 d_n8 100
vd_n7 s_n7 0 pwl(0 0 1600n 0 1602n {vref})
rd_n7 s_n7 d_n7 100
vd_n6 s_n6 0 pwl(0 0 1500n 0 1502n {vref})
rd_n6 s_n6 d_n6 100
vd_n5 s_n5 0 pwl(0 0 1400n 0 1402n {vref})
rd_n5 s_n5 d_n5 100
vd_n4 s_n4 0 pwl(0 0 1300n 0 1302n {vref})
rd_n4 s_n4 d_n4 100
vd_n3 s_n3 0 pwl(0 0 1200n 0 1202n {vref})
rd_n3 s_n3 d_n3 100
vd_n2 s_n2 0 pwl(0 0 1100n 0 1102n {vref})
rd_n2 s_n2 d_n2 100
vd_n1 s_n1 0 pwl(0 0 1000n 0 1002n {vref})
rd_n1 s_n1 d_n1 100
vd_n0 s_n0 0 pwl(0 0 900n 0 902n {vref})
rd_n0 s_n0 d_n0 100
vd_liftp s_liftp 0 0
rd_liftp s_liftp d_liftp 100
vd_liftn s_liftn 0 0
rd_liftn s_liftn d_liftn 100

* Probe array for the AC runs: every port on a 0 V source whose current gives its
* capacitance to the one port driven at 1 V; the rest flows to the substrate.
xprobe q_top_p q_top_n q_lsb_p q_lsb_n q_bp_p11 q_bp_p10 q_bp_p9 q_bp_p8 q_bp_p7 q_bp_p6 q_bp_p5 q_bp_p4 q_bp_p3 q_bp_p2 q_bp_p1 q_bp_p0 q_bp_n11 q_bp_n10 q_bp_n9 q_bp_n8 q_bp_n7 q_bp_n6 q_bp_n5 q_bp_n4 q_bp_n3 q_bp_n2 q_bp_n1 q_bp_n0 q_lift_p q_lift_n q_vss cdac_array
vq_top_p q_top_p 0 dc 0 ac 0
vq_top_n q_top_n 0 dc 0 ac 0
vq_lsb_p q_lsb_p 0 dc 0 ac 0
vq_lsb_n q_lsb_n 0 dc 0 ac 0
vq_bp_p11 q_bp_p11 0 dc 0 ac 0
vq_bp_p10 q_bp_p10 0 dc 0 ac 0
vq_bp_p9 q_bp_p9 0 dc 0 ac 0
vq_bp_p8 q_bp_p8 0 dc 0 ac 0
vq_bp_p7 q_bp_p7 0 dc 0 ac 0
vq_bp_p6 q_bp_p6 0 dc 0 ac 0
vq_bp_p5 q_bp_p5 0 dc 0 ac 0
vq_bp_p4 q_bp_p4 0 dc 0 ac 0
vq_bp_p3 q_bp_p3 0 dc 0 ac 0
vq_bp_p2 q_bp_p2 0 dc 0 ac 0
vq_bp_p1 q_bp_p1 0 dc 0 ac 0
vq_bp_p0 q_bp_p0 0 dc 0 ac 0
vq_bp_n11 q_bp_n11 0 dc 0 ac 0
vq_bp_n10 q_bp_n10 0 dc 0 ac 0
vq_bp_n9 q_bp_n9 0 dc 0 ac 0
vq_bp_n8 q_bp_n8 0 dc 0 ac 0
vq_bp_n7 q_bp_n7 0 dc 0 ac 0
vq_bp_n6 q_bp_n6 0 dc 0 ac 0
vq_bp_n5 q_bp_n5 0 dc 0 ac 0
vq_bp_n4 q_bp_n4 0 dc 0 ac 0
vq_bp_n3 q_bp_n3 0 dc 0 ac 0
vq_bp_n2 q_bp_n2 0 dc 0 ac 0
vq_bp_n1 q_bp_n1 0 dc 0 ac 0
vq_bp_n0 q_bp_n0 0 dc 0 ac 0
vq_lift_p q_lift_p 0 dc 0 ac 0
vq_lift_n q_lift_n 0 dc 0 ac 0
vq_vss q_vss 0 dc 0 ac 0

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
save v(t_p) v(t_n)
tran 1n 1700n
linearize v(t_p) v(t_n)

* Top-plate steps, read 1 ns before each edge and 60 ns after it
let step_p0 = v(t_p)[160] - v(t_p)[99]
let step_p1 = v(t_p)[260] - v(t_p)[199]
let step_p2 = v(t_p)[360] - v(t_p)[299]
let step_p3 = v(t_p)[460] - v(t_p)[399]
let step_p4 = v(t_p)[560] - v(t_p)[499]
let step_p5 = v(t_p)[660] - v(t_p)[599]
let step_p6 = v(t_p)[760] - v(t_p)[699]
let step_p7 = v(t_p)[860] - v(t_p)[799]
let step_n0 = v(t_n)[960] - v(t_n)[899]
let step_n1 = v(t_n)[1060] - v(t_n)[999]
let step_n2 = v(t_n)[1160] - v(t_n)[1099]
let step_n3 = v(t_n)[1260] - v(t_n)[1199]
let step_n4 = v(t_n)[1360] - v(t_n)[1299]
let step_n5 = v(t_n)[1460] - v(t_n)[1399]
let step_n6 = v(t_n)[1560] - v(t_n)[1499]
let step_n7 = v(t_n)[1660] - v(t_n)[1599]

* LSB-segment weights in LSB (an MSB unit is 32 LSB), then each bit's error once the
* segment's own gain, the mean LSB unit, is taken out. The gain from the bridge-node
* parasitic is bridge_units below; the calibration measures every MSB weight against
* this segment, so only its inner ratios matter.
let lsb_error_lsb = 0
let unit_p = (step_p6 + step_p7) / 2
let weight_p0 = 32 * step_p0 / unit_p
let weight_p1 = 32 * step_p1 / unit_p
let weight_p2 = 32 * step_p2 / unit_p
let weight_p3 = 32 * step_p3 / unit_p
let weight_p4 = 32 * step_p4 / unit_p
let weight_p5 = 32 * step_p5 / unit_p
let gain_p = (weight_p0 + weight_p1 + weight_p2 + weight_p3 + weight_p4 + weight_p5) / 47
let lsb_error_lsb = max(lsb_error_lsb, abs(weight_p0 / gain_p - 1))
let lsb_error_lsb = max(lsb_error_lsb, abs(weight_p1 / gain_p - 2))
let lsb_error_lsb = max(lsb_error_lsb, abs(weight_p2 / gain_p - 4))
let lsb_error_lsb = max(lsb_error_lsb, abs(weight_p3 / gain_p - 8))
let lsb_error_lsb = max(lsb_error_lsb, abs(weight_p4 / gain_p - 16))
let lsb_error_lsb = max(lsb_error_lsb, abs(weight_p5 / gain_p - 16))
echo "# P weights, LSB: $&weight_p0 $&weight_p1 $&weight_p2 $&weight_p3 $&weight_p4 $&weight_p5"
let unit_n = (step_n6 + step_n7) / 2
let weight_n0 = 32 * step_n0 / unit_n
let weight_n1 = 32 * step_n1 / unit_n
let weight_n2 = 32 * step_n2 / unit_n
let weight_n3 = 32 * step_n3 / unit_n
let weight_n4 = 32 * step_n4 / unit_n
let weight_n5 = 32 * step_n5 / unit_n
let gain_n = (weight_n0 + weight_n1 + weight_n2 + weight_n3 + weight_n4 + weight_n5) / 47
let lsb_error_lsb = max(lsb_error_lsb, abs(weight_n0 / gain_n - 1))
let lsb_error_lsb = max(lsb_error_lsb, abs(weight_n1 / gain_n - 2))
let lsb_error_lsb = max(lsb_error_lsb, abs(weight_n2 / gain_n - 4))
let lsb_error_lsb = max(lsb_error_lsb, abs(weight_n3 / gain_n - 8))
let lsb_error_lsb = max(lsb_error_lsb, abs(weight_n4 / gain_n - 16))
let lsb_error_lsb = max(lsb_error_lsb, abs(weight_n5 / gain_n - 16))
echo "# N weights, LSB: $&weight_n0 $&weight_n1 $&weight_n2 $&weight_n3 $&weight_n4 $&weight_n5"
print lsb_error_lsb

* AC runs at 1 MHz (omega 6.2831853e6). Each run makes a new plot, so what a run gives
* is carried to the end in variables. A port's capacitance to the driven one is its probe
* current over omega; the driven source's current less all the probes' is the substrate's.
save all

* top_p driven: its capacitance to vss and the substrate, to the other top plate, and
* to every LSB-segment and lift plate of either side
alter @vq_top_p[acmag] = 1
ac lin 1 1meg 1meg
let ground = -imag(i(vq_top_p))
let ground = ground - imag(i(vq_top_n))
let ground = ground - imag(i(vq_lsb_p))
let ground = ground - imag(i(vq_lsb_n))
let ground = ground - imag(i(vq_bp_p11))
let ground = ground - imag(i(vq_bp_p10))
let ground = ground - imag(i(vq_bp_p9))
let ground = ground - imag(i(vq_bp_p8))
let ground = ground - imag(i(vq_bp_p7))
let ground = ground - imag(i(vq_bp_p6))
let ground = ground - imag(i(vq_bp_p5))
let ground = ground - imag(i(vq_bp_p4))
let ground = ground - imag(i(vq_bp_p3))
let ground = ground - imag(i(vq_bp_p2))
let ground = ground - imag(i(vq_bp_p1))
let ground = ground - imag(i(vq_bp_p0))
let ground = ground - imag(i(vq_bp_n11))
let ground = ground - imag(i(vq_bp_n10))
let ground = ground - imag(i(vq_bp_n9))
let ground = ground - imag(i(vq_bp_n8))
let ground = ground - imag(i(vq_bp_n7))
let ground = ground - imag(i(vq_bp_n6))
let ground = ground - imag(i(vq_bp_n5))
let ground = ground - imag(i(vq_bp_n4))
let ground = ground - imag(i(vq_bp_n3))
let ground = ground - imag(i(vq_bp_n2))
let ground = ground - imag(i(vq_bp_n1))
let ground = ground - imag(i(vq_bp_n0))
let ground = ground - imag(i(vq_lift_p))
let ground = ground - imag(i(vq_lift_n))
set ground_p = $&ground
let other = imag(i(vq_top_n))
set other_p = $&other
let largest = 0
let largest = max(largest, abs(imag(i(vq_bp_p0))))
let largest = max(largest, abs(imag(i(vq_bp_p1))))
let largest = max(largest, abs(imag(i(vq_bp_p2))))
let largest = max(largest, abs(imag(i(vq_bp_p3))))
let largest = max(largest, abs(imag(i(vq_bp_p4))))
let largest = max(largest, abs(imag(i(vq_bp_p5))))
let largest = max(largest, abs(imag(i(vq_bp_n0))))
let largest = max(largest, abs(imag(i(vq_bp_n1))))
let largest = max(largest, abs(imag(i(vq_bp_n2))))
let largest = max(largest, abs(imag(i(vq_bp_n3))))
let largest = max(largest, abs(imag(i(vq_bp_n4))))
let largest = max(largest, abs(imag(i(vq_bp_n5))))
let largest = max(largest, abs(imag(i(vq_lift_p))))
let largest = max(largest, abs(imag(i(vq_lift_n))))
set largest_p = $&largest
let lift = imag(i(vq_lift_p))
set lift_p = $&lift
alter @vq_top_p[acmag] = 0

* top_n driven: its capacitance to vss and the substrate, to the other top plate, and
* to every LSB-segment and lift plate of either side
alter @vq_top_n[acmag] = 1
ac lin 1 1meg 1meg
let ground = -imag(i(vq_top_n))
let ground = ground - imag(i(vq_top_p))
let ground = ground - imag(i(vq_lsb_p))
let ground = ground - imag(i(vq_lsb_n))
let ground = ground - imag(i(vq_bp_p11))
let ground = ground - imag(i(vq_bp_p10))
let ground = ground - imag(i(vq_bp_p9))
let ground = ground - imag(i(vq_bp_p8))
let ground = ground - imag(i(vq_bp_p7))
let ground = ground - imag(i(vq_bp_p6))
let ground = ground - imag(i(vq_bp_p5))
let ground = ground - imag(i(vq_bp_p4))
let ground = ground - imag(i(vq_bp_p3))
let ground = ground - imag(i(vq_bp_p2))
let ground = ground - imag(i(vq_bp_p1))
let ground = ground - imag(i(vq_bp_p0))
let ground = ground - imag(i(vq_bp_n11))
let ground = ground - imag(i(vq_bp_n10))
let ground = ground - imag(i(vq_bp_n9))
let ground = ground - imag(i(vq_bp_n8))
let ground = ground - imag(i(vq_bp_n7))
let ground = ground - imag(i(vq_bp_n6))
let ground = ground - imag(i(vq_bp_n5))
let ground = ground - imag(i(vq_bp_n4))
let ground = ground - imag(i(vq_bp_n3))
let ground = ground - imag(i(vq_bp_n2))
let ground = ground - imag(i(vq_bp_n1))
let ground = ground - imag(i(vq_bp_n0))
let ground = ground - imag(i(vq_lift_p))
let ground = ground - imag(i(vq_lift_n))
set ground_n = $&ground
let other = imag(i(vq_top_p))
set other_n = $&other
let largest = 0
let largest = max(largest, abs(imag(i(vq_bp_p0))))
let largest = max(largest, abs(imag(i(vq_bp_p1))))
let largest = max(largest, abs(imag(i(vq_bp_p2))))
let largest = max(largest, abs(imag(i(vq_bp_p3))))
let largest = max(largest, abs(imag(i(vq_bp_p4))))
let largest = max(largest, abs(imag(i(vq_bp_p5))))
let largest = max(largest, abs(imag(i(vq_bp_n0))))
let largest = max(largest, abs(imag(i(vq_bp_n1))))
let largest = max(largest, abs(imag(i(vq_bp_n2))))
let largest = max(largest, abs(imag(i(vq_bp_n3))))
let largest = max(largest, abs(imag(i(vq_bp_n4))))
let largest = max(largest, abs(imag(i(vq_bp_n5))))
let largest = max(largest, abs(imag(i(vq_lift_p))))
let largest = max(largest, abs(imag(i(vq_lift_n))))
set largest_n = $&largest
let lift = imag(i(vq_lift_n))
set lift_n = $&lift
alter @vq_top_n[acmag] = 0

* lsb_p driven: all but the bridge and the LSB and lift units, over the segment's
* mean unit (62 units, fringe included)
alter @vq_lsb_p[acmag] = 1
ac lin 1 1meg 1meg
let segment = imag(i(vq_bp_p0)) + imag(i(vq_bp_p1)) + imag(i(vq_bp_p2)) + imag(i(vq_bp_p3)) + imag(i(vq_bp_p4)) + imag(i(vq_bp_p5)) + imag(i(vq_lift_p))
let parasitic = -imag(i(vq_lsb_p)) - imag(i(vq_top_p)) - segment
let units = 62 * parasitic / segment
set units_p = $&units
alter @vq_lsb_p[acmag] = 0

* lsb_n driven: all but the bridge and the LSB and lift units, over the segment's
* mean unit (62 units, fringe included)
alter @vq_lsb_n[acmag] = 1
ac lin 1 1meg 1meg
let segment = imag(i(vq_bp_n0)) + imag(i(vq_bp_n1)) + imag(i(vq_bp_n2)) + imag(i(vq_bp_n3)) + imag(i(vq_bp_n4)) + imag(i(vq_bp_n5)) + imag(i(vq_lift_n))
let parasitic = -imag(i(vq_lsb_n)) - imag(i(vq_top_n)) - segment
let units = 62 * parasitic / segment
set units_n = $&units
alter @vq_lsb_n[acmag] = 0

* Figures, fF with omega taken out
let top_ground_ff = 1e15 * max($ground_p, $ground_n) / 6.2831853e6
let bridge_units = max($units_p, $units_n)
let top_coupling_ff = 1e15 * abs($other_p) / 6.2831853e6
let lsb_top_coupling_ff = 1e15 * max($largest_p, $largest_n) / 6.2831853e6
let lift_mismatch_ff = 1e15 * abs($lift_p - $lift_n) / 6.2831853e6
print top_ground_ff
print bridge_units
print top_coupling_ff
print lsb_top_coupling_ff
print lift_mismatch_ff
.endc
.end
