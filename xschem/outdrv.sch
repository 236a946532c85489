v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1 lab=X}
C {devices/lab_pin.sym} 180 0 0 1 {name=l2 lab=IN}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {first inverter: light load on the flop node} 250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l5 lab=X}
C {devices/lab_pin.sym} 600 0 0 1 {name=l6 lab=IN}
C {devices/lab_pin.sym} 640 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 640 0 0 0 {name=l8 lab=VSS}
T {first inverter} 670 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M3 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l10 lab=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l12 lab=VDD}
T {drives 4 flop CLK pins + 20 fF in ~100 ps} 1090 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=M4 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l14 lab=X}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l16 lab=VSS}
T {output pull-down} 1510 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 0 0 0 {name=Cw1 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1880 -30 0 0 {name=l17 lab=X}
C {devices/lab_pin.sym} 1880 30 0 0 {name=l18 lab=VSS}
T {wire load estimate} 1930 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=OUT}
T {outdrv: two inverters, OUT follows IN} -400 -160 0 0 0.3 0.3 {}
T {typed out by xschem/leaves.py: edit the device list there} -400 -120 0 0 0.2 0.2 {}
