v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Top-plate and bridge-node reset} 0 -340 0 0 0.5 0.5 {}
T {W/L = 1/0.15. R_ON is 3.0 kOhm at ss_cold with the source at vcm_top,
so tau on 1.6 pF of top plate is 4.7 ns, 40 tau in the 187 ns of tracking.
Kept at 1 um because an off switch leaks about 0.003 LSB per um
while the top plate sits at -0.11 V in decision 1 at ff_hot.} 440 -60 0 0 0.25 0.25 {}
T {Minimum width. A bridge node can swing below ground, where the
drain junction conducts, so we keep the junction small. R_ON is 12 kOhm
at ss_cold and tau on 2.6 pF is 31 ns, six tau in 187 ns. A 0.55 V jump
at the start code decays to 1.4 mV, which reaches the input as 1/16 of that.} 440 150 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -250 0 0 {name=p1 lab=top_p}
C {devices/iopin.sym} 0 -220 0 0 {name=p2 lab=top_n}
C {devices/iopin.sym} 0 -190 0 0 {name=p3 lab=lsb_p}
C {devices/iopin.sym} 0 -160 0 0 {name=p4 lab=lsb_n}
C {devices/iopin.sym} 0 -130 0 0 {name=p5 lab=vcm_top}
C {devices/ipin.sym} 0 -100 0 0 {name=p6 lab=sample_top}
C {devices/iopin.sym} 0 -70 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=Mtop_p
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=sample_top}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=vcm_top}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=Mtop_n
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=sample_top}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=vcm_top}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 180 0 0 {name=Mlsb_p
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69
nrs=0.69
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 150 0 1 {name=l9 sig_type=std_logic lab=lsb_p}
C {devices/lab_pin.sym} 80 180 0 0 {name=l10 sig_type=std_logic lab=sample_top}
C {devices/lab_pin.sym} 120 210 0 1 {name=l11 sig_type=std_logic lab=vcm_top}
C {devices/lab_pin.sym} 120 180 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 180 0 0 {name=Mlsb_n
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.69
nrs=0.69
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 150 0 1 {name=l13 sig_type=std_logic lab=lsb_n}
C {devices/lab_pin.sym} 240 180 0 0 {name=l14 sig_type=std_logic lab=sample_top}
C {devices/lab_pin.sym} 280 210 0 1 {name=l15 sig_type=std_logic lab=vcm_top}
C {devices/lab_pin.sym} 280 180 0 1 {name=l16 sig_type=std_logic lab=vss}
