v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mcml_latch_and: master latch with D = AND(A, MC5) merged; MC5 (CMOS) stacked above A} -500 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -500 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 600 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 440 0 0 {name=p3 lab=CKP}
C {devices/ipin.sym} -500 520 0 0 {name=p4 lab=CKN}
C {devices/ipin.sym} -500 320 0 0 {name=p5 lab=AP}
C {devices/ipin.sym} -500 380 0 0 {name=p6 lab=AN}
C {devices/ipin.sym} -500 160 0 0 {name=p7 lab=MC5P}
C {devices/ipin.sym} -500 260 0 0 {name=p8 lab=MC5N}
C {devices/opin.sym} 1400 0 0 0 {name=p9 lab=QP}
C {devices/opin.sym} 1400 -100 0 0 {name=p10 lab=QN}
N 20 220 140 220 {}
N -500 -300 1400 -300 {lab=VDD}
N -500 600 1400 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=MCS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sensing clock device: 50 uA
quiescent; small, so self-oscillation
x4 sits at 3.2-3.8 GHz} 295 490 0 0 0.2 0.2 {}
N -500 440 240 440 {lab=CKP}
N 280 470 280 600 {lab=VSS}
N 280 440 287.5 440 {lab=VSS}
N 287.5 440 287.5 470 {lab=VSS}
N 287.5 470 280 470 {lab=VSS}
N 280 380 280 410 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MA1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {lower pair on Q2} -300 335 0 0 0.2 0.2 {}
N -500 320 -20 320 {lab=AP}
N 20 350 20 380 {}
N 20 380 280 380 {}
N 20 220 20 290 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 320 0 1 {name=MA2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 320 0 1 {name=l1 lab=AN}
T {lower pair, as MA1} 570 335 0 0 0.2 0.2 {}
N 540 350 540 380 {}
N 280 380 540 380 {}
N 540 380 640 380 {}
N 540 290 540 0 {lab=QP}
N 20 320 60 320 {lab=VSS}
N 60 320 280 320 {lab=VSS}
N 280 320 540 320 {lab=VSS}
N 280 320 280 280 {lab=VSS}
C {devices/lab_pin.sym} 280 280 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -120 160 0 0 {name=MM1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MC5 switch above the Q2 pair:
a gap between MC5P and MC5N
edges cuts only the Q2-high branch} -480 175 0 0 0.2 0.2 {}
N -500 160 -140 160 {lab=MC5P}
N -100 190 -100 220 {}
N -100 220 20 220 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 160 0 1 {name=MM2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 160 0 1 {name=l3 lab=MC5N}
T {MC5 switch, as MM1} 150 80 0 0 0.2 0.2 {}
N 140 190 140 220 {}
N 140 220 340 220 {}
N -100 160 20 160 {lab=VSS}
N 20 160 140 160 {lab=VSS}
N 20 160 20 120 {lab=VSS}
C {devices/lab_pin.sym} 20 120 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 160 0 0 {name=MK L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 160 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 440 160 0 1 {name=l6 lab=VSS}
T {keeper: X keeps a path to Q=0
while MC5P and MC5N are both low} 350 60 0 0 0.2 0.2 {}
N 340 160 440 160 {lab=VSS}
N 340 190 340 220 {}
N 340 130 340 0 {lab=QP}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=MCH L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 440 0 0 {name=l7 lab=CKN}
T {hold clock device: 100 uA quiescent,
twice the sensing side so a
300 mVppd CK still latches} 935 490 0 0 0.2 0.2 {}
N 920 470 920 600 {lab=VSS}
N 920 440 927.5 440 {lab=VSS}
N 927.5 440 927.5 470 {lab=VSS}
N 927.5 470 920 470 {lab=VSS}
N 920 380 920 410 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 320 0 0 {name=MH1 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1130 320 0 1 {name=l8 lab=VSS}
T {latch pair: strong regeneration
at the hold current
(sensitivity at 2.0-2.6 GHz);
two 2 um fingers, as drawn} 1060 180 0 0 0.2 0.2 {}
N 1040 320 1130 320 {lab=VSS}
N 1040 350 1040 380 {}
N 920 380 1040 380 {}
N 1040 380 1180 380 {}
N 1000 320 980 320 {}
N 980 320 860 260 {}
N 860 260 800 260 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 320 0 1 {name=MH2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 710 320 0 0 {name=l9 lab=VSS}
T {latch pair, as MH1} 640 200 0 0 0.2 0.2 {}
N 800 320 710 320 {lab=VSS}
N 800 350 800 380 {}
N 800 380 920 380 {}
N 840 320 860 320 {}
N 860 320 980 260 {}
N 980 260 1040 260 {}
C {sky130_fd_pr/res_high_po.sym} 140 -200 0 1 {name=RP W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -200 0 1 {name=l10 lab=VSS}
T {load, about 2 kohm: 0.41 V
swing at 700 mVppd CK,
0.32 V at 300} 220 -215 0 0 0.2 0.2 {}
N 140 -230 140 -300 {lab=VDD}
N 140 -170 140 0 {lab=QP}
N 140 0 140 130 {lab=QP}
N 140 0 340 0 {lab=QP}
N 340 0 540 0 {lab=QP}
N 540 0 800 0 {lab=QP}
N 800 0 1200 0 {lab=QP}
N 1200 0 1400 0 {lab=QP}
N 800 0 800 260 {lab=QP}
N 800 260 800 290 {lab=QP}
C {sky130_fd_pr/res_high_po.sym} -100 -200 0 0 {name=RN W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l11 lab=VSS}
T {load, as RP} -260 -205 0 0 0.2 0.2 {}
N -100 -230 -100 -300 {lab=VDD}
N -100 -170 -100 -100 {lab=QN}
N -100 -100 -100 130 {lab=QN}
N -100 -100 1040 -100 {lab=QN}
N 1040 -100 1300 -100 {lab=QN}
N 1300 -100 1400 -100 {lab=QN}
N 1040 -100 1040 260 {lab=QN}
N 1040 260 1040 290 {lab=QN}
