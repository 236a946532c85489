v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outdrv: one inverter on the retime flop's QB; OUT rises on QB's NMOS fall,
with no PMOS stage between (less delay, so less shift under a rail step)} -300 -320 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 200 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 0 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 400 0 0 0 {name=p4 lab=OUT}
N -300 -200 400 -200 {lab=VDD}
N -300 200 400 200 {lab=VSS}
N -300 0 -40 0 {lab=IN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M3 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 4 flop CLK pins
+ 20 fF in ~100 ps} 110 -110 0 0 0.2 0.2 {}
N 20 -110 20 -200 {lab=VDD}
N 20 -80 27.5 -80 {lab=VDD}
N 27.5 -80 27.5 -110 {lab=VDD}
N 27.5 -110 20 -110 {lab=VDD}
N -20 -80 -40 -80 {lab=IN}
N -40 -80 -40 0 {lab=IN}
N 20 -50 20 0 {lab=OUT}
N 20 0 400 0 {lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M4 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output pull-down} 110 90 0 0 0.2 0.2 {}
N 20 110 20 200 {lab=VSS}
N 20 80 27.5 80 {lab=VSS}
N 27.5 80 27.5 110 {lab=VSS}
N 27.5 110 20 110 {lab=VSS}
N -20 80 -40 80 {lab=IN}
N -40 80 -40 0 {lab=IN}
N 20 0 20 50 {lab=OUT}
