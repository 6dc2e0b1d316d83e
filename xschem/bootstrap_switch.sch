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
V_GS stays between 0.94 and 0.98 vdd over the input range.} 700 60 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=Mlink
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 580 0 1 {name=l17 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 520 0 1 {name=l18 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} -20 550 0 0 {name=l19 sig_type=std_logic lab=link_gate}
C {devices/lab_pin.sym} 20 550 0 1 {name=l20 sig_type=std_logic lab=boost_top}
T {4 um keeps the gate within 0.1 V of boost_top
while boost_bottom ramps down at hold entry} 80 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mfollow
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
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 830 0 1 {name=l22 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} -20 800 0 0 {name=l23 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=vss}
T {0.42/1, weak on purpose, so Mground wins at hold entry
and takes boost_bottom near ground} 80 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=Mground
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
C {devices/lab_pin.sym} 20 1020 0 1 {name=l25 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l27 sig_type=std_logic lab=ground_on}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l28 sig_type=std_logic lab=vss}
T {4 um holds boost_bottom at ground while the gate
draws its charge at track entry} 80 1025 0 0 0.2 0.2 {}
T {Mcharge and Mlink sit in their own n-well, tied to boost_top.} 0 1200 0 0 0.25 0.25 {}
T {Gate link and release} 700 250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=Mlink_off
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 330 0 1 {name=l29 sig_type=std_logic lab=link_gate}
C {devices/lab_pin.sym} 720 270 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 300 0 0 {name=l31 sig_type=std_logic lab=sample_late}
C {devices/lab_pin.sym} 720 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {0.5 um parks link_gate at vdd in hold} 780 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 550 0 0 {name=Mlink_on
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
C {devices/lab_pin.sym} 720 520 0 1 {name=l33 sig_type=std_logic lab=link_gate}
C {devices/lab_pin.sym} 720 580 0 1 {name=l34 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 680 550 0 0 {name=l35 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 720 550 0 1 {name=l36 sig_type=std_logic lab=vss}
T {0.5 um, it only moves the gate of Mlink} 780 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=Mlink_start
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
C {devices/lab_pin.sym} 720 770 0 1 {name=l37 sig_type=std_logic lab=link_gate}
C {devices/lab_pin.sym} 720 830 0 1 {name=l38 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 680 800 0 0 {name=l39 sig_type=std_logic lab=sample_late}
C {devices/lab_pin.sym} 720 800 0 1 {name=l40 sig_type=std_logic lab=vss}
T {0.5 um pulls link_gate down at track entry,
before the gate has risen} 780 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1050 0 0 {name=Mrelease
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
C {devices/lab_pin.sym} 720 1020 0 1 {name=l41 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 720 1080 0 1 {name=l42 sig_type=std_logic lab=sample_late}
C {devices/lab_pin.sym} 680 1050 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1050 0 1 {name=l44 sig_type=std_logic lab=vss}
T {0.5 um with its gate at vdd. It holds the gate low in hold
and sees only about vin across it while tracking} 780 1025 0 0 0.2 0.2 {}
T {Sequencing} 1500 -200 0 0 0.4 0.4 {}
T {At hold entry boost_bottom is ramped to ground first, with the gate still linked to boost_top,
and the gate is released through Mrelease only when sample_late falls some 6 to 14 ns later.
Pulling the gate straight down from vin + vdd would put more than vdd across Mrelease.
At track entry boost_bottom stays grounded for 1 to 3 ns while the gate takes its charge,
because a floating boost_bottom is kicked about 0.3 V below ground.} 1500 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 50 0 0 {name=Minv_p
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
C {devices/lab_pin.sym} 1520 80 0 1 {name=l45 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 1520 20 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l47 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {1 um, twice Minv_n for a centred threshold} 1580 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=Minv_n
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
C {devices/lab_pin.sym} 1520 270 0 1 {name=l49 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l51 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l52 sig_type=std_logic lab=vss}
T {0.5 um, a light load on the kit buffer that drives sample} 1580 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 550 0 0 {name=Mdelay_p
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
C {devices/lab_pin.sym} 1520 580 0 1 {name=l53 sig_type=std_logic lab=delay_ramp}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 550 0 0 {name=l55 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {1 um, so delay_ramp rises within 1 to 3 ns} 1580 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=Mdelay_n
W=0.42
L=3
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
C {devices/lab_pin.sym} 1520 770 0 1 {name=l57 sig_type=std_logic lab=delay_ramp}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l59 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l60 sig_type=std_logic lab=vss}
T {0.42/3 into Cdelay, so sample_late
falls 6 to 14 ns after sample} 1580 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1050 0 0 {name=Cdelay model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1020 0 1 {name=l61 sig_type=std_logic lab=delay_ramp}
C {devices/lab_pin.sym} 1500 1080 0 1 {name=l62 sig_type=std_logic lab=vss}
T {8 x 8 um MIM, about 135 fF} 1550 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=Msharp_p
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
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l63 sig_type=std_logic lab=delay_n}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l65 sig_type=std_logic lab=delay_ramp}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {1 um, twice Msharp_n, squares up delay_ramp} 1580 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1550 0 0 {name=Msharp_n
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
C {devices/lab_pin.sym} 1520 1520 0 1 {name=l67 sig_type=std_logic lab=delay_n}
C {devices/lab_pin.sym} 1520 1580 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 1550 0 0 {name=l69 sig_type=std_logic lab=delay_ramp}
C {devices/lab_pin.sym} 1520 1550 0 1 {name=l70 sig_type=std_logic lab=vss}
T {0.5 um, a small load on delay_ramp} 1580 1525 0 0 0.2 0.2 {}
T {sample_late, high with sample or the delayed sample} 2300 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 50 0 0 {name=Mlate_pa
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
C {devices/lab_pin.sym} 2320 80 0 1 {name=l71 sig_type=std_logic lab=sample_late}
C {devices/lab_pin.sym} 2320 20 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 50 0 0 {name=l73 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 2320 50 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {1 um, as sample_late sinks the gate
charge through Mrelease} 2380 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 300 0 0 {name=Mlate_pb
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
C {devices/lab_pin.sym} 2320 330 0 1 {name=l75 sig_type=std_logic lab=sample_late}
C {devices/lab_pin.sym} 2320 270 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l77 sig_type=std_logic lab=delay_n}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {1 um, as Mlate_pa} 2380 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 550 0 0 {name=Mlate_na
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
C {devices/lab_pin.sym} 2320 520 0 1 {name=l79 sig_type=std_logic lab=sample_late}
C {devices/lab_pin.sym} 2320 580 0 1 {name=l80 sig_type=std_logic lab=late_mid}
C {devices/lab_pin.sym} 2280 550 0 0 {name=l81 sig_type=std_logic lab=delay_n}
C {devices/lab_pin.sym} 2320 550 0 1 {name=l82 sig_type=std_logic lab=vss}
T {1 um. With delay_n on top, late_mid is not kicked
below ground when delay_n falls last} 2380 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 800 0 0 {name=Mlate_nb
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
C {devices/lab_pin.sym} 2320 770 0 1 {name=l83 sig_type=std_logic lab=late_mid}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l85 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l86 sig_type=std_logic lab=vss}
T {1 um, as Mlate_na} 2380 775 0 0 0.2 0.2 {}
T {ground_on, low only when sample and the delayed sample are high} 3100 -350 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -200 0 0 {name=Mground_pa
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -170 0 1 {name=l87 sig_type=std_logic lab=ground_pull}
C {devices/lab_pin.sym} 3120 -230 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 -200 0 0 {name=l89 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 3120 -200 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {0.42 um, the ramp is set by Mground_slow} 3180 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 50 0 0 {name=Mground_pb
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 80 0 1 {name=l91 sig_type=std_logic lab=ground_pull}
C {devices/lab_pin.sym} 3120 20 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 50 0 0 {name=l93 sig_type=std_logic lab=delay_ramp}
C {devices/lab_pin.sym} 3120 50 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {0.42 um, as Mground_pa} 3180 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 300 0 0 {name=Mground_slow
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 330 0 1 {name=l95 sig_type=std_logic lab=ground_on}
C {devices/lab_pin.sym} 3120 270 0 1 {name=l96 sig_type=std_logic lab=ground_pull}
C {devices/lab_pin.sym} 3080 300 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 300 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {0.42/0.5 with its gate at ground. With Cramp it
ramps ground_on over 3 to 10 ns, slow enough
for the gate to follow boost_bottom down} 3180 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 550 0 0 {name=Mground_na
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
C {devices/lab_pin.sym} 3120 520 0 1 {name=l99 sig_type=std_logic lab=ground_on}
C {devices/lab_pin.sym} 3120 580 0 1 {name=l100 sig_type=std_logic lab=ground_mid}
C {devices/lab_pin.sym} 3080 550 0 0 {name=l101 sig_type=std_logic lab=delay_ramp}
C {devices/lab_pin.sym} 3120 550 0 1 {name=l102 sig_type=std_logic lab=vss}
T {1 um, so ground_on falls within 1 to 3 ns of sample rising.
delay_ramp sits on top for the same reason as in Mlate_na} 3180 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 800 0 0 {name=Mground_nb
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
C {devices/lab_pin.sym} 3120 770 0 1 {name=l103 sig_type=std_logic lab=ground_mid}
C {devices/lab_pin.sym} 3120 830 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3080 800 0 0 {name=l105 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 3120 800 0 1 {name=l106 sig_type=std_logic lab=vss}
T {1 um, as Mground_na} 3180 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 1050 0 0 {name=Cramp model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 1020 0 1 {name=l107 sig_type=std_logic lab=ground_on}
C {devices/lab_pin.sym} 3100 1080 0 1 {name=l108 sig_type=std_logic lab=vss}
T {4 x 4 um MIM swamps the kick of
sample edges on ground_on} 3150 1030 0 0 0.25 0.25 {}
T {Wire estimates} 4000 -200 0 0 0.4 0.4 {}
C {devices/capa.sym} 4000 0 0 0 {name=Cwire_gate m=1 value=10f}
C {devices/lab_pin.sym} 4000 -30 0 1 {name=l109 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 4000 30 0 1 {name=l110 sig_type=std_logic lab=vss}
T {10 fF wire estimate, gate strap to the switch} 4050 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 4000 250 0 0 {name=Cwire_top m=1 value=15f}
C {devices/lab_pin.sym} 4000 220 0 1 {name=l111 sig_type=std_logic lab=boost_top}
C {devices/lab_pin.sym} 4000 280 0 1 {name=l112 sig_type=std_logic lab=vss}
T {15 fF wire estimate, n-well and strap on boost_top} 4050 230 0 0 0.2 0.2 {}
C {devices/capa.sym} 4000 500 0 0 {name=Cwire_bottom m=1 value=20f}
C {devices/lab_pin.sym} 4000 470 0 1 {name=l113 sig_type=std_logic lab=boost_bottom}
C {devices/lab_pin.sym} 4000 530 0 1 {name=l114 sig_type=std_logic lab=vss}
T {20 fF wire estimate, boost capacitor bottom plate
to substrate and strap} 4050 480 0 0 0.2 0.2 {}
