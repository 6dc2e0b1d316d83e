dac: CDAC settling, unit steps and bridge-node low point

.subckt driven_plate control bp vref vdd units=1
rsource control control_pin 100
xpg control_pin 0 0 vdd vdd pg sky130_fd_sc_hd__inv_2
xng control_pin 0 0 vref vref ng sky130_fd_sc_hd__inv_2
xdriver bp pg ng vref 0 plate_driver m={units}
.ends

* Reference source resistance; signoff sim ... --at reference_ohms=R raises it
.param reference_ohms = 100

* Supplies and references
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref {reference_ohms}
vcommon vcm_source 0 {vcm_top}
rcommon vcm_source vcm_top 100

* Static control levels
vlow low 0 0
vhigh high 0 {vdd}

* Switched bits, 2 ns edges
* P side starts with bp_p[11] low and 22 LSB units high, N side with the complement.
* bp[11] returns at 160 ns so that the unit steps are taken near vcm_top, and switches
* again at 460 ns so that the N top plate is at its low when both LSB segments clear.
vmsb_p control_p11 0 pwl(0 0 50n 0 52n {vdd} 160n {vdd} 162n 0 460n 0 462n {vdd})
vmsb_n control_n11 0 pwl(0 {vdd} 50n {vdd} 52n 0 160n 0 162n {vdd} 460n {vdd} 462n 0)
vlsb_p control_p0 0 pwl(0 0 260n 0 262n {vdd} 460n {vdd} 462n 0)
vlsb_n control_n0 0 pwl(0 {vdd} 260n {vdd} 262n 0)
vunit_p control_p7 0 pwl(0 0 360n 0 362n {vdd})
vunit_n control_n7 0 pwl(0 {vdd} 360n {vdd} 362n 0)
vclear_p clear_p 0 pwl(0 {vdd} 460n {vdd} 462n 0)
vclear_n clear_n 0 pwl(0 {vdd} 460n {vdd} 462n 0)
vsample control_sample 0 pwl(0 {vdd} 30n {vdd} 32n 0)

* Array
xarray top_p top_n lsb_p lsb_n
+ bp_p11 bp_p10 bp_p9 bp_p8 bp_p7 bp_p6 bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0
+ bp_n11 bp_n10 bp_n9 bp_n8 bp_n7 bp_n6 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ lift_p lift_n 0 cdac_array

* Drivers, P side
xd_p11 control_p11 bp_p11 vref vdd driven_plate units=16
xd_p10 low bp_p10 vref vdd driven_plate units=8
xd_p9 low bp_p9 vref vdd driven_plate units=4
xd_p8 low bp_p8 vref vdd driven_plate units=2
xd_p7 control_p7 bp_p7 vref vdd driven_plate units=1
xd_p6 low bp_p6 vref vdd driven_plate units=1
xd_p5 clear_p bp_p5 vref vdd driven_plate units=16
xd_p4 low bp_p4 vref vdd driven_plate units=16
xd_p3 low bp_p3 vref vdd driven_plate units=8
xd_p2 clear_p bp_p2 vref vdd driven_plate units=4
xd_p1 clear_p bp_p1 vref vdd driven_plate units=2
xd_p0 control_p0 bp_p0 vref vdd driven_plate units=1
xd_lift_p low lift_p vref vdd driven_plate units=15

* Drivers, N side
xd_n11 control_n11 bp_n11 vref vdd driven_plate units=16
xd_n10 high bp_n10 vref vdd driven_plate units=8
xd_n9 high bp_n9 vref vdd driven_plate units=4
xd_n8 high bp_n8 vref vdd driven_plate units=2
xd_n7 control_n7 bp_n7 vref vdd driven_plate units=1
xd_n6 high bp_n6 vref vdd driven_plate units=1
xd_n5 low bp_n5 vref vdd driven_plate units=16
xd_n4 clear_n bp_n4 vref vdd driven_plate units=16
xd_n3 clear_n bp_n3 vref vdd driven_plate units=8
xd_n2 low bp_n2 vref vdd driven_plate units=4
xd_n1 low bp_n1 vref vdd driven_plate units=2
xd_n0 control_n0 bp_n0 vref vdd driven_plate units=1
xd_lift_n low lift_n vref vdd driven_plate units=15

* Reset switches
rsample control_sample sample_pin 100
xsample_buffer sample_pin 0 0 vdd vdd sample_top sky130_fd_sc_hd__buf_2
xreset top_p_switch top_n lsb_p lsb_n_switch vcm_top sample_top 0 top_reset

* The two probes are 0 V in the transient. In the AC run one drives the P top plate
* with its bridge node held, the other the N bridge node with its top plate held.
vprobe_top top_p top_p_switch dc 0 ac 1
vprobe_lsb lsb_n lsb_n_switch dc 0 ac 1

* Preamplifier on the top plates, loaded by a StrongARM in reset
xpreamp top_p top_n preamp_p preamp_n vdd 0 preamp
vlatch_clock latch_clock_drive 0 0
rlatch_clock latch_clock_drive latch_clock 100
xlatch preamp_p preamp_n latch_p latch_n latch_clock vdd 0 strongarm

* Reference unit for alpha
xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
vprobe_unit unit_top 0 dc 0 ac 1

* Driver held off while its plate is swept
roff_pg high off_pg_pin 100
roff_ng low off_ng_pin 100
xoff_pg off_pg_pin 0 0 vdd vdd off_pg sky130_fd_sc_hd__buf_2
xoff_ng off_ng_pin 0 0 vref vref off_ng sky130_fd_sc_hd__buf_2
xoff off_bp off_pg off_ng vref 0 plate_driver m=16
vsweep off_bp 0 dc 0

.control
set num_threads=1
save top_p top_n lsb_p lsb_n i(vprobe_top) i(vprobe_lsb) i(vprobe_unit) i(vsweep)

* Capacitances at the reset point
ac lin 1 100k 100k
let omega = 2*pi*100e3
let c_unit = -imag(i(vprobe_unit))/omega
let c_top = -imag(i(vprobe_top)/v(top_p))/omega
let c_bridge = -imag(i(vprobe_lsb)/v(lsb_n))/omega
let c_bridge_unit = 2*c_unit
let c_total = c_top - c_bridge_unit*c_bridge_unit/c_bridge
let alpha_value = 32*c_unit/c_total
let units_top = c_total/c_unit
let units_parasitic = c_bridge/c_unit - 64
set alpha = "$&alpha_value"
echo "alpha = $alpha"
echo "top_units = $&units_top"
echo "bridge_parasitic_units = $&units_parasitic"

* Off driver against its plate voltage
dc vsweep 0 1.5 0.05
let off_leak = vecmax(abs(i(vsweep)))*1e9
echo "driver_off_leak_na = $&off_leak"

tran 0.5n 600n
linearize v(top_p) v(top_n) v(lsb_p) v(lsb_n)
let step = 0.5e-9
let lsb = 3.0/1024
let difference = (v(top_p) - v(top_n))/$alpha/lsb

* Decision 1 at the latch instant. The bit's edge is centred on 51 ns, so its clock rose
* 2.67 ns before (the converter decks' clock-to-output delay, at or above the flow's
* worst at the slow corner) and fell half a period after that.
let read_at = 51e-9 - 2.67e-9 + 31.25e-9
let settle_error = abs(difference[floor(read_at/step)] - difference[150e-9/step])
echo "dac_settle_lsb = $&settle_error"

* One LSB-segment unit, then one MSB unit
let lsb_step = difference[355e-9/step] - difference[255e-9/step]
echo "lsb_step_lsb = $&lsb_step"
let msb_step = difference[455e-9/step] - difference[355e-9/step]
echo "msb_unit_lsb = $&msb_step"

* Both LSB segments cleared
let first = 460e-9/step
let last = 600e-9/step
let lsb_p_low = vecmin(v(lsb_p)[first,last])
let lsb_n_low = vecmin(v(lsb_n)[first,last])
let bridge_low = (lsb_p_low lt lsb_n_low)*lsb_p_low + (lsb_p_low ge lsb_n_low)*lsb_n_low
echo "bridge_min_v = $&bridge_low"
.endc

.end
