v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcvsl_tff: DCVSL toggle flip-flop, master-slave with D = QB; Q toggles on the fall of CK} -300 -400 0 0 0.4 0.4 {}
T {master, open while CK high} -100 -290 0 0 0.3 0.3 {}
T {slave, open while CK low} 900 -290 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 440 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 320 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -300 380 0 0 {name=p4 lab=CKB}
C {devices/opin.sym} 1900 100 0 0 {name=p5 lab=Q}
C {devices/opin.sym} 1900 40 0 0 {name=p6 lab=QB}
N -300 -200 1900 -200 {lab=VDD}
N -300 440 1900 440 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 -100 0 0 {name=MP1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross-coupled load, half
the series tree} 530 -115 0 0 0.2 0.2 {}
N 440 -130 440 -200 {lab=VDD}
N 440 -100 447.5 -100 {lab=VDD}
N 447.5 -100 447.5 -130 {lab=VDD}
N 447.5 -130 440 -130 {lab=VDD}
N 400 -100 380 -100 {lab=MB}
N 380 -100 300 -40 {lab=MB}
N 300 -40 240 -40 {lab=MB}
N 440 -70 440 -40 {lab=M}
N 440 -40 440 100 {lab=M}
C {sky130_fd_pr/pfet_01v8.sym} 260 -100 0 1 {name=MP2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross-coupled load} 40 -100 0 0 0.2 0.2 {}
N 240 -130 240 -200 {lab=VDD}
N 240 -100 232.5 -100 {lab=VDD}
N 232.5 -100 232.5 -130 {lab=VDD}
N 232.5 -130 240 -130 {lab=VDD}
N 280 -100 300 -100 {lab=M}
N 300 -100 380 -40 {lab=M}
N 380 -40 440 -40 {lab=M}
N 240 -70 240 -40 {lab=MB}
N 240 -40 240 40 {lab=MB}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=MN1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clocked foot, wide:
two in series} 135 360 0 0 0.2 0.2 {}
N -300 320 80 320 {lab=CK}
N 120 350 120 440 {lab=VSS}
N 120 320 127.5 320 {lab=VSS}
N 127.5 320 127.5 350 {lab=VSS}
N 127.5 350 120 350 {lab=VSS}
N 120 260 120 290 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {D pulls QB low, as wide
as the foot} -250 215 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 lab=QB}
N 20 230 20 260 {}
N 20 260 120 260 {}
N 20 40 20 170 {lab=MB}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 1 {name=MN3 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 200 0 1 {name=l1 lab=Q}
T {DB pulls Q low} 250 215 0 0 0.2 0.2 {}
N 220 230 220 260 {}
N 120 260 220 260 {}
N 220 260 260 260 {}
N 220 100 220 170 {lab=M}
N 20 200 120 200 {lab=VSS}
N 120 200 220 200 {lab=VSS}
N 120 200 120 160 {lab=VSS}
C {devices/lab_pin.sym} 120 160 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 540 320 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 320 0 0 {name=l3 lab=CKB}
T {hold foot, minimum:
static when opaque} 575 360 0 0 0.2 0.2 {}
N 560 350 560 440 {lab=VSS}
N 560 320 567.5 320 {lab=VSS}
N 567.5 320 567.5 350 {lab=VSS}
N 567.5 350 560 350 {lab=VSS}
N 560 260 560 290 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 750 200 0 1 {name=l4 lab=VSS}
T {hold pair, minimum} 680 240 0 0 0.2 0.2 {}
N 660 200 750 200 {lab=VSS}
N 660 230 660 260 {}
N 560 260 660 260 {}
N 620 200 600 200 {lab=M}
N 600 200 520 140 {lab=M}
N 520 140 460 140 {lab=M}
N 660 40 660 140 {lab=MB}
N 660 140 660 170 {lab=MB}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 1 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 200 0 0 {name=l5 lab=VSS}
T {hold pair, minimum} 330 120 0 0 0.2 0.2 {}
N 460 200 370 200 {lab=VSS}
N 460 230 460 260 {}
N 460 260 560 260 {}
N 500 200 520 200 {lab=MB}
N 520 200 600 140 {lab=MB}
N 600 140 660 140 {lab=MB}
N 460 100 460 140 {lab=M}
N 460 140 460 170 {lab=M}
C {devices/capa.sym} 260 290 0 0 {name=CwM value=0.5f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 320 0 0 {name=l6 lab=VSS}
T {wire load estimate} 275 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -100 0 0 {name=SP1 L=0.15 W=1.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Q pull-up, 1.75 um, weak: Q falls fast
at the wrap 111 to 000} 1530 -115 0 0 0.2 0.2 {}
N 1440 -130 1440 -200 {lab=VDD}
N 1440 -100 1447.5 -100 {lab=VDD}
N 1447.5 -100 1447.5 -130 {lab=VDD}
N 1447.5 -130 1440 -130 {lab=VDD}
N 1400 -100 1380 -100 {lab=QB}
N 1380 -100 1300 -40 {lab=QB}
N 1300 -40 1240 -40 {lab=QB}
N 1440 -70 1440 -40 {lab=Q}
N 1440 -40 1440 100 {lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -100 0 1 {name=SP2 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {QB pull-up, 3.5 um, strong: QB rises
fast at the wrap and clocks the next toggle} 1040 -100 0 0 0.2 0.2 {}
N 1240 -130 1240 -200 {lab=VDD}
N 1240 -100 1232.5 -100 {lab=VDD}
N 1232.5 -100 1232.5 -130 {lab=VDD}
N 1232.5 -130 1240 -130 {lab=VDD}
N 1280 -100 1300 -100 {lab=Q}
N 1300 -100 1380 -40 {lab=Q}
N 1380 -40 1440 -40 {lab=Q}
N 1240 -70 1240 -40 {lab=QB}
N 1240 -40 1240 40 {lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=SN1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l7 lab=CKB}
T {clocked foot, wide:
two in series} 1135 360 0 0 0.2 0.2 {}
N 1120 350 1120 440 {lab=VSS}
N 1120 320 1127.5 320 {lab=VSS}
N 1127.5 320 1127.5 350 {lab=VSS}
N 1127.5 350 1120 350 {lab=VSS}
N 1120 260 1120 290 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=SN2 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 200 0 0 {name=l8 lab=M}
T {M pulls QB low; 4.5 um writes QB low
against SP2 when Q rises} 850 235 0 0 0.2 0.2 {}
N 1020 230 1020 260 {}
N 1020 260 1120 260 {}
N 1020 40 1020 170 {lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 1 {name=SN3 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l9 lab=MB}
T {MB pulls Q low, as SN2} 1250 215 0 0 0.2 0.2 {}
N 1220 230 1220 260 {}
N 1120 260 1220 260 {}
N 1220 260 1260 260 {}
N 1220 100 1220 170 {lab=Q}
N 1020 200 1120 200 {lab=VSS}
N 1120 200 1220 200 {lab=VSS}
N 1120 200 1120 160 {lab=VSS}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1540 320 0 0 {name=SN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l11 lab=CK}
T {hold foot, minimum:
static when opaque} 1575 360 0 0 0.2 0.2 {}
N 1560 350 1560 440 {lab=VSS}
N 1560 320 1567.5 320 {lab=VSS}
N 1567.5 320 1567.5 350 {lab=VSS}
N 1567.5 350 1560 350 {lab=VSS}
N 1560 260 1560 290 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 200 0 0 {name=SN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1750 200 0 1 {name=l12 lab=VSS}
T {hold pair, minimum} 1680 240 0 0 0.2 0.2 {}
N 1660 200 1750 200 {lab=VSS}
N 1660 230 1660 260 {}
N 1560 260 1660 260 {}
N 1620 200 1600 200 {lab=Q}
N 1600 200 1520 140 {lab=Q}
N 1520 140 1460 140 {lab=Q}
N 1660 40 1660 140 {lab=QB}
N 1660 140 1660 170 {lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 1480 200 0 1 {name=SN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 200 0 0 {name=l13 lab=VSS}
T {hold pair, minimum} 1330 120 0 0 0.2 0.2 {}
N 1460 200 1370 200 {lab=VSS}
N 1460 230 1460 260 {}
N 1460 260 1560 260 {}
N 1500 200 1520 200 {lab=QB}
N 1520 200 1600 140 {lab=QB}
N 1600 140 1660 140 {lab=QB}
N 1460 100 1460 140 {lab=Q}
N 1460 140 1460 170 {lab=Q}
C {devices/capa.sym} 1260 290 0 0 {name=CwS value=0.5f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1260 320 0 0 {name=l14 lab=VSS}
T {wire load estimate} 1275 335 0 0 0.2 0.2 {}
N 1020 40 1240 40 {lab=QB}
N 1240 40 1660 40 {lab=QB}
N 1660 40 1900 40 {lab=QB}
N 1220 100 1440 100 {lab=Q}
N 1440 100 1460 100 {lab=Q}
N 1460 100 1900 100 {lab=Q}
C {devices/capa.sym} 250 130 0 0 {name=Cw1 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 250 160 0 1 {name=l15 lab=VSS}
T {wire load estimate} 290 75 0 0 0.2 0.2 {}
N 220 100 250 100 {lab=M}
N 250 100 400 100 {lab=M}
N 400 100 440 100 {lab=M}
N 440 100 460 100 {lab=M}
N 400 100 400 70 {lab=M}
C {devices/lab_pin.sym} 400 70 0 1 {name=l16 lab=M}
C {devices/capa.sym} -60 70 0 0 {name=Cw2 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -60 100 0 0 {name=l17 lab=VSS}
T {wire load estimate} -200 120 0 0 0.2 0.2 {}
N -100 40 -60 40 {lab=MB}
N -60 40 20 40 {lab=MB}
N 20 40 240 40 {lab=MB}
N 240 40 660 40 {lab=MB}
C {devices/lab_pin.sym} -100 40 0 0 {name=l18 lab=MB}
