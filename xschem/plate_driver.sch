v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bottom-plate driver} 0 -340 0 0 0.5 0.5 {}
T {W/L = 2/0.15. R_ON is 2.9 kOhm at ss_cold (V_SG = vref = 1.5 V).
With 16 units at cap high plus the bus (0.67 pF) that is 1.9 ns,
inside the 3 ns that gives 0.25 LSB in 31 ns.} 440 -200 0 0 0.25 0.25 {}
T {Off with pg at vdd: V_GS is +0.12 V at vdd = 1.62 V, and the
n-well at vref keeps the drain junction reverse biased for bp in 0 to 1.5 V.} 440 -110 0 0 0.25 0.25 {}
T {W/L = 1/0.15. R_ON is 0.88 kOhm at ss_cold (V_GS = vdd = 1.62 V),
so R_ON x C is 0.6 ns on the same 0.67 pF.} 440 100 0 0 0.25 0.25 {}
C {devices/opin.sym} 0 -250 0 0 {name=p1 lab=bp}
C {devices/ipin.sym} 0 -220 0 0 {name=p2 lab=pg}
C {devices/ipin.sym} 0 -190 0 0 {name=p3 lab=ng}
C {devices/iopin.sym} 0 -160 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} 0 -130 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=Mpull_up
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l1 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l2 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l3 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l4 sig_type=std_logic lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=Mpull_down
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
C {devices/lab_pin.sym} 320 90 0 1 {name=l5 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 280 120 0 0 {name=l6 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 320 150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 120 0 1 {name=l8 sig_type=std_logic lab=vss}
