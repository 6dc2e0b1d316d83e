Hogbit comparator noise, estimated from .noise

* ngspice has no periodic noise analysis, so this is an estimate from .noise.
* The preamplifier is taken at its operating point with a StrongARM in reset as its load. The latch samples
* the preamplifier output, so we integrate the differential output noise over the whole band and divide
* the rms value by the low-frequency gain.
* The latch input pair first integrates its differential current on its drain nodes, until they have
* fallen far enough for the cross-coupled NMOS pair to conduct and the outputs start to fall. We hold the
* outputs at vdd with latch_clk high, find the input-referred density of the pair with .noise, and
* integrate it up to 1/(2 T_int), the noise bandwidth of an integrator of length T_int. T_int runs from
* the latch_clk edge until the output common mode is 100 mV below vdd, in a transient of the whole
* comparator at a balanced input. The regenerative phase after it is left out, and a shorter T_int only
* raises the estimate. The latch share is divided by the preamplifier gain and added in quadrature.
* The band starts at 100 Hz. Flicker noise below that drifts slower than any record we take and acts
* as offset.
* The attenuation alpha from the sampled MSB plates to the top plates, taken at the same corner in this
* deck, refers the result to the converter input, where 1 LSB is 3.0 V/1024 = 2.93 mV.

.include $ROOT/spice/comparator.spice

vsupply vdd 0 {vdd}
vcm cm 0 {vcm_top}

* Top plates, 1.2 pF each to the driven bottom plates
vtop_p drive_p 0 dc {vcm_top} ac 0.5
vtop_n drive_n 0 dc {vcm_top} ac -0.5
rdrive_p drive_p bottom_p 100
rdrive_n drive_n bottom_n 100
ctop_p bottom_p top_p 1.2p
ctop_n bottom_n top_n 1.2p
rhold_p top_p cm 1e12 noisy=0
rhold_n top_n cm 1e12 noisy=0

* Preamplifier loaded by a StrongARM in reset
xpre top_p top_n pre_p pre_n vdd 0 preamp
vclk_low clk_low_drive 0 0
rclk_low clk_low_drive clk_low 100
xload pre_p pre_n load_p load_n clk_low vdd 0 strongarm

* StrongARM at the start of evaluation, outputs held at vdd
vlatch_p latch_p 0 dc 0.8 ac 1
vlatch_n latch_n 0 dc 0.8
vclk_high clk_high_drive 0 {vdd}
rclk_high clk_high_drive clk_high 100
xlatch latch_p latch_n hold_p hold_n clk_high vdd 0 strongarm
vhold_p vdd hold_p 0
vhold_n vdd hold_n 0
hsense_p sense_p 0 vhold_p 1e4
hsense_n sense sense_p vhold_n -1e4

* Whole comparator at a balanced input, for T_int
vclock clock_drive 0 pulse(0 {vdd} 0 2n 2n 29.25n 62.5n)
rclock clock_drive clock 100
venable enable_drive 0 {vdd}
renable enable_drive enable 100
xclock_buffer clock 0 0 vdd vdd clock_buffered sky130_fd_sc_hd__buf_2
xenable_inverter enable 0 0 vdd vdd enable_n sky130_fd_sc_hd__inv_1
xlatch_clock clock_buffered enable_n latch_clk vdd 0 latch_clock
xcomp cm cm latch_clk comp vdd 0 comparator
xcomp_load comp 0 0 vdd vdd comp_buffered sky130_fd_sc_hd__buf_2

* Attenuation from the MSB bottom plates to the top plates. The top plates carry the array (by its
* ports only, so the drawn and extracted array fit the same lines), the reset switches held off and
* the comparator input. Bottom plates sit on low-impedance sources, as the plate drivers hold them
* in a conversion, and the six MSB plates of each side carry the AC drive.
valpha_msb_p alpha_msb_p_drive 0 dc 0 ac 0.5
valpha_msb_n alpha_msb_n_drive 0 dc 0 ac -0.5
ralpha_msb_p alpha_msb_p_drive alpha_msb_p 100
ralpha_msb_n alpha_msb_n_drive alpha_msb_n 100
ralpha_low 0 alpha_low 100
xalpha_array alpha_top_p alpha_top_n alpha_lsb_p alpha_lsb_n
+ alpha_msb_p alpha_msb_p alpha_msb_p alpha_msb_p alpha_msb_p alpha_msb_p
+ alpha_low alpha_low alpha_low alpha_low alpha_low alpha_low
+ alpha_msb_n alpha_msb_n alpha_msb_n alpha_msb_n alpha_msb_n alpha_msb_n
+ alpha_low alpha_low alpha_low alpha_low alpha_low alpha_low
+ alpha_low alpha_low 0 cdac_array
ralpha_vcm cm alpha_vcm 100
ralpha_sample 0 alpha_sample 100
xalpha_reset alpha_top_p alpha_top_n alpha_lsb_p alpha_lsb_n alpha_vcm alpha_sample 0 top_reset
ralpha_clock 0 alpha_clock 100
xalpha_comparator alpha_top_p alpha_top_n alpha_clock alpha_comp vdd 0 comparator
ralpha_hold_p alpha_top_p cm 1e12 noisy=0
ralpha_hold_n alpha_top_n cm 1e12 noisy=0

* Poly resistor against an ideal one, kT/C on 1 pF each
vpoly poly_drive 0 dc 0 ac 1
xpoly poly_drive poly 0 sky130_fd_pr__res_high_po W=0.35 L=100
cpoly poly 0 1p
rideal poly_drive ideal 100k
cideal ideal 0 1p

.control
set num_threads=1

* Attenuation at this corner and sample, from the AC drive of the MSB bottom plates
ac lin 1 100k 100k
let alpha = mag(v(alpha_top_p) - v(alpha_top_n))/mag(v(alpha_msb_p) - v(alpha_msb_n))
if (alpha le 0.5) or (alpha ge 1)
  echo "error: attenuation $&alpha is outside 0.5 to 1, so the array or its ports are wrong"
  quit 1
end
set alpha = $&alpha
echo "alpha = $alpha"

* Preamplifier gain and noise
op
let common_mode = (v(pre_p) + v(pre_n))/2
set common_mode = $&common_mode
let supply = v(vdd)
set supply = $&supply
ac lin 1 1k 1k
let preamp_gain = mag(v(pre_p) - v(pre_n))/mag(v(top_p) - v(top_n))
set preamp_gain = $&preamp_gain
noise v(pre_p, pre_n) vtop_p dec 20 100 100g
set preamp_out = $&onoise_total

* Latch operating point at the start of evaluation
alter vlatch_p dc = $common_mode
alter vlatch_n dc = $common_mode

* Integration time from the whole comparator
save v(latch_clk) v(xcomp.arm_p) v(xcomp.arm_n)
tran 5p 45n 30n
let arm_cm = (v(xcomp.arm_p) + v(xcomp.arm_n))/2
let clock_half = $supply/2
let fall_level = $supply - 0.1
meas tran t_clock when v(latch_clk)=$&clock_half rise=1
meas tran t_fall when arm_cm=$&fall_level fall=1
let t_int = t_fall - t_clock
let band = 1/(2*t_int)
set t_int = $&t_int
set band = $&band
save all

* Latch input-referred noise over that band
noise v(sense) vlatch_p dec 20 100 $band
set latch_noise = $&inoise_total

* Poly resistor against an ideal one
noise v(poly) vpoly dec 20 1 1e12
set poly_out = $&onoise_total
noise v(ideal) vpoly dec 20 1 1e12
set ideal_out = $&onoise_total

* Sums
let preamp_noise = $preamp_out/$preamp_gain
let latch_noise = $latch_noise
let comparator_noise = sqrt(preamp_noise^2 + (latch_noise/$preamp_gain)^2)
let noise_lsb = comparator_noise/$alpha/2.93e-3
let preamp_noise_mv = preamp_noise*1e3
let latch_noise_mv = latch_noise*1e3
let comparator_noise_mv = comparator_noise*1e3
let t_int_ns = $t_int*1e9
let poly_noise_ratio = $poly_out/$ideal_out
echo "preamp_gain = $preamp_gain"
echo "preamp_noise_mv = $&preamp_noise_mv"
echo "latch_noise_mv = $&latch_noise_mv"
echo "latch_t_int_ns = $&t_int_ns"
echo "comparator_noise_mv = $&comparator_noise_mv"
echo "poly_noise_ratio = $&poly_noise_ratio"
echo "noise_lsb = $&noise_lsb"
.endc
.end
