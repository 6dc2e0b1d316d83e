Hogbit comparator offset, bisection on the clocked comparator

* Untrimmed offset, referred to the converter input through the attenuation alpha of the array

.include $ROOT/spice/comparator.spice
.include $ROOT/benches/offset_search.inc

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

.control
set num_threads=1

* Attenuation at this corner and sample, from the AC drive of the MSB bottom plates
save v(alpha_top_p) v(alpha_top_n) v(alpha_msb_p) v(alpha_msb_n)
ac lin 1 100k 100k
let alpha = mag(v(alpha_top_p) - v(alpha_top_n))/mag(v(alpha_msb_p) - v(alpha_msb_n))
if (alpha le 0.5) or (alpha ge 1)
  echo "error: attenuation $&alpha is outside 0.5 to 1, so the array or its ports are wrong"
  quit 1
end
set alpha = $&alpha
echo "alpha = $alpha"
if $?comparator_offset_mv
  let offset_mv = $comparator_offset_mv/$alpha
  echo "offset_mv = $&offset_mv"
end
.endc
.end
