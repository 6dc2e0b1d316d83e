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
T {W/L = 1.35/1, lvt. Its threshold is near the pull-down's, so the two
drives follow each other over process and temperature. It swings a unit half
way in 0.47 to 0.68 ns, 0.98 of the pull-down's time at ss_cold and 0.62 at
ff_hot, where the 0.6/0.15 standard device took 1.0 to 0.40 of it. L = 1, as
on the pull-down, keeps both plates slow beside the few hundred picoseconds
between the gate edges of a rising and a falling plate.} 440 -220 0 0 0.25 0.25 {}
T {Off with pg at vdd: V_GS is +0.12 V at vdd = 1.62 V, and the
n-well at vref keeps the drain junction reverse biased for bp in 0 to 1.5 V.} 440 -90 0 0 0.25 0.25 {}
T {W/L = 0.42/1, weak on purpose. The long channel makes the pull-down no
faster than the pull-up at ss_cold, where it is relatively strongest, and
at most 1.6 times slower elsewhere. A faster pull-down drags the top plate
below its settled value, where it has less room than above, and the
top-plate reset lets it dip at the start of a calibration frame.} 440 100 0 0 0.25 0.25 {}
C {devices/opin.sym} 0 -250 0 0 {name=p1 lab=bp}
C {devices/ipin.sym} 0 -220 0 0 {name=p2 lab=pg}
C {devices/ipin.sym} 0 -190 0 0 {name=p3 lab=ng}
C {devices/iopin.sym} 0 -160 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} 0 -130 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -120 0 0 {name=Mpull_up
L=1
W=1.35
nf=1
mult=1
ad=0.3915
pd=3.28
as=0.3915
ps=3.28
nrd=0.215
nrs=0.215
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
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
