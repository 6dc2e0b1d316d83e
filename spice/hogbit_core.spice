* Hogbit converter core

* One MSB bottom plate: both devices off while drive_en is low, so the plate floats as it tracks.
* A plate of m units gets m unit drivers, so every plate switches with one time constant.
* ng swings to vref, not vdd, so both devices see 1.5 V of drive at every corner and the
* pull-down injects less channel charge into a plate left floating. pg stays on vdd, so the
* off PMOS is reverse biased and does not leak into a tracking plate.
* ng rises through the NOR's series PMOS from vref, the slow edge, so the NOR is one size up on
* the NAND. With nor2_1 a falling plate lagged a rising one by 0.5 to 0.9 ns, and a floating top
* plate kicked up 0.55 V at the second trial. A larger NOR makes the plates fall so fast that
* the top plate dips below -0.28 V at the start of a calibration frame, before top_reset holds it.
.subckt hogbit_msb_slice bit de de_early_n bp vref vdd vss units=1
xbuf bit vss vss vdd vdd b sky130_fd_sc_hd__buf_1
xpg b de vss vss vdd vdd pg sky130_fd_sc_hd__nand2_1
xng b de_early_n vss vss vref vref ng sky130_fd_sc_hd__nor2_2
xdrv bp pg ng vref vss plate_driver m={units}
cw_pg pg vss 4f
cw_ng ng vss 4f
.ends

* One LSB-segment or lift bottom plate, always driven, its gates swinging to vref
.subckt hogbit_lsb_slice bit bp vref vdd vss units=1
xbuf bit vss vss vdd vdd b sky130_fd_sc_hd__buf_1
xinv b vss vss vref vref g sky130_fd_sc_hd__inv_1
xdrv bp g g vref vss plate_driver m={units}
cw_gate g vss 6f
.ends

.subckt hogbit_core vinp vinn vref vcm_top clk clk_seq reset_top convert drive_en comp_en lift
+ dac_p11 dac_p10 dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n11 dac_n10 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ comp vdd vss

* Clock. The sequencer's clock tree is timed from a clkbuf_8.
xclk clk vss vss vdd vdd clk_b sky130_fd_sc_hd__buf_2
xclkseq clk_b vss vss vdd vdd clk_seq sky130_fd_sc_hd__clkbuf_8

* Driver enable
* The NORs take their enable one inverter from drive_en and the NANDs two buffer stages
* from it, so the slow ng edge starts first and every pull-down holds its plate as the
* pull-ups come on at the first trial. sample waits on de_n, after de, so it still rises
* only once every pull-up is off.
xde drive_en vss vss vdd vdd de sky130_fd_sc_hd__buf_2
xden de vss vss vdd vdd de_n sky130_fd_sc_hd__inv_2
xdeearly drive_en vss vss vdd vdd de_early_n sky130_fd_sc_hd__inv_2

* Top-plate reset and sampling
* sample ends about 1 ns after sample_top, through two delay cells, so the top plates open first
* and an input step after the sampling instant never reaches the held charge. It also rises only
* once drive_en has fallen, so no driver fights the input source.
xrt reset_top vss vss vdd vdd sample_top sky130_fd_sc_hd__buf_2
xdly1 sample_top vss vss vdd vdd rt_d1 sky130_fd_sc_hd__dlygate4sd1_1
xdly2 rt_d1 vss vss vdd vdd rt_d2 sky130_fd_sc_hd__dlygate4sd1_1
xcv convert vss vss vdd vdd cv sky130_fd_sc_hd__buf_1
xsmp rt_d2 de_n cv vss vss vdd vdd sample_g sky130_fd_sc_hd__and3_1
xsbuf sample_g vss vss vdd vdd sample sky130_fd_sc_hd__buf_2

* Latch clock: evaluates while clk is low and comp_en is high
xce comp_en vss vss vdd vdd ce sky130_fd_sc_hd__buf_1
xcen ce vss vss vdd vdd ce_n sky130_fd_sc_hd__inv_1
xlatch_clock clk_b ce_n latch_clk vdd vss latch_clock

* Wire estimates
cw_sample sample vss 20f
cw_sample_top sample_top vss 15f
cw_de de vss 25f
cw_de_n de_n vss 25f
cw_de_early_n de_early_n vss 25f

* Sampling switches, one bootstrapped gate a side with a switch for each MSB plate
xsp vinp bp_p11 bp_p10 bp_p9 bp_p8 bp_p7 bp_p6 sample vdd vss bootstrap_switch
xsn vinn bp_n11 bp_n10 bp_n9 bp_n8 bp_n7 bp_n6 sample vdd vss bootstrap_switch

* MSB bottom plates
xmp11 dac_p11 de de_early_n bp_p11 vref vdd vss hogbit_msb_slice units=16
xmp10 dac_p10 de de_early_n bp_p10 vref vdd vss hogbit_msb_slice units=8
xmp9 dac_p9 de de_early_n bp_p9 vref vdd vss hogbit_msb_slice units=4
xmp8 dac_p8 de de_early_n bp_p8 vref vdd vss hogbit_msb_slice units=2
xmp7 dac_p7 de de_early_n bp_p7 vref vdd vss hogbit_msb_slice units=1
xmp6 dac_p6 de de_early_n bp_p6 vref vdd vss hogbit_msb_slice units=1
xmn11 dac_n11 de de_early_n bp_n11 vref vdd vss hogbit_msb_slice units=16
xmn10 dac_n10 de de_early_n bp_n10 vref vdd vss hogbit_msb_slice units=8
xmn9 dac_n9 de de_early_n bp_n9 vref vdd vss hogbit_msb_slice units=4
xmn8 dac_n8 de de_early_n bp_n8 vref vdd vss hogbit_msb_slice units=2
xmn7 dac_n7 de de_early_n bp_n7 vref vdd vss hogbit_msb_slice units=1
xmn6 dac_n6 de de_early_n bp_n6 vref vdd vss hogbit_msb_slice units=1

* LSB segment and lift
xlp5 dac_p5 bp_p5 vref vdd vss hogbit_lsb_slice units=16
xlp4 dac_p4 bp_p4 vref vdd vss hogbit_lsb_slice units=16
xlp3 dac_p3 bp_p3 vref vdd vss hogbit_lsb_slice units=8
xlp2 dac_p2 bp_p2 vref vdd vss hogbit_lsb_slice units=4
xlp1 dac_p1 bp_p1 vref vdd vss hogbit_lsb_slice units=2
xlp0 dac_p0 bp_p0 vref vdd vss hogbit_lsb_slice units=1
xln5 dac_n5 bp_n5 vref vdd vss hogbit_lsb_slice units=16
xln4 dac_n4 bp_n4 vref vdd vss hogbit_lsb_slice units=16
xln3 dac_n3 bp_n3 vref vdd vss hogbit_lsb_slice units=8
xln2 dac_n2 bp_n2 vref vdd vss hogbit_lsb_slice units=4
xln1 dac_n1 bp_n1 vref vdd vss hogbit_lsb_slice units=2
xln0 dac_n0 bp_n0 vref vdd vss hogbit_lsb_slice units=1
xlift_p lift bp_lift_p vref vdd vss hogbit_lsb_slice units=15
xlift_n lift bp_lift_n vref vdd vss hogbit_lsb_slice units=15

* Capacitor array and top-plate reset
xcdac top_p top_n lsb_p lsb_n
+ bp_p11 bp_p10 bp_p9 bp_p8 bp_p7 bp_p6 bp_p5 bp_p4 bp_p3 bp_p2 bp_p1 bp_p0
+ bp_n11 bp_n10 bp_n9 bp_n8 bp_n7 bp_n6 bp_n5 bp_n4 bp_n3 bp_n2 bp_n1 bp_n0
+ bp_lift_p bp_lift_n vss cdac_array
xreset top_p top_n lsb_p lsb_n vcm_top sample_top vss top_reset

* Comparator
xcomp top_p top_n latch_clk comp vdd vss comparator
.ends
