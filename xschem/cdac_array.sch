v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_mim_m3_1 units of 4 x 4 um (about 34 fF), large enough for kT/C near 0.05 LSB, each its own instance
so that every unit gets its own mismatch draw.
The kit gives a unit 0.47% over the square root of its area in um2, 0.12% for 4 x 4 um.
No wire loads here: the drawn array is simulated from its extraction.} 0 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p0 lab=top_p}
C {devices/iopin.sym} -300 30 0 0 {name=p1 lab=top_n}
C {devices/iopin.sym} -300 60 0 0 {name=p2 lab=lsb_p}
C {devices/iopin.sym} -300 90 0 0 {name=p3 lab=lsb_n}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=bp_p[11:0]}
C {devices/ipin.sym} -300 150 0 0 {name=p5 lab=bp_n[11:0]}
C {devices/ipin.sym} -300 180 0 0 {name=p6 lab=lift_p}
C {devices/ipin.sym} -300 210 0 0 {name=p7 lab=lift_n}
C {devices/iopin.sym} -300 240 0 0 {name=p8 lab=vss}
T {Side P} 0 -160 0 0 0.5 0.5 {}
T {MSB segment on top_p} 0 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cp11[15:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bp_p[11]}
T {16} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=Cp10[7:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 120 30 0 0 {name=l4 sig_type=std_logic lab=bp_p[10]}
T {8} 100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=Cp9[3:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 240 30 0 0 {name=l6 sig_type=std_logic lab=bp_p[9]}
T {4} 220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=Cp8[1:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l7 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 360 30 0 0 {name=l8 sig_type=std_logic lab=bp_p[8]}
T {2} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=Cp7 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l9 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 480 30 0 0 {name=l10 sig_type=std_logic lab=bp_p[7]}
T {1} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Cp6 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l11 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 600 30 0 0 {name=l12 sig_type=std_logic lab=bp_p[6]}
T {1r} 580 50 0 0 0.2 0.2 {}
T {Bridge, 2 units. Its top plate is on top_p, so the bottom-plate parasitic
loads the bridge node and not the comparator input} 0 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=Cbp[1:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 0 {name=l13 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 0 270 0 0 {name=l14 sig_type=std_logic lab=lsb_p}
T {LSB segment on lsb_p} 0 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=Cp5[15:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 410 0 0 {name=l15 sig_type=std_logic lab=lsb_p}
C {devices/lab_pin.sym} 0 470 0 0 {name=l16 sig_type=std_logic lab=bp_p[5]}
T {16} -20 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 440 0 0 {name=Cp4[15:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 410 0 0 {name=l17 sig_type=std_logic lab=lsb_p}
C {devices/lab_pin.sym} 120 470 0 0 {name=l18 sig_type=std_logic lab=bp_p[4]}
T {16 (16r)} 100 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 440 0 0 {name=Cp3[7:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 410 0 0 {name=l19 sig_type=std_logic lab=lsb_p}
C {devices/lab_pin.sym} 240 470 0 0 {name=l20 sig_type=std_logic lab=bp_p[3]}
T {8} 220 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 440 0 0 {name=Cp2[3:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 410 0 0 {name=l21 sig_type=std_logic lab=lsb_p}
C {devices/lab_pin.sym} 360 470 0 0 {name=l22 sig_type=std_logic lab=bp_p[2]}
T {4} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 440 0 0 {name=Cp1[1:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 410 0 0 {name=l23 sig_type=std_logic lab=lsb_p}
C {devices/lab_pin.sym} 480 470 0 0 {name=l24 sig_type=std_logic lab=bp_p[1]}
T {2} 460 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 440 0 0 {name=Cp0 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 410 0 0 {name=l25 sig_type=std_logic lab=lsb_p}
C {devices/lab_pin.sym} 600 470 0 0 {name=l26 sig_type=std_logic lab=bp_p[0]}
T {1} 580 490 0 0 0.2 0.2 {}
T {Dummy of 15 lift units: vss in conversion, vref from rise 4 of calibration frames} 0 570 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 680 0 0 {name=Cliftp[14:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 650 0 0 {name=l27 sig_type=std_logic lab=lsb_p}
C {devices/lab_pin.sym} 0 710 0 0 {name=l28 sig_type=std_logic lab=lift_p}
T {Side N} 900 -160 0 0 0.5 0.5 {}
T {MSB segment on top_n} 900 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=Cn11[15:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l29 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 900 30 0 0 {name=l30 sig_type=std_logic lab=bp_n[11]}
T {16} 880 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 0 0 0 {name=Cn10[7:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l31 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l32 sig_type=std_logic lab=bp_n[10]}
T {8} 1000 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 0 0 0 {name=Cn9[3:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l33 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l34 sig_type=std_logic lab=bp_n[9]}
T {4} 1120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=Cn8[1:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l35 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l36 sig_type=std_logic lab=bp_n[8]}
T {2} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 0 0 0 {name=Cn7 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l37 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l38 sig_type=std_logic lab=bp_n[7]}
T {1} 1360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=Cn6 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l39 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l40 sig_type=std_logic lab=bp_n[6]}
T {1r} 1480 50 0 0 0.2 0.2 {}
T {Bridge, 2 units. Its top plate is on top_n, so the bottom-plate parasitic
loads the bridge node and not the comparator input} 900 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 240 0 0 {name=Cbn[1:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 210 0 0 {name=l41 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 900 270 0 0 {name=l42 sig_type=std_logic lab=lsb_n}
T {LSB segment on lsb_n} 900 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 440 0 0 {name=Cn5[15:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 410 0 0 {name=l43 sig_type=std_logic lab=lsb_n}
C {devices/lab_pin.sym} 900 470 0 0 {name=l44 sig_type=std_logic lab=bp_n[5]}
T {16} 880 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 440 0 0 {name=Cn4[15:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 410 0 0 {name=l45 sig_type=std_logic lab=lsb_n}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l46 sig_type=std_logic lab=bp_n[4]}
T {16 (16r)} 1000 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 440 0 0 {name=Cn3[7:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l47 sig_type=std_logic lab=lsb_n}
C {devices/lab_pin.sym} 1140 470 0 0 {name=l48 sig_type=std_logic lab=bp_n[3]}
T {8} 1120 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 440 0 0 {name=Cn2[3:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 410 0 0 {name=l49 sig_type=std_logic lab=lsb_n}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l50 sig_type=std_logic lab=bp_n[2]}
T {4} 1240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 440 0 0 {name=Cn1[1:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 410 0 0 {name=l51 sig_type=std_logic lab=lsb_n}
C {devices/lab_pin.sym} 1380 470 0 0 {name=l52 sig_type=std_logic lab=bp_n[1]}
T {2} 1360 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 440 0 0 {name=Cn0 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 410 0 0 {name=l53 sig_type=std_logic lab=lsb_n}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l54 sig_type=std_logic lab=bp_n[0]}
T {1} 1480 490 0 0 0.2 0.2 {}
T {Dummy of 15 lift units: vss in conversion, vref from rise 4 of calibration frames} 900 570 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 680 0 0 {name=Cliftn[14:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 650 0 0 {name=l55 sig_type=std_logic lab=lsb_n}
C {devices/lab_pin.sym} 900 710 0 0 {name=l56 sig_type=std_logic lab=lift_n}
