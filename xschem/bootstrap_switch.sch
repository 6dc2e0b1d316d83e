v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=vin}
C {devices/opin.sym} -300 -370 0 0 {name=p2 lab=vout[5:0]}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=sample}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vss}
T {Switch and boost capacitor} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mswitch5
W=5.0
L=0.15
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l200 sig_type=std_logic lab=vout[5]}
C {devices/lab_pin.sym} 20 30 0 1 {name=l201 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -20 0 0 0 {name=l202 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l203 sig_type=std_logic lab=vss}
T {5.0/0.15 for the 16 units plate} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mswitch4
W=2.5
L=0.15
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l204 sig_type=std_logic lab=vout[4]}
C {devices/lab_pin.sym} 320 30 0 1 {name=l205 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 280 0 0 0 {name=l206 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 0 0 1 {name=l207 sig_type=std_logic lab=vss}
T {2.5/0.15 for the 8 units plate} 330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mswitch3
W=1.3
L=0.15
nf=1
mult=1
ad=0.377
pd=3.18
as=0.377
ps=3.18
nrd=0.2231 nrs=0.2231
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l208 sig_type=std_logic lab=vout[3]}
C {devices/lab_pin.sym} 620 30 0 1 {name=l209 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 580 0 0 0 {name=l210 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 620 0 0 1 {name=l211 sig_type=std_logic lab=vss}
T {1.3/0.15 for the 4 units plate} 630 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mswitch2
W=0.65
L=0.15
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l212 sig_type=std_logic lab=vout[2]}
C {devices/lab_pin.sym} 920 30 0 1 {name=l213 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 880 0 0 0 {name=l214 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 920 0 0 1 {name=l215 sig_type=std_logic lab=vss}
T {0.65/0.15 for the 2 units plate} 930 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mswitch1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l216 sig_type=std_logic lab=vout[1]}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l217 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l218 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l219 sig_type=std_logic lab=vss}
T {0.42/0.15 for the 1 unit plate} 1230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mswitch0
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l220 sig_type=std_logic lab=vout[0]}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l221 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l222 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l223 sig_type=std_logic lab=vss}
T {0.42/0.15 for the 1r unit plate} 1530 40 0 0 0.2 0.2 {}
T {One switch a bottom plate, widths in proportion to the plates and 10 um in all,
so (100 ohm + R_on) x C stays near 0.3 ns on every plate} 0 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=Cboost0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l5 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 700 30 0 1 {name=l6 sig_type=std_logic lab=boost_bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=Cboost1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l7 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 840 30 0 1 {name=l8 sig_type=std_logic lab=boost_bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 0 0 0 {name=Cboost2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l9 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 980 30 0 1 {name=l10 sig_type=std_logic lab=boost_bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 0 0 {name=Cboost3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l11 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l12 sig_type=std_logic lab=boost_bottom}
T {Four 10 x 10 um MIM units, 0.83 pF, about 70 times the 12 fF switch gate.
V_GS stays between 0.88 and 0.94 vdd over the input range.} 700 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mcharge
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 270 0 1 {name=l14 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} -20 300 0 0 {name=l15 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=boost_top}
T {1 um refills boost_top to vdd well within the hold time} 80 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=Mfollow
W=0.42
L=1
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 520 0 1 {name=l17 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 580 0 1 {name=l18 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} -20 550 0 0 {name=l19 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 550 0 1 {name=l20 sig_type=std_logic lab=vss}
T {0.42/1, weak on purpose, so Mground wins at track entry
and link_gate keeps up with boost_bottom while tracking} 80 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Msoft
W=0.6
L=0.15
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0.4833 nrs=0.4833
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 20 830 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l23 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=vss}
T {0.6 um takes boost_bottom down at 0.9 to 1.4 V/ns, faster than
the input can fall. A faster fall leaves link_gate more than
0.2 V above boost_top and overstresses Mlink_on and Mrelease.} 80 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=Mground
W=6
L=0.15
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l25 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l27 sig_type=std_logic lab=ground_on}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l28 sig_type=std_logic lab=vss}
T {6 um holds boost_bottom at ground while the gate
draws its charge at track entry} 80 1025 0 0 0.2 0.2 {}
T {Mcharge, Mlink and Mlink_off sit in their own n-well, tied to boost_top.} 0 1200 0 0 0.25 0.25 {}
T {Gate latch} 700 250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=Mlink
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 270 0 1 {name=l29 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 720 330 0 1 {name=l30 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 680 300 0 0 {name=l31 sig_type=std_logic lab=link_gate}
C {devices/lab_pin.sym} 720 300 0 1 {name=l32 sig_type=std_logic lab=boost_top}
T {2 um lifts the gate to boost_top within
0.25 to 0.55 ns at track entry} 780 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 550 0 0 {name=Mrelease
W=2.5
L=0.15
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 520 0 1 {name=l33 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 720 580 0 1 {name=l34 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 680 550 0 0 {name=l35 sig_type=std_logic lab=link_gate}
C {devices/lab_pin.sym} 720 550 0 1 {name=l36 sig_type=std_logic lab=vss}
T {2.5 um drops the gate onto boost_bottom
within 0.45 ns of sample falling} 780 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=Mlink_on
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 770 0 1 {name=l37 sig_type=std_logic lab=link_gate}
C {devices/lab_pin.sym} 720 830 0 1 {name=l38 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 680 800 0 0 {name=l39 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 720 800 0 1 {name=l40 sig_type=std_logic lab=vss}
T {0.42/0.5, weak so the kick wins at hold entry,
yet it keeps link_gate on boost_bottom while tracking} 780 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1050 0 0 {name=Mlink_off
W=3
L=0.15
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1020 0 1 {name=l41 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 720 1080 0 1 {name=l42 sig_type=std_logic lab=link_gate}
C {devices/lab_pin.sym} 680 1050 0 0 {name=l43 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 720 1050 0 1 {name=l44 sig_type=std_logic lab=boost_top}
T {3 um keeps link_gate within 0.2 V of boost_top
while boost_bottom falls in the hold} 780 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1300 0 0 {name=Ckick model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1270 0 1 {name=l45 sig_type=std_logic lab=link_gate}
C {devices/lab_pin.sym} 700 1330 0 1 {name=l46 sig_type=std_logic lab=sample_n}
T {6 x 6 um MIM, about 75 fF, three times the rest of
link_gate, so the rising sample_n lifts link_gate
past the latch threshold at every corner} 750 1280 0 0 0.25 0.25 {}
T {Latch reset and park} 1500 250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=Mstart_cascode
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l47 sig_type=std_logic lab=link_gate}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l48 sig_type=std_logic lab=start_mid}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l50 sig_type=std_logic lab=vss}
T {4 um, gate at vdd. With Mstart it pulls link_gate down
faster than Mlink_off holds it up at track entry.} 1580 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 550 0 0 {name=Mstart_hold
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 580 0 1 {name=l52 sig_type=std_logic lab=start_mid}
C {devices/lab_pin.sym} 1480 550 0 0 {name=l53 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {2 um brings start_mid to vdd at hold entry,
before link_gate rises above it} 1580 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=Mstart
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l55 sig_type=std_logic lab=start_mid}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l56 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l57 sig_type=std_logic lab=ground_on}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l58 sig_type=std_logic lab=vss}
T {4 um, as Mstart_cascode} 1580 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1050 0 0 {name=Mpark_cascode
W=1.5
L=0.15
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1020 0 1 {name=l59 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1520 1080 0 1 {name=l60 sig_type=std_logic lab=park_mid}
C {devices/lab_pin.sym} 1480 1050 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1050 0 1 {name=l62 sig_type=std_logic lab=vss}
T {1.5 um, gate at vdd, so Mpark never sees
the boosted gate} 1580 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=Mpark_hold
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l64 sig_type=std_logic lab=park_mid}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l65 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {1 um holds park_mid at vdd while tracking and
helps the gate up at track entry} 1580 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1550 0 0 {name=Mpark
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1520 0 1 {name=l67 sig_type=std_logic lab=park_mid}
C {devices/lab_pin.sym} 1520 1580 0 1 {name=l68 sig_type=std_logic lab=delay_ramp}
C {devices/lab_pin.sym} 1480 1550 0 0 {name=l69 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 1520 1550 0 1 {name=l70 sig_type=std_logic lab=vss}
T {1 um grounds the gate once delay_ramp falls. That also
sets the latch at power-up or after a missed kick.} 1580 1525 0 0 0.2 0.2 {}
T {Timing} 2300 250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 300 0 0 {name=Minv_p
W=8
L=0.15
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 270 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l72 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l73 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {8 um, twice Minv_n. It drives Ckick with a sharp edge
and holds sample_n within 0.1 V of vdd when link_gate lifts.} 2380 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 550 0 0 {name=Minv_n
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 520 0 1 {name=l75 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 2320 580 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 550 0 0 {name=l77 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 2320 550 0 1 {name=l78 sig_type=std_logic lab=vss}
T {4 um, the falling edge of sample_n into Ckick
and the Mstart current at track entry} 2380 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 800 0 0 {name=Mdelay_p
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l80 sig_type=std_logic lab=delay_ramp}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l81 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {1 um into Cdelay, so ground_on falls
0.9 to 2.4 ns after sample rises} 2380 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1050 0 0 {name=Mdelay_n
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1020 0 1 {name=l83 sig_type=std_logic lab=delay_ramp}
C {devices/lab_pin.sym} 2320 1080 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 1050 0 0 {name=l85 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 2320 1050 0 1 {name=l86 sig_type=std_logic lab=vss}
T {0.42/0.5 into Cdelay, so ground_on rises 0.9 to 2.2 ns
after sample falls, well after the latch has flipped} 2380 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1300 0 0 {name=Cdelay model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1270 0 1 {name=l87 sig_type=std_logic lab=delay_ramp}
C {devices/lab_pin.sym} 2300 1330 0 1 {name=l88 sig_type=std_logic lab=vss}
T {8 x 8 um MIM, about 135 fF} 2350 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1550 0 0 {name=Mground_p
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1520 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 1580 0 1 {name=l90 sig_type=std_logic lab=ground_on}
C {devices/lab_pin.sym} 2280 1550 0 0 {name=l91 sig_type=std_logic lab=delay_ramp}
C {devices/lab_pin.sym} 2320 1550 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {1 um, twice Mground_n, squares up delay_ramp} 2380 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1800 0 0 {name=Mground_n
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1770 0 1 {name=l93 sig_type=std_logic lab=ground_on}
C {devices/lab_pin.sym} 2320 1830 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 1800 0 0 {name=l95 sig_type=std_logic lab=delay_ramp}
C {devices/lab_pin.sym} 2320 1800 0 1 {name=l96 sig_type=std_logic lab=vss}
T {0.5 um, a light load on delay_ramp} 2380 1775 0 0 0.2 0.2 {}
T {Sequencing} 1500 -200 0 0 0.4 0.4 {}
T {Mlink, Mrelease, Mlink_on and Mlink_off form a latch supplied by the boost capacitor itself,
so none of them sees more than the capacitor voltage. While tracking, the gate sits on boost_top
and link_gate on boost_bottom. When sample falls, Ckick lifts link_gate, the latch flips and the gate
drops onto boost_bottom, which is still at the input, so the switches open within 0.45 ns.
Msoft then takes boost_bottom to ground and the latch follows it down. Mground and Mpark
take over once ground_on rises. At track entry Mstart flips the latch back while Mground
still holds boost_bottom at ground.
Devices on the vss side reach link_gate and the gate only through a cascode with its gate at vdd,
and its lower node is held at vdd whenever the upper one is boosted, because both nodes rise
to vin + vdd.} 1500 -160 0 0 0.25 0.25 {}
T {Wire estimates} 3100 -200 0 0 0.4 0.4 {}
C {devices/capa.sym} 3100 0 0 0 {name=Cwire_gate m=1 value=10f}
C {devices/lab_pin.sym} 3100 -30 0 1 {name=l97 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3100 30 0 1 {name=l98 sig_type=std_logic lab=vss}
T {10 fF wire estimate, gate strap to the switch} 3150 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 250 0 0 {name=Cwire_top m=1 value=15f}
C {devices/lab_pin.sym} 3100 220 0 1 {name=l99 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 3100 280 0 1 {name=l100 sig_type=std_logic lab=vss}
T {15 fF wire estimate, n-well and strap on boost_top} 3150 230 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 500 0 0 {name=Cwire_bottom m=1 value=20f}
C {devices/lab_pin.sym} 3100 470 0 1 {name=l101 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 3100 530 0 1 {name=l102 sig_type=std_logic lab=vss}
T {20 fF wire estimate, boost capacitor bottom plate
to substrate and strap} 3150 480 0 0 0.2 0.2 {}
C {devices/capa.sym} 3100 750 0 0 {name=Cwire_link m=1 value=5f}
C {devices/lab_pin.sym} 3100 720 0 1 {name=l103 sig_type=std_logic lab=link_gate}
C {devices/lab_pin.sym} 3100 780 0 1 {name=l104 sig_type=std_logic lab=vss}
T {5 fF wire estimate, link_gate strap across the latch} 3150 730 0 0 0.2 0.2 {}
