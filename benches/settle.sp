Settling of the sampled MSB segment after a full-scale step

* Bench timing
.param edge = 2n
.param t_off = 20n
.param t_on = {t_off + 0.4n}
.param t_sample = {t_on + edge / 2 + 187.5n}
.param t_open = {t_sample + 31.25n}
.param t_drive = {t_sample + 62.5n}
.param t_stop = {t_drive + 10n}
.csparam t_sample = {t_sample}
.csparam t_stop = {t_stop}
.csparam lsb = {2 * vref / 1024}

* Supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vref_src vref_in 0 {vref}
rref vref_in vref 100
vcm_src vcm_in_top 0 {vcm_top}
rcm vcm_in_top vcm 100

* Full-scale step, complete as sample starts to rise
* Any overlap of plate drivers and switches then draws the full step current
* from the input sources, which peak_input_ma shows.
vinp_src vinp 0 pwl(0 {vcm_in - vref / 2} {t_on - edge} {vcm_in - vref / 2} {t_on} {vcm_in + vref / 2})
vinn_src vinn 0 pwl(0 {vcm_in + vref / 2} {t_on - edge} {vcm_in + vref / 2} {t_on} {vcm_in - vref / 2})
rinp vinp inp 100
rinn vinn inn 100

* Clocks and driver controls
* sample_top also pulses at the start, so the top plates begin near vcm_top as
* they would at the end of a conversion.
vsample_src sample_src 0 pwl(0 0 {t_on} 0 {t_on + edge} {vdd} {t_open - edge / 2} {vdd} {t_open + edge / 2} 0)
vtop_src sample_top_src 0 pwl(0 {vdd} 4n {vdd} {4n + edge} 0 {t_off} 0 {t_off + edge} {vdd}
+ {t_sample - edge / 2} {vdd} {t_sample + edge / 2} 0)
vng_p_src ng_p_src 0 pwl(0 {vdd} {t_off} {vdd} {t_off + edge} 0 {t_drive} 0 {t_drive + edge} {vdd})
vpg_n_src pg_n_src 0 pwl(0 0 {t_off} 0 {t_off + edge} {vdd} {t_drive} {vdd} {t_drive + edge} 0)
vpg_p_src pg_p_src 0 {vdd}
vng_n_src ng_n_src 0 0
rsample sample_src sample_a 100
rtop sample_top_src sample_top_a 100
rng_p ng_p_src ng_p_a 100
rpg_p pg_p_src pg_p_a 100
rpg_n pg_n_src pg_n_a 100
rng_n ng_n_src ng_n_a 100

* Kit buffers
xbuf_sample sample_a vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_top sample_top_a vss vss vdd vdd sample_top sky130_fd_sc_hd__buf_2
xbuf_ng_p ng_p_a vss vss vref vref ng_p sky130_fd_sc_hd__buf_2
xbuf_pg_p pg_p_a vss vss vdd vdd pg_p sky130_fd_sc_hd__buf_2
xbuf_pg_n pg_n_a vss vss vdd vdd pg_n sky130_fd_sc_hd__buf_2
xbuf_ng_n ng_n_a vss vss vref vref ng_n sky130_fd_sc_hd__buf_2

* Bootstrapped switches
xboot_p inp bp_p bp_p bp_p bp_p bp_p bp_p sample vdd vss bootstrap_switch
xboot_n inn bp_n bp_n bp_n bp_n bp_n bp_n sample vdd vss bootstrap_switch
cwire_p bp_p vss 20f
cwire_n bp_n vss 20f

* MSB plate drivers, P side low and N side high before and after tracking
xdrv_p11 bp_p pg_p ng_p vref vss plate_driver m=16
xdrv_p10 bp_p pg_p ng_p vref vss plate_driver m=8
xdrv_p9 bp_p pg_p ng_p vref vss plate_driver m=4
xdrv_p8 bp_p pg_p ng_p vref vss plate_driver m=2
xdrv_p7 bp_p pg_p ng_p vref vss plate_driver m=1
xdrv_p6 bp_p pg_p ng_p vref vss plate_driver m=1
xdrv_n11 bp_n pg_n ng_n vref vss plate_driver m=16
xdrv_n10 bp_n pg_n ng_n vref vss plate_driver m=8
xdrv_n9 bp_n pg_n ng_n vref vss plate_driver m=4
xdrv_n8 bp_n pg_n ng_n vref vss plate_driver m=2
xdrv_n7 bp_n pg_n ng_n vref vss plate_driver m=1
xdrv_n6 bp_n pg_n ng_n vref vss plate_driver m=1

* Capacitor array
* The LSB plates sit at the start code, 23 units high, as their drivers hold them.
xcdac top_p top_n lsb_p lsb_n
+ bp_p bp_p bp_p bp_p bp_p bp_p vref vss vss vref vref vref
+ bp_n bp_n bp_n bp_n bp_n bp_n vss vref vref vss vss vss
+ vss vss vss cdac_array

* Top-plate reset
xreset top_p top_n lsb_p lsb_n vcm sample_top vss top_reset

.save v(vinp) v(vinn) v(bp_p) v(bp_n) i(vinp_src) i(vinn_src)

.control
set num_threads=1
* A 20 ps step made ngspice stop with 'timestep too small' at the falling edge
* of sample for about a third of the clock offsets we tried, so we use 50 ps.
tran 50p $&t_stop
let residue = v(bp_p) - v(bp_n) - v(vinp) + v(vinn)
meas tran residue_v find residue at=$&t_sample
let error_lsb = abs(residue_v) / lsb
let peak_p = vecmax(abs(i(vinp_src)))
let peak_n = vecmax(abs(i(vinn_src)))
let peak_input_ma = 1000 * max(peak_p, peak_n)
echo "error_lsb = $&error_lsb"
echo "peak_input_ma = $&peak_input_ma"
.endc

.end
