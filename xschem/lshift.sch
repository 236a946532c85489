v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lshift: MCML to CMOS; NMOS pair on a 200 uA VBN tail into PMOS diodes with weak cross-coupled loads,
mirrored into push-pull nodes, then inverters; OUTP follows INP; HOLD high holds OUTP high and OUTN low} -640 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -640 -320 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -640 440 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -640 200 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -640 260 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -640 320 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} 1500 0 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} 1800 0 0 0 {name=p7 lab=OUTN}
N -640 -320 1800 -320 {lab=VDD}
N -640 440 1800 440 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -20 320 0 0 {name=M1 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail 200 uA at 10 uA/um: Q2 of 0.3 V a side
still switches it at ss, 1.62 V, -40 C} 20 370 0 0 0.2 0.2 {}
N -640 320 -40 320 {lab=VBN}
N 0 350 0 440 {lab=VSS}
N 0 320 7.5 320 {lab=VSS}
N 7.5 320 7.5 350 {lab=VSS}
N 7.5 350 0 350 {lab=VSS}
N 0 260 0 290 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 200 0 0 {name=M2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input pair: fully steers
the tail at 0.45 V in} -420 215 0 0 0.2 0.2 {}
N -640 200 -140 200 {lab=INP}
N -100 230 -100 260 {}
N -100 260 0 260 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 200 0 1 {name=M3 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 200 0 1 {name=l1 lab=INN}
T {input pair} 150 215 0 0 0.2 0.2 {}
N 100 230 100 260 {}
N 0 260 100 260 {}
N -100 200 0 200 {lab=VSS}
N 0 200 100 200 {lab=VSS}
N 0 200 0 160 {lab=VSS}
C {devices/lab_pin.sym} 0 160 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -340 -200 0 0 {name=M4 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode load: small swing, master of the mirrors; 6 um: at ss,
1.62 V, -40 C its Vsg of 1.16 V leaves the balanced pair only
0.08 V of Vds, which sets the least Q2 there} -600 -215 0 0 0.2 0.2 {}
N -320 -230 -320 -320 {lab=VDD}
N -320 -200 -312.5 -200 {lab=VDD}
N -312.5 -200 -312.5 -230 {lab=VDD}
N -312.5 -230 -320 -230 {lab=VDD}
N -360 -200 -380 -200 {lab=AN}
N -380 -200 -380 -140 {lab=AN}
N -380 -140 -320 -140 {lab=AN}
N -320 -170 -320 -140 {lab=AN}
N -320 -140 -100 -140 {lab=AN}
N -380 -140 -440 -140 {lab=AN}
C {devices/lab_pin.sym} -440 -140 0 0 {name=l3 lab=AN}
N -100 -170 -100 -140 {lab=AN}
N -100 -140 -100 0 {lab=AN}
N -100 0 -100 170 {lab=AN}
C {sky130_fd_pr/pfet_01v8.sym} 340 -200 0 1 {name=M5 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode load} 400 -250 0 0 0.2 0.2 {}
N 320 -230 320 -320 {lab=VDD}
N 320 -200 312.5 -200 {lab=VDD}
N 312.5 -200 312.5 -230 {lab=VDD}
N 312.5 -230 320 -230 {lab=VDD}
N 360 -200 380 -200 {lab=AP}
N 380 -200 380 -140 {lab=AP}
N 380 -140 320 -140 {lab=AP}
N 320 -170 320 -140 {lab=AP}
N 320 -140 100 -140 {lab=AP}
N 380 -140 440 -140 {lab=AP}
C {devices/lab_pin.sym} 440 -140 0 1 {name=l4 lab=AP}
N 100 -170 100 -140 {lab=AP}
N 100 -140 100 0 {lab=AP}
N 100 0 100 170 {lab=AP}
N 380 -200 560 -200 {lab=AP}
C {sky130_fd_pr/pfet_01v8.sym} -80 -200 0 1 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross-coupled, 1/14 of the diode:
idle side to VDD, no hysteresis} -330 -115 0 0 0.2 0.2 {}
N -100 -230 -100 -320 {lab=VDD}
N -100 -200 -107.5 -200 {lab=VDD}
N -107.5 -200 -107.5 -230 {lab=VDD}
N -107.5 -230 -100 -230 {lab=VDD}
N -60 -200 -40 -200 {lab=AP}
N -40 -200 40 -140 {lab=AP}
N 40 -140 100 -140 {lab=AP}
C {sky130_fd_pr/pfet_01v8.sym} 80 -200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross-coupled} 110 -115 0 0 0.2 0.2 {}
N 100 -230 100 -320 {lab=VDD}
N 100 -200 107.5 -200 {lab=VDD}
N 107.5 -200 107.5 -230 {lab=VDD}
N 107.5 -230 100 -230 {lab=VDD}
N 60 -200 40 -200 {lab=AN}
N 40 -200 -40 -140 {lab=AN}
N -40 -140 -100 -140 {lab=AN}
C {sky130_fd_pr/pfet_01v8.sym} 780 -200 0 0 {name=M8 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l5 lab=AN}
T {mirror x2 of the AN diode: 400 uA pulls YP up;
nf = 2, its drain shared: half the junction on YP} 810 -300 0 0 0.2 0.2 {}
N 800 -230 800 -320 {lab=VDD}
N 800 -200 807.5 -200 {lab=VDD}
N 807.5 -200 807.5 -230 {lab=VDD}
N 807.5 -230 800 -230 {lab=VDD}
N 800 -170 800 -60 {lab=YP}
N 800 -60 800 0 {lab=YP}
N 800 0 800 170 {lab=YP}
N 800 -60 860 -60 {lab=YP}
C {devices/lab_pin.sym} 860 -60 0 1 {name=l6 lab=YP}
C {sky130_fd_pr/pfet_01v8.sym} 980 -200 0 0 {name=M9 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l7 lab=AP}
T {mirror of the AP diode:
pulls YN up (the fall of OUTP)} 1010 -300 0 0 0.2 0.2 {}
N 1000 -230 1000 -320 {lab=VDD}
N 1000 -200 1007.5 -200 {lab=VDD}
N 1007.5 -200 1007.5 -230 {lab=VDD}
N 1007.5 -230 1000 -230 {lab=VDD}
N 1000 -170 1000 -60 {lab=YN}
N 1000 -60 1000 0 {lab=YN}
N 1000 0 1000 170 {lab=YN}
N 1000 -60 1060 -60 {lab=YN}
C {devices/lab_pin.sym} 1060 -60 0 1 {name=l8 lab=YN}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -200 0 0 {name=M10 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l9 lab=AN}
T {mirror x1 of AN into
the 0.75 diode: 200 uA} 1210 -300 0 0 0.2 0.2 {}
N 1200 -230 1200 -320 {lab=VDD}
N 1200 -200 1207.5 -200 {lab=VDD}
N 1207.5 -200 1207.5 -230 {lab=VDD}
N 1207.5 -230 1200 -230 {lab=VDD}
N 1200 -170 1200 120 {}
N 1200 120 1200 170 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 -200 0 0 {name=M11 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror x1 of AP into
the 0.75 diode} 610 -300 0 0 0.2 0.2 {}
N 600 -230 600 -320 {lab=VDD}
N 600 -200 607.5 -200 {lab=VDD}
N 607.5 -200 607.5 -230 {lab=VDD}
N 607.5 -230 600 -230 {lab=VDD}
N 600 -170 600 120 {}
N 600 120 600 170 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 200 0 0 {name=M16 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NMOS diode, 1:2.5 master: 500 uA of pull-down
for 200 uA of static current} 1215 260 0 0 0.2 0.2 {}
N 1200 230 1200 440 {lab=VSS}
N 1200 200 1207.5 200 {lab=VSS}
N 1207.5 200 1207.5 230 {lab=VSS}
N 1207.5 230 1200 230 {lab=VSS}
N 1160 200 1140 200 {}
N 1140 200 1140 120 {}
N 1140 120 1200 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 1 {name=M17 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NMOS diode, 1:2.5 master} 470 260 0 0 0.2 0.2 {}
N 600 230 600 440 {lab=VSS}
N 600 200 592.5 200 {lab=VSS}
N 592.5 200 592.5 230 {lab=VSS}
N 592.5 230 600 230 {lab=VSS}
N 640 200 660 200 {}
N 660 200 660 120 {}
N 660 120 600 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 200 0 1 {name=M18 L=0.15 W=1.875 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {x2.5: 500 uA pulls YN down, 1.25 times
the pull-up, the least Q2 at ss -40 C} 930 260 0 0 0.2 0.2 {}
N 1000 230 1000 440 {lab=VSS}
N 1000 200 992.5 200 {lab=VSS}
N 992.5 200 992.5 230 {lab=VSS}
N 992.5 230 1000 230 {lab=VSS}
N 1040 200 1140 200 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=M19 L=0.15 W=1.875 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {x2.5: pulls YP down} 730 260 0 0 0.2 0.2 {}
N 800 230 800 440 {lab=VSS}
N 800 200 807.5 200 {lab=VSS}
N 807.5 200 807.5 230 {lab=VSS}
N 807.5 230 800 230 {lab=VSS}
N 660 200 760 200 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output inverter: 12 fF of div8 clock gates;
PMOS 4 over NMOS 2: OUTN's rise (it fires div8's
slaves) close behind OUTP's fall (it stops the masters)} 1430 -300 0 0 0.2 0.2 {}
N 1420 -230 1420 -320 {lab=VDD}
N 1420 -200 1427.5 -200 {lab=VDD}
N 1427.5 -200 1427.5 -230 {lab=VDD}
N 1427.5 -230 1420 -230 {lab=VDD}
N 1380 -200 1360 -200 {lab=YN}
N 1360 -200 1360 0 {lab=YN}
N 1420 -170 1420 0 {lab=OUTP}
N 1420 0 1500 0 {lab=OUTP}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l10 lab=YN}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output inverter} 1430 260 0 0 0.2 0.2 {}
N 1420 230 1420 440 {lab=VSS}
N 1420 200 1427.5 200 {lab=VSS}
N 1427.5 200 1427.5 230 {lab=VSS}
N 1427.5 230 1420 230 {lab=VSS}
N 1380 200 1360 200 {lab=YN}
N 1360 200 1360 0 {lab=YN}
N 1420 0 1420 170 {lab=OUTP}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output inverter} 1730 -300 0 0 0.2 0.2 {}
N 1720 -230 1720 -320 {lab=VDD}
N 1720 -200 1727.5 -200 {lab=VDD}
N 1727.5 -200 1727.5 -230 {lab=VDD}
N 1727.5 -230 1720 -230 {lab=VDD}
N 1680 -200 1660 -200 {lab=YP}
N 1660 -200 1660 0 {lab=YP}
N 1720 -170 1720 0 {lab=OUTN}
N 1720 0 1800 0 {lab=OUTN}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l11 lab=YP}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output inverter} 1730 260 0 0 0.2 0.2 {}
N 1720 230 1720 440 {lab=VSS}
N 1720 200 1727.5 200 {lab=VSS}
N 1727.5 200 1727.5 230 {lab=VSS}
N 1727.5 230 1720 230 {lab=VSS}
C {devices/ipin.sym} -640 380 0 0 {name=p8 lab=HOLD}
C {sky130_fd_pr/pfet_01v8.sym} -500 -420 0 0 {name=MHA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -450 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -520 -420 0 0 {name=l42 lab=HOLDB}
C {devices/lab_pin.sym} -480 -390 0 1 {name=l43 lab=AN}
N -480 -420 -460 -420 {lab=VDD}
C {devices/lab_pin.sym} -460 -420 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -300 -420 0 0 {name=MHB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -450 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} -320 -420 0 0 {name=l46 lab=HOLDB}
C {devices/lab_pin.sym} -280 -390 0 1 {name=l47 lab=AP}
N -280 -420 -260 -420 {lab=VDD}
C {devices/lab_pin.sym} -260 -420 0 1 {name=l48 lab=VDD}
T {HOLD: AN, AP to VDD, so the mirrors M8-M11 are off
even with the pair's 200 uA on one side (2 um: AN stays
within 0.4 V of VDD at ss 1.62 V -40 C), and YN low,
YP high by the small switches: OUTP high, OUTN low,
the counters' clock still. Also keeps AN, AP from
drifting for 100 ns in power-down (0.5 uA)} -220 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -420 0 0 {name=MHN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -450 0 1 {name=l49 lab=YN}
C {devices/lab_pin.sym} 1160 -420 0 0 {name=l50 lab=HOLD}
C {devices/lab_pin.sym} 1200 -390 0 1 {name=l51 lab=VSS}
N 1200 -420 1220 -420 {lab=VSS}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -420 0 0 {name=MHP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -450 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1360 -420 0 0 {name=l54 lab=HOLDB}
C {devices/lab_pin.sym} 1400 -390 0 1 {name=l55 lab=YP}
N 1400 -420 1420 -420 {lab=VDD}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l56 lab=VDD}
T {0.42 um: only against leakage
once AN, AP are up} 1460 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MHI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l58 lab=HOLD}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l59 lab=HOLDB}
N 2020 -200 2040 -200 {lab=VDD}
C {devices/lab_pin.sym} 2040 -200 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MHJ L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l61 lab=HOLDB}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l62 lab=HOLD}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l63 lab=VSS}
N 2020 200 2040 200 {lab=VSS}
C {devices/lab_pin.sym} 2040 200 0 1 {name=l64 lab=VSS}
T {HOLD inverter} 1980 260 0 0 0.2 0.2 {}
N 1680 200 1660 200 {lab=YP}
N 1660 200 1660 0 {lab=YP}
N 1720 0 1720 170 {lab=OUTN}
