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
C {devices/iopin.sym} 40 -840 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -800 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M1
L=1
W=32
nf=1
ad=9.28
as=9.28
pd=64.58
ps=64.58
nrd=0.0091 nrs=0.0091
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l1 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 -400 0 1 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {32 um2 for a 2.7 mV pair offset
sigma. L = 1 gives the highest
V_TH at ff_hot, and the n-well on
vdd adds body effect. Both keep
the pair out of triode there} 340 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=M2
L=1
W=32
nf=1
ad=9.28
as=9.28
pd=64.58
ps=64.58
nrd=0.0091 nrs=0.0091
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 -400 0 1 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {32 um2 for a 2.7 mV pair offset
sigma. L = 1 gives the highest
V_TH at ff_hot, and the n-well on
vdd adds body effect. Both keep
the pair out of triode there} 740 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3
L=2
W=1.1
nf=1
ad=0.319
as=0.319
pd=2.78
ps=2.78
nrd=0.2636 nrs=0.2636
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 0 0 1 {name=l10 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {lvt, as the latch pair, at its
length, so the latch sees V_TH plus
0.19 V at ss_cold. The low V_GS
leaves the pair 0.11 V at ff_hot} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M4
L=2
W=1.1
nf=1
ad=0.319
as=0.319
pd=2.78
ps=2.78
nrd=0.2636 nrs=0.2636
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 0 0 1 {name=l14 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {lvt, as the latch pair, at its
length, so the latch sees V_TH plus
0.19 V at ss_cold. The low V_GS
leaves the pair 0.11 V at ff_hot} 740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5
L=2
W=1.44
nf=1
ad=0.4176
as=0.4176
pd=3.46
ps=3.46
nrd=0.2014 nrs=0.2014
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {Sinks 0.6 of the pair current.
More starves the low output after
a full-scale input, which then
recovers too slowly at ss_cold} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M6
L=2
W=1.44
nf=1
ad=0.4176
as=0.4176
pd=3.46
ps=3.46
nrd=0.2014 nrs=0.2014
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l22 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {Sinks 0.6 of the pair current.
More starves the low output after
a full-scale input, which then
recovers too slowly at ss_cold} 1540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -800 0 0 {name=M7
L=1
W=24
nf=1
ad=6.96
as=6.96
pd=48.58
ps=48.58
nrd=0.0121 nrs=0.0121
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 -800 0 1 {name=l26 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 -830 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -800 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {4 x M8 for 34 uA at tt. Wide
enough for V_DSAT of 0.15 V at
ss_cold} 540 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -800 0 0 {name=M8
L=1
W=6
nf=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -770 0 0 {name=l29 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1180 -800 0 1 {name=l30 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 -830 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -800 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {Tail mirror diode at the length of
M7} 1140 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=M9
L=2
W=1.2
nf=1
ad=0.348
as=0.348
pd=2.98
ps=2.98
nrd=0.2417 nrs=0.2417
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l33 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1180 -400 0 1 {name=l34 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {Copies the reference current into
M8} 1140 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=M10
L=2
W=1.2
nf=1
ad=0.348
as=0.348
pd=2.98
ps=2.98
nrd=0.2417 nrs=0.2417
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l37 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1580 -400 0 1 {name=l38 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {Reference diode at the length of
the loads, so the bleed tracks
them} 1540 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -600 0 0 {name=R1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2000 -630 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 -570 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1980 -600 0 1 {name=l43 sig_type=std_logic lab=vss}
T {About 100 kOhm for an 8.5 uA
reference at tt} 1940 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M11
L=0.5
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
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l54 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2380 0 0 1 {name=l55 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l56 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l57 sig_type=std_logic lab=vss}
T {Output clamp, off at balance.
Without it a full-scale input
lifts the high output and the
tail so far that their slow
settling reaches the floating top
plate through the pair in triode.
Standard V_TH, since an lvt clamp
held the low output high enough
to raise the latch's V_DS peak} 2340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M12
L=0.5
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
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l58 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2780 0 0 1 {name=l59 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l60 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l61 sig_type=std_logic lab=vss}
T {Output clamp, off at balance.
Without it a full-scale input
lifts the high output and the
tail so far that their slow
settling reaches the floating top
plate through the pair in triode.
Standard V_TH, since an lvt clamp
held the low output high enough
to raise the latch's V_DS peak} 2740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=C1
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l44 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l45 sig_type=std_logic lab=vss}
T {About 32 fF. It cuts the preamp
noise by 30%. More would not
recover from a full-scale decision
within a clock phase at ss_cold} 1540 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=C2
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l46 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l47 sig_type=std_logic lab=vss}
T {About 32 fF. It cuts the preamp
noise by 30%. More would not
recover from a full-scale decision
within a clock phase at ss_cold} 1940 445 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 400 0 0 {name=C3
m=1
value=2f
}
C {devices/lab_pin.sym} 400 370 0 0 {name=l48 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 400 430 0 0 {name=l49 sig_type=std_logic lab=vss}
T {wire estimate} 340 445 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 400 0 0 {name=C4
m=1
value=2f
}
C {devices/lab_pin.sym} 800 370 0 0 {name=l50 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 430 0 0 {name=l51 sig_type=std_logic lab=vss}
T {wire estimate} 740 445 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 400 0 0 {name=C5
m=1
value=2f
}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l52 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l53 sig_type=std_logic lab=vss}
T {wire estimate} 1140 445 0 0 0.2 0.2 {}
