v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outdrv: OUT = NOR(IN, PD) on the retime flop's QB; OUT rises on QB's NMOS fall,
with no PMOS stage between (less delay, so less shift under a rail step); PD holds OUT low} -300 -360 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -240 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 200 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 0 0 0 {name=p3 lab=IN}
C {devices/ipin.sym} -300 60 0 0 {name=p5 lab=PD}
C {devices/opin.sym} 400 0 0 0 {name=p4 lab=OUT}
N -300 -240 400 -240 {lab=VDD}
N -300 200 400 200 {lab=VSS}
N -300 0 -40 0 {lab=IN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MP L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PD switch in series at the rail: 12 um,
so with M3 the pull-up is still a 4 um
PMOS and OUT rises as before} 110 -200 0 0 0.2 0.2 {}
N 20 -190 20 -240 {lab=VDD}
N 20 -160 27.5 -160 {lab=VDD}
N 27.5 -160 27.5 -190 {lab=VDD}
N 27.5 -190 20 -190 {lab=VDD}
N 20 -130 20 -110 {lab=n1}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l11 lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M3 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 4 flop CLK pins
+ 20 fF in ~100 ps} 110 -90 0 0 0.2 0.2 {}
N 20 -80 40 -80 {lab=VDD}
C {devices/lab_pin.sym} 40 -80 0 1 {name=l12 lab=VDD}
N -20 -80 -40 -80 {lab=IN}
N -40 -80 -40 0 {lab=IN}
N 20 -50 20 0 {lab=OUT}
N 20 0 200 0 {lab=OUT}
N 200 0 400 0 {lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M4 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output pull-down} 40 130 0 0 0.2 0.2 {}
N 20 110 20 200 {lab=VSS}
N 20 80 27.5 80 {lab=VSS}
N 27.5 80 27.5 110 {lab=VSS}
N 27.5 110 20 110 {lab=VSS}
N -20 80 -40 80 {lab=IN}
N -40 80 -40 0 {lab=IN}
N 20 0 20 50 {lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=MN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds OUT low in PD;
no speed needed} 240 130 0 0 0.2 0.2 {}
N 220 110 220 200 {lab=VSS}
N 220 80 227.5 80 {lab=VSS}
N 227.5 80 227.5 110 {lab=VSS}
N 227.5 110 220 110 {lab=VSS}
N 220 0 220 50 {lab=OUT}
C {devices/lab_pin.sym} 180 80 0 0 {name=l13 lab=PD}
