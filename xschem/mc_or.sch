v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mc_or: MC5P = NOR2(NAND2(/A,/B), NAND2(/C,MCQ)), MC5N = NAND2(NOR2(A,B), NOR2(C,/MCQ)),
both two levels from both DCVSL rails, C on the device nearest the output} -300 -480 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 500 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=A}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=AB}
C {devices/ipin.sym} -300 -40 0 0 {name=p5 lab=B}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=BB}
C {devices/ipin.sym} -300 40 0 0 {name=p7 lab=C}
C {devices/ipin.sym} -300 80 0 0 {name=p8 lab=CB}
C {devices/ipin.sym} -300 120 0 0 {name=p9 lab=MCQ}
C {devices/opin.sym} 2800 -100 0 0 {name=p10 lab=MC5P}
C {devices/opin.sym} 2800 -40 0 0 {name=p11 lab=MC5N}
N -300 -300 2800 -300 {lab=VDD}
N -300 500 2800 500 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l1 lab=AB}
T {NAND2(/A,/B) = A+B; pull-ups
set the release of MC5P} 30 -290 0 0 0.2 0.2 {}
N 20 -210 20 -300 {lab=VDD}
N 20 -180 27.5 -180 {lab=VDD}
N 27.5 -180 27.5 -210 {lab=VDD}
N 27.5 -210 20 -210 {lab=VDD}
N 20 -150 20 -120 {}
N 20 -120 220 -120 {}
N 20 -120 20 100 {}
N 20 100 20 230 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -180 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l2 lab=BB}
T {NAND2 pull-up} 230 -290 0 0 0.2 0.2 {}
N 220 -210 220 -300 {lab=VDD}
N 220 -180 227.5 -180 {lab=VDD}
N 227.5 -180 227.5 -210 {lab=VDD}
N 227.5 -210 220 -210 {lab=VDD}
N 220 -150 220 -120 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 260 0 0 {name=l3 lab=AB}
C {devices/lab_pin.sym} 110 260 0 1 {name=l4 lab=VSS}
T {NAND2 series} -200 255 0 0 0.2 0.2 {}
N 20 260 110 260 {lab=VSS}
N 20 290 20 350 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 380 0 0 {name=l5 lab=BB}
T {NAND2 series} -200 375 0 0 0.2 0.2 {}
N 20 410 20 500 {lab=VSS}
N 20 380 27.5 380 {lab=VSS}
N 27.5 380 27.5 410 {lab=VSS}
N 27.5 410 20 410 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -180 0 1 {name=M5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l6 lab=CB}
T {NAND2(/C,MCQ) = C+/MCQ} 990 -290 0 0 0.2 0.2 {}
N 980 -210 980 -300 {lab=VDD}
N 980 -180 972.5 -180 {lab=VDD}
N 972.5 -180 972.5 -210 {lab=VDD}
N 972.5 -210 980 -210 {lab=VDD}
N 980 -150 980 -120 {}
N 780 -120 980 -120 {}
N 980 -120 980 100 {}
N 980 100 980 230 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -180 0 1 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l7 lab=MCQ}
T {NAND2 pull-up} 680 -290 0 0 0.2 0.2 {}
N 780 -210 780 -300 {lab=VDD}
N 780 -180 772.5 -180 {lab=VDD}
N 772.5 -180 772.5 -210 {lab=VDD}
N 772.5 -210 780 -210 {lab=VDD}
N 780 -150 780 -120 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 1 {name=M7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l8 lab=CB}
C {devices/lab_pin.sym} 890 260 0 0 {name=l9 lab=VSS}
T {/C nearest the output: C is last;
4 um, /C rises late and X2 drives M9} 1030 280 0 0 0.2 0.2 {}
N 980 260 890 260 {lab=VSS}
N 980 290 980 350 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 380 0 1 {name=M8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l10 lab=MCQ}
T {MCQ settled long before; as wide as M7} 1030 420 0 0 0.2 0.2 {}
N 980 410 980 500 {lab=VSS}
N 980 380 972.5 380 {lab=VSS}
N 972.5 380 972.5 410 {lab=VSS}
N 972.5 410 980 410 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 -60 0 1 {name=M9 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l11 lab=VDD}
T {NOR2 series, X2 (from C)
nearest the output; 10 um: MC5P up
on 15 fF before MC5N falls} 510 0 0 0 0.2 0.2 {}
N 500 -60 400 -60 {lab=VDD}
N 500 -30 500 150 {lab=MC5P}
N 500 150 500 320 {lab=MC5P}
N 500 150 530 150 {lab=MC5P}
C {devices/lab_pin.sym} 530 150 0 1 {name=l12 lab=MC5P}
N 540 -60 660 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -180 0 0 {name=M10 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NOR2 series, as M9} 510 -290 0 0 0.2 0.2 {}
N 500 -210 500 -300 {lab=VDD}
N 500 -180 507.5 -180 {lab=VDD}
N 507.5 -180 507.5 -210 {lab=VDD}
N 507.5 -210 500 -210 {lab=VDD}
N 500 -150 500 -90 {}
N 340 -180 460 -180 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 380 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NOR2 pull-down, 1 um: MC5P falls
after MC5N rises at the release} 250 425 0 0 0.2 0.2 {}
N 420 410 420 500 {lab=VSS}
N 420 380 427.5 380 {lab=VSS}
N 427.5 380 427.5 410 {lab=VSS}
N 427.5 410 420 410 {lab=VSS}
N 420 350 420 320 {lab=MC5P}
N 420 320 500 320 {lab=MC5P}
N 340 380 380 380 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 380 0 1 {name=M12 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NOR2 pull-down} 590 425 0 0 0.2 0.2 {}
N 580 410 580 500 {lab=VSS}
N 580 380 572.5 380 {lab=VSS}
N 572.5 380 572.5 410 {lab=VSS}
N 572.5 410 580 410 {lab=VSS}
N 580 350 580 320 {lab=MC5P}
N 500 320 580 320 {lab=MC5P}
N 620 380 660 380 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -60 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 1410 -60 0 1 {name=l14 lab=VDD}
T {NOR2(A,B)} 1330 0 0 0 0.2 0.2 {}
N 1320 -60 1410 -60 {lab=VDD}
N 1320 -30 1320 100 {}
N 1320 100 1320 320 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -180 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -180 0 0 {name=l15 lab=B}
T {NOR2 series} 1330 -290 0 0 0.2 0.2 {}
N 1320 -210 1320 -300 {lab=VDD}
N 1320 -180 1327.5 -180 {lab=VDD}
N 1327.5 -180 1327.5 -210 {lab=VDD}
N 1327.5 -210 1320 -210 {lab=VDD}
N 1320 -150 1320 -90 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 380 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 380 0 0 {name=l16 lab=A}
T {NOR2 pull-down} 1330 430 0 0 0.2 0.2 {}
N 1320 410 1320 500 {lab=VSS}
N 1320 380 1327.5 380 {lab=VSS}
N 1327.5 380 1327.5 410 {lab=VSS}
N 1327.5 410 1320 410 {lab=VSS}
N 1320 350 1320 320 {}
N 1320 320 1520 320 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 380 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 380 0 0 {name=l17 lab=B}
T {NOR2 pull-down} 1530 430 0 0 0.2 0.2 {}
N 1520 410 1520 500 {lab=VSS}
N 1520 380 1527.5 380 {lab=VSS}
N 1527.5 380 1527.5 410 {lab=VSS}
N 1527.5 410 1520 410 {lab=VSS}
N 1520 350 1520 320 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -60 0 1 {name=M17 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -60 0 1 {name=l18 lab=C}
C {devices/lab_pin.sym} 2210 -60 0 0 {name=l19 lab=VDD}
T {NOR2(C,/MCQ), C nearest the
output; 2.5 um, C falls early} 2150 0 0 0 0.2 0.2 {}
N 2300 -60 2210 -60 {lab=VDD}
N 2300 -30 2300 100 {}
N 2300 100 2300 320 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -180 0 1 {name=M18 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NOR2 series, as M17} 2310 -290 0 0 0.2 0.2 {}
N 2300 -210 2300 -300 {lab=VDD}
N 2300 -180 2292.5 -180 {lab=VDD}
N 2292.5 -180 2292.5 -210 {lab=VDD}
N 2292.5 -210 2300 -210 {lab=VDD}
N 2300 -150 2300 -90 {}
N 2340 -180 2400 -180 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 380 0 1 {name=M19 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 380 0 1 {name=l20 lab=C}
T {NOR2 pull-down} 2110 430 0 0 0.2 0.2 {}
N 2100 410 2100 500 {lab=VSS}
N 2100 380 2092.5 380 {lab=VSS}
N 2092.5 380 2092.5 410 {lab=VSS}
N 2092.5 410 2100 410 {lab=VSS}
N 2100 350 2100 320 {}
N 2100 320 2300 320 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 380 0 1 {name=M20 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NOR2 pull-down} 2310 430 0 0 0.2 0.2 {}
N 2300 410 2300 500 {lab=VSS}
N 2300 380 2292.5 380 {lab=VSS}
N 2292.5 380 2292.5 410 {lab=VSS}
N 2292.5 410 2300 410 {lab=VSS}
N 2300 350 2300 320 {}
N 2340 380 2400 380 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -180 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NAND2 pull-up, 2 um:
release, A rises late} 1730 -290 0 0 0.2 0.2 {}
N 1720 -210 1720 -300 {lab=VDD}
N 1720 -180 1727.5 -180 {lab=VDD}
N 1727.5 -180 1727.5 -210 {lab=VDD}
N 1727.5 -210 1720 -210 {lab=VDD}
N 1720 -150 1720 -120 {lab=MC5N}
N 1720 -120 1810 -120 {lab=MC5N}
N 1640 -180 1680 -180 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -180 0 1 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NAND2 pull-up} 1910 -290 0 0 0.2 0.2 {}
N 1900 -210 1900 -300 {lab=VDD}
N 1900 -180 1892.5 -180 {lab=VDD}
N 1892.5 -180 1892.5 -210 {lab=VDD}
N 1892.5 -210 1900 -210 {lab=VDD}
N 1900 -150 1900 -120 {lab=MC5N}
N 1810 -120 1900 -120 {lab=MC5N}
N 1940 -180 1980 -180 {}
N 1810 -120 1810 100 {lab=MC5N}
N 1810 100 1810 230 {lab=MC5N}
N 1810 100 1850 100 {lab=MC5N}
C {devices/lab_pin.sym} 1850 100 0 1 {name=l21 lab=MC5N}
C {sky130_fd_pr/nfet_01v8.sym} 1830 260 0 1 {name=M23 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 260 0 0 {name=l22 lab=VSS}
T {NAND2 series, Y2 (from C) nearest the
output; 2 um: MC5N falls just after MC5P rises} 1870 285 0 0 0.2 0.2 {}
N 1810 260 1720 260 {lab=VSS}
N 1810 290 1810 350 {}
N 1850 260 1980 260 {}
C {sky130_fd_pr/nfet_01v8.sym} 1790 380 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NAND2 series, as M23} 1830 430 0 0 0.2 0.2 {}
N 1810 410 1810 500 {lab=VSS}
N 1810 380 1817.5 380 {lab=VSS}
N 1817.5 380 1817.5 410 {lab=VSS}
N 1817.5 410 1810 410 {lab=VSS}
N 1640 380 1770 380 {}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -180 0 1 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {/MCQ, minimum: MCQ settles
a Q2 cycle early} 2610 -290 0 0 0.2 0.2 {}
N 2600 -210 2600 -300 {lab=VDD}
N 2600 -180 2592.5 -180 {lab=VDD}
N 2592.5 -180 2592.5 -210 {lab=VDD}
N 2592.5 -210 2600 -210 {lab=VDD}
N 2600 -150 2600 100 {}
N 2600 100 2600 350 {}
N 2640 -180 2680 -180 {lab=MCQ}
N 2680 -180 2680 100 {lab=MCQ}
N 2680 100 2680 380 {lab=MCQ}
C {devices/lab_pin.sym} 2680 100 0 1 {name=l23 lab=MCQ}
C {sky130_fd_pr/nfet_01v8.sym} 2620 380 0 1 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {/MCQ} 2610 430 0 0 0.2 0.2 {}
N 2600 410 2600 500 {lab=VSS}
N 2600 380 2592.5 380 {lab=VSS}
N 2592.5 380 2592.5 410 {lab=VSS}
N 2592.5 410 2600 410 {lab=VSS}
N 2640 380 2680 380 {lab=MCQ}
N 2600 100 2400 100 {}
N 2400 -180 2400 100 {}
N 2400 100 2400 380 {}
C {devices/capa.sym} 240 130 0 0 {name=Cw1 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 240 160 0 0 {name=l24 lab=VSS}
T {wire load estimate} 255 175 0 0 0.2 0.2 {}
N 20 100 240 100 {}
N 240 100 340 100 {}
N 340 -180 340 100 {}
N 340 100 340 380 {}
C {devices/capa.sym} 760 130 0 0 {name=Cw2 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 160 0 0 {name=l25 lab=VSS}
T {wire load estimate} 775 175 0 0 0.2 0.2 {}
N 980 100 760 100 {}
N 760 100 660 100 {}
N 660 -60 660 100 {}
N 660 100 660 380 {}
C {devices/capa.sym} 1560 130 0 0 {name=Cw3 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1560 160 0 0 {name=l26 lab=VSS}
T {wire load estimate} 1575 175 0 0 0.2 0.2 {}
N 1320 100 1560 100 {}
N 1560 100 1640 100 {}
N 1640 -180 1640 100 {}
N 1640 100 1640 380 {}
C {devices/capa.sym} 2060 130 0 0 {name=Cw4 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2060 160 0 0 {name=l27 lab=VSS}
T {wire load estimate} 2075 175 0 0 0.2 0.2 {}
N 2300 100 2060 100 {}
N 2060 100 1980 100 {}
N 1980 -180 1980 100 {}
N 1980 100 1980 260 {}
