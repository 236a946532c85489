v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mcml_latch_nor: master latch with D = NOR(A, B) merged; B on the clock device, A stacked} -500 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -500 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 600 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 440 0 0 {name=p3 lab=CKP}
C {devices/ipin.sym} -500 520 0 0 {name=p4 lab=CKN}
C {devices/ipin.sym} -500 160 0 0 {name=p5 lab=AP}
C {devices/ipin.sym} -500 220 0 0 {name=p6 lab=AN}
C {devices/ipin.sym} -500 260 0 0 {name=p7 lab=BP}
C {devices/ipin.sym} -500 320 0 0 {name=p8 lab=BN}
C {devices/opin.sym} 1200 0 0 0 {name=p9 lab=QP}
C {devices/opin.sym} 1200 -100 0 0 {name=p10 lab=QN}
N 20 220 140 220 {}
N -500 -300 1200 -300 {lab=VDD}
N -500 600 1200 600 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 130 440 0 0 {name=MCS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sensing clock device: 50 uA
quiescent; small, so self-oscillation
x4 sits at 3.2-3.8 GHz} 165 490 0 0 0.2 0.2 {}
N -500 440 110 440 {lab=CKP}
N 150 470 150 600 {lab=VSS}
N 150 440 157.5 440 {lab=VSS}
N 157.5 440 157.5 470 {lab=VSS}
N 157.5 470 150 470 {lab=VSS}
N 150 380 150 410 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 1 {name=MB1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 320 0 1 {name=l1 lab=BP}
T {lower pair on Q3: a switch
near triode, same levels
as the upper pair} 330 335 0 0 0.2 0.2 {}
N 280 350 280 380 {}
N 150 380 280 380 {}
N 280 380 400 380 {}
N 280 290 280 0 {lab=QP}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MB2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {lower pair, as MB1} -300 335 0 0 0.2 0.2 {}
N -500 320 -20 320 {lab=BN}
N 20 350 20 380 {}
N 20 380 150 380 {}
N 20 220 20 290 {}
N 20 320 60 320 {lab=VSS}
N 60 320 150 320 {lab=VSS}
N 150 320 280 320 {lab=VSS}
N 150 320 150 280 {lab=VSS}
C {devices/lab_pin.sym} 150 280 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -120 160 0 0 {name=MA1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {upper pair on Q2} -400 175 0 0 0.2 0.2 {}
N -500 160 -140 160 {lab=AP}
N -100 190 -100 220 {}
N -100 220 20 220 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 160 0 1 {name=MA2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 160 0 1 {name=l3 lab=AN}
T {upper pair, as MA1} 150 80 0 0 0.2 0.2 {}
N 140 190 140 220 {}
N -100 160 20 160 {lab=VSS}
N 20 160 140 160 {lab=VSS}
N 20 160 20 120 {lab=VSS}
C {devices/lab_pin.sym} 20 120 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 440 0 0 {name=MCH L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 440 0 0 {name=l5 lab=CKN}
T {hold clock device: 100 uA quiescent,
twice the sensing side so a
300 mVppd CK still latches} 735 490 0 0 0.2 0.2 {}
N 720 470 720 600 {lab=VSS}
N 720 440 727.5 440 {lab=VSS}
N 727.5 440 727.5 470 {lab=VSS}
N 727.5 470 720 470 {lab=VSS}
N 720 380 720 410 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 320 0 0 {name=MH1 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 930 320 0 1 {name=l6 lab=VSS}
T {latch pair: strong regeneration
at the hold current
(sensitivity at 2.0-2.6 GHz);
two 2 um fingers, as drawn} 860 180 0 0 0.2 0.2 {}
N 840 320 930 320 {lab=VSS}
N 840 350 840 380 {}
N 720 380 840 380 {}
N 840 380 980 380 {}
N 800 320 780 320 {}
N 780 320 660 260 {}
N 660 260 600 260 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 320 0 1 {name=MH2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 510 320 0 0 {name=l7 lab=VSS}
T {latch pair, as MH1} 440 200 0 0 0.2 0.2 {}
N 600 320 510 320 {lab=VSS}
N 600 350 600 380 {}
N 600 380 720 380 {}
N 640 320 660 320 {}
N 660 320 780 260 {}
N 780 260 840 260 {}
C {sky130_fd_pr/res_high_po.sym} -100 -200 0 0 {name=RP W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l8 lab=VSS}
T {load, about 2 kohm: 0.41 V
swing at 700 mVppd CK,
0.32 V at 300} -400 -215 0 0 0.2 0.2 {}
N -100 -230 -100 -300 {lab=VDD}
N -100 -170 -100 0 {lab=QP}
N -100 0 -100 130 {lab=QP}
N -100 0 280 0 {lab=QP}
N 280 0 600 0 {lab=QP}
N 600 0 1000 0 {lab=QP}
N 1000 0 1200 0 {lab=QP}
N 600 0 600 260 {lab=QP}
N 600 260 600 290 {lab=QP}
C {sky130_fd_pr/res_high_po.sym} 140 -200 0 1 {name=RN W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -200 0 1 {name=l9 lab=VSS}
T {load, as RP} 220 -205 0 0 0.2 0.2 {}
N 140 -230 140 -300 {lab=VDD}
N 140 -170 140 -100 {lab=QN}
N 140 -100 140 130 {lab=QN}
N 140 -100 840 -100 {lab=QN}
N 840 -100 1100 -100 {lab=QN}
N 1100 -100 1200 -100 {lab=QN}
N 840 -100 840 260 {lab=QN}
N 840 260 840 290 {lab=QN}
