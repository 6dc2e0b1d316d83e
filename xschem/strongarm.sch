v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -1000 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 40 -960 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 200 -920 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 200 -880 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 40 -840 0 0 {name=p5 lab=latch_clk}
C {devices/iopin.sym} 40 -800 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 40 -760 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M1
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 380 0 0 1 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {lvt at the loads' length, so the
input common mode tracks V_TH.
W = 2 limits the channel charge
that the pair pushes into fn and
fp} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M2
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l5 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 780 0 0 1 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l7 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 820 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {lvt at the loads' length, so the
input common mode tracks V_TH.
W = 2 limits the channel charge
that the pair pushes into fn and
fp} 740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M0
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 0 {name=l9 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 580 400 0 1 {name=l10 sig_type=std_logic lab=latch_clk}
C {devices/lab_pin.sym} 620 430 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {Smallest device: its channel
charge, dumped into src as it
turns off, pulled src to -0.13 V
and the pair's V_DS past the limit} 540 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M3
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 -400 0 1 {name=l14 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l15 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {Minimum length for fast
regeneration} 340 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=M4
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 -400 0 1 {name=l18 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l19 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l20 sig_type=std_logic lab=vss}
T {Minimum length for fast
regeneration} 740 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=M5
L=0.15
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -770 0 0 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 -800 0 1 {name=l22 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 -830 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -800 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {Minimum length, twice the NMOS
width} 340 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -800 0 0 {name=M6
L=0.15
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -770 0 0 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 -800 0 1 {name=l26 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 -830 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -800 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {Minimum length, twice the NMOS
width} 740 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=M7
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -770 0 0 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 -800 0 1 {name=l30 sig_type=std_logic lab=latch_clk}
C {devices/lab_pin.sym} 1220 -830 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -800 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {Output reset well within a clock
phase} 1140 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -800 0 0 {name=M8
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -770 0 0 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1580 -800 0 1 {name=l34 sig_type=std_logic lab=latch_clk}
C {devices/lab_pin.sym} 1620 -830 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -800 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {Output reset well within a clock
phase} 1540 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M9
L=0.15
W=5
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l37 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1180 -400 0 1 {name=l38 sig_type=std_logic lab=clock_delayed}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {Drain-node reset, held on after
the tail turns on by M13 and C8.
W = 5 limits how far fn rises above
vdd while the pair's channel forms} 1140 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M10
L=0.15
W=5
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l41 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1580 -400 0 1 {name=l42 sig_type=std_logic lab=clock_delayed}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {Drain-node reset, held on after
the tail turns on by M13 and C8.
W = 5 limits how far fp rises above
vdd while the pair's channel forms} 1540 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -800 0 0 {name=M11
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -770 0 0 {name=l45 sig_type=std_logic lab=clock_inverted}
C {devices/lab_pin.sym} 1980 -800 0 1 {name=l46 sig_type=std_logic lab=latch_clk}
C {devices/lab_pin.sym} 2020 -830 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -800 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {Minimum length in the falling
path, so the drain-node reset
starts at once} 1940 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -400 0 0 {name=M12
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l49 sig_type=std_logic lab=clock_inverted}
C {devices/lab_pin.sym} 1980 -400 0 1 {name=l50 sig_type=std_logic lab=latch_clk}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {Minimum length, so clock_inverted
stays near vss while latch_clk
falls. At L = 0.5 it was pulled
0.1 V below vss at tt} 1940 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -800 0 0 {name=M13
L=0.5
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -770 0 0 {name=l53 sig_type=std_logic lab=clock_delayed}
C {devices/lab_pin.sym} 2380 -800 0 1 {name=l54 sig_type=std_logic lab=clock_inverted}
C {devices/lab_pin.sym} 2420 -830 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 -800 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {L = 0.5 and C8 in the rising
path set the hold-off of M9 and M10} 2340 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=M14
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -430 0 0 {name=l57 sig_type=std_logic lab=clock_delayed}
C {devices/lab_pin.sym} 2380 -400 0 1 {name=l58 sig_type=std_logic lab=clock_inverted}
C {devices/lab_pin.sym} 2420 -370 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {Minimum length in the falling
path, so the drain-node reset
starts at once. W = 1 pulls
clock_delayed down before the
kick from clock_inverted lifts it} 2340 -355 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 800 0 0 {name=C1
m=1
value=2f
}
C {devices/lab_pin.sym} 400 770 0 0 {name=l61 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 400 830 0 0 {name=l62 sig_type=std_logic lab=vss}
T {wire estimate} 340 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 800 0 0 {name=C2
m=1
value=2f
}
C {devices/lab_pin.sym} 800 770 0 0 {name=l63 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 830 0 0 {name=l64 sig_type=std_logic lab=vss}
T {wire estimate} 740 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M15
L=0.15
W=1.26
nf=1
ad=0.3654
as=0.3654
pd=3.1
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 770 0 0 {name=l65 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 580 800 0 1 {name=l66 sig_type=std_logic lab=clock_inverted}
C {devices/lab_pin.sym} 620 830 0 0 {name=l67 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 620 800 0 0 {name=l68 sig_type=std_logic lab=vss}
T {Dummy of M0 on clock_inverted,
three times its width. It takes
back most of the charge that M0
leaves on src at turn-off} 540 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 800 0 0 {name=C3
m=1
value=1f
}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l69 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l70 sig_type=std_logic lab=vss}
T {wire estimate} 1140 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 800 0 0 {name=C4
m=1
value=1f
}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l71 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l72 sig_type=std_logic lab=vss}
T {wire estimate} 1540 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 800 0 0 {name=C5
m=1
value=1f
}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l73 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l74 sig_type=std_logic lab=vss}
T {wire estimate} 1940 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 800 0 0 {name=C6
m=1
value=2f
}
C {devices/lab_pin.sym} 2400 770 0 0 {name=l75 sig_type=std_logic lab=clock_inverted}
C {devices/lab_pin.sym} 2400 830 0 0 {name=l76 sig_type=std_logic lab=vss}
T {wire estimate} 2340 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 800 0 0 {name=C7
m=1
value=2f
}
C {devices/lab_pin.sym} 2800 770 0 0 {name=l77 sig_type=std_logic lab=clock_delayed}
C {devices/lab_pin.sym} 2800 830 0 0 {name=l78 sig_type=std_logic lab=vss}
T {wire estimate} 2740 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 800 0 0 {name=C8
model=cap_mim_m3_1
W=2
L=2
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3200 770 0 0 {name=l79 sig_type=std_logic lab=clock_delayed}
C {devices/lab_pin.sym} 3200 830 0 0 {name=l80 sig_type=std_logic lab=vss}
T {About 10 fF. Without it the
rising clock_inverted kicks
clock_delayed 0.1 V above vdd
at the reset edge} 3140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M16
L=1
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l82 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M17
L=1
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l86 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l88 sig_type=std_logic lab=vss}
T {About 4 fF each. The output that rises
at the reset edge kicked the other one
0.1 V above vdd through M4 and M6 at
ff, -40 C and 1.98 V} 340 1250 0 0 0.2 0.2 {}
