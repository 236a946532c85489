v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mcml_latch: tailless MCML D latch, transparent while CKP is high} -300 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 400 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 220 0 0 {name=p3 lab=CKP}
C {devices/ipin.sym} -300 300 0 0 {name=p4 lab=CKN}
C {devices/ipin.sym} -300 100 0 0 {name=p5 lab=DP}
C {devices/ipin.sym} -300 160 0 0 {name=p6 lab=DN}
C {devices/opin.sym} 1100 -100 0 0 {name=p7 lab=QP}
C {devices/opin.sym} 1100 0 0 0 {name=p8 lab=QN}
N -300 -300 1100 -300 {lab=VDD}
N -300 400 1100 400 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 110 220 0 0 {name=MCS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sensing clock device: 50 uA
quiescent; small, so self-oscillation
x4 sits at 3.2-3.8 GHz} 145 270 0 0 0.2 0.2 {}
N -300 220 90 220 {lab=CKP}
N 130 250 130 400 {lab=VSS}
N 130 220 137.5 220 {lab=VSS}
N 137.5 220 137.5 250 {lab=VSS}
N 137.5 250 130 250 {lab=VSS}
N 130 160 130 190 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MS1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sensing pair: switches
on a 0.45 V swing} -280 115 0 0 0.2 0.2 {}
N -300 100 -20 100 {lab=DP}
N 20 130 20 160 {}
N 20 160 130 160 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 100 0 1 {name=MS2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 1 {name=l1 lab=DN}
T {sensing pair, as MS1} 290 115 0 0 0.2 0.2 {}
N 240 130 240 160 {}
N 130 160 240 160 {}
N 240 160 380 160 {}
N 20 100 130 100 {lab=VSS}
N 130 100 240 100 {lab=VSS}
N 130 100 130 60 {lab=VSS}
C {devices/lab_pin.sym} 130 60 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MCH L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 220 0 0 {name=l3 lab=CKN}
T {hold clock device: 100 uA quiescent,
twice the sensing side so a
300 mVppd CK still latches} 635 270 0 0 0.2 0.2 {}
N 620 250 620 400 {lab=VSS}
N 620 220 627.5 220 {lab=VSS}
N 627.5 220 627.5 250 {lab=VSS}
N 627.5 250 620 250 {lab=VSS}
N 620 160 620 190 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=MH1 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 830 100 0 1 {name=l4 lab=VSS}
T {latch pair: strong regeneration
at the hold current
(sensitivity at 2.0-2.6 GHz);
two 2 um fingers, as drawn} 770 15 0 0 0.2 0.2 {}
N 740 100 830 100 {lab=VSS}
N 740 130 740 160 {}
N 620 160 740 160 {}
N 740 160 880 160 {}
N 700 100 680 100 {}
N 680 100 560 40 {}
N 560 40 500 40 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 1 {name=MH2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 410 100 0 0 {name=l5 lab=VSS}
T {latch pair, as MH1} 380 15 0 0 0.2 0.2 {}
N 500 100 410 100 {lab=VSS}
N 500 130 500 160 {}
N 500 160 620 160 {}
N 540 100 560 100 {}
N 560 100 680 40 {}
N 680 40 740 40 {}
C {sky130_fd_pr/res_high_po.sym} 240 -200 0 1 {name=RP W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l6 lab=VSS}
T {load, about 2 kohm: 0.41 V
swing at 700 mVppd CK,
0.32 V at 300} 320 -220 0 0 0.2 0.2 {}
N 240 -230 240 -300 {lab=VDD}
N 240 -170 240 -100 {lab=QP}
N 240 -100 240 70 {lab=QP}
N 240 -100 500 -100 {lab=QP}
N 500 -100 880 -100 {lab=QP}
N 880 -100 1100 -100 {lab=QP}
N 500 -100 500 40 {lab=QP}
N 500 40 500 70 {lab=QP}
C {sky130_fd_pr/res_high_po.sym} 20 -200 0 0 {name=RN W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l7 lab=VSS}
T {load, as RP} -130 -210 0 0 0.2 0.2 {}
N 20 -230 20 -300 {lab=VDD}
N 20 -170 20 0 {lab=QN}
N 20 0 20 70 {lab=QN}
N 20 0 740 0 {lab=QN}
N 740 0 1000 0 {lab=QN}
N 1000 0 1100 0 {lab=QN}
N 740 0 740 40 {lab=QN}
N 740 40 740 70 {lab=QN}
