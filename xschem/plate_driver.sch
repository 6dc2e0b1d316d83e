v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bottom-plate driver} 0 -340 0 0 0.5 0.5 {}
T {Driver for one MIM unit. The core puts m copies on a plate of m units,
so every plate switches with the same time constant and a floating top plate
moves straight to its new value instead of dipping below it.
The pull-up sees V_SG = vref and the core drives ng from a kit gate on vref,
so both devices see 1.5 V of drive at every corner.} 440 -280 0 0 0.25 0.25 {}
T {W/L = 0.6/0.15} 440 -180 0 0 0.25 0.25 {}
T {Off with pg at vdd: V_GS is +0.12 V at vdd = 1.62 V, and the
n-well at vref keeps the drain junction reverse biased for bp in 0 to 1.5 V.} 440 -110 0 0 0.25 0.25 {}
T {W/L = 0.42/1, weak on purpose. The long channel makes the pull-down no
faster than the pull-up at ss_cold, where it is relatively strongest, and
slower at the other corners. A faster pull-down drags the top plate below
its settled value, and the top-plate reset lets it dip at the start of a
calibration frame.} 440 100 0 0 0.25 0.25 {}
C {devices/opin.sym} 0 -250 0 0 {name=p1 lab=bp}
C {devices/ipin.sym} 0 -220 0 0 {name=p2 lab=pg}
C {devices/ipin.sym} 0 -190 0 0 {name=p3 lab=ng}
C {devices/iopin.sym} 0 -160 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} 0 -130 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=Mpull_up
L=0.15
W=0.6
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0.48
nrs=0.48
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l1 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l2 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l3 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l4 sig_type=std_logic lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=Mpull_down
L=1
W=0.42
nf=1
mult=1
ad=0.122
pd=1.42
as=0.122
ps=1.42
nrd=0.69
nrs=0.69
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 90 0 1 {name=l5 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 280 120 0 0 {name=l6 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 320 150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 120 0 1 {name=l8 sig_type=std_logic lab=vss}
