v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: 50 uA IREF to VBN, VBCK (clock replica) and VCMI (input-pair replica plus tail headroom);
PD high clamps the three lines to VSS, HOLD keeps the level shifter's outputs still until div45 runs} -800 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -800 -440 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -800 320 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -800 100 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -800 480 0 0 {name=p7 lab=PD}
C {devices/opin.sym} 100 120 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} 1700 0 0 0 {name=p5 lab=VBCK}
C {devices/opin.sym} 1700 -120 0 0 {name=p6 lab=VCMI}
C {devices/opin.sym} 1700 940 0 0 {name=p8 lab=HOLD}
N -800 -440 1700 -440 {lab=VDD}
N -800 320 1700 320 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -560 200 0 0 {name=M1 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {IREF diode: 50 uA,
10 uA/um for every L=0.5 tail} -800 170 0 0 0.2 0.2 {}
N -800 100 -540 100 {lab=IREF}
N -540 100 -540 140 {lab=IREF}
N -540 140 -540 170 {lab=IREF}
N -580 200 -600 200 {lab=IREF}
N -600 200 -600 140 {lab=IREF}
N -600 140 -540 140 {lab=IREF}
N -540 230 -540 320 {lab=VSS}
N -540 200 -532.5 200 {lab=VSS}
N -532.5 200 -532.5 230 {lab=VSS}
N -532.5 230 -540 230 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -300 130 0 0 {name=R1 W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -320 130 0 0 {name=l1 lab=VSS}
T {VBN filter, 2.9 kohm,
no DC current: 4 ns
with the tail gates;
in PD it carries IREF} -190 100 0 0 0.2 0.2 {}
N -540 100 -300 100 {lab=IREF}
N -300 160 -300 200 {lab=VBN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 250 0 0 {name=C1 W=20 L=20 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {0.8 pF: 80 ohm at 2.5 GHz,
holds VBN against
tail kickback} -190 225 0 0 0.2 0.2 {}
N -300 200 -300 220 {lab=VBN}
N -300 280 -300 320 {lab=VSS}
N -300 200 -20 200 {lab=VBN}
N -20 200 100 200 {lab=VBN}
N 100 200 180 200 {lab=VBN}
N 100 200 100 120 {lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 200 110 0 0 {name=M2A L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2B L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 110 0 0 {name=M2C L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2D L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M2A-D: the PMOS diode's sink, two stacks of two M1 units.
A stack is an L=1 copy whose lower half sits at a fixed Vds
set by the upper one, so the sink ignores its drain (0.38
to 0.94 V over corners and crossings, bias_op). The upper halves' body effect gives
8/9 of IREF, 44.4 uA; M5 takes 9/8 of it (50 uA), M4 10/8} 480 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 110 0 0 {name=l8 lab=VBN}
C {devices/lab_pin.sym} 380 110 0 0 {name=l9 lab=VBN}
C {devices/lab_pin.sym} 380 200 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 240 110 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 440 110 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 240 200 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 440 200 0 1 {name=l14 lab=VSS}
N 220 110 240 110 {lab=VSS}
N 420 110 440 110 {lab=VSS}
N 220 200 240 200 {lab=VSS}
N 420 200 440 200 {lab=VSS}
N 220 140 220 170 {lab=s1}
N 420 140 420 170 {lab=s2}
N 220 230 220 320 {lab=VSS}
N 420 230 420 320 {lab=VSS}
N 420 80 420 40 {lab=pg}
N 420 40 220 40 {lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M3 L=1 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PMOS diode, 44.4 uA, L=1 for
matching; 8 um fingers as M4, M5} 330 -380 0 0 0.2 0.2 {}
N 220 -330 220 -440 {lab=VDD}
N 220 -300 227.5 -300 {lab=VDD}
N 227.5 -300 227.5 -330 {lab=VDD}
N 227.5 -330 220 -330 {lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 220 -240 0 0 {name=RS W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -240 0 0 {name=l15 lab=VSS}
T {RS, 9 kohm: drops 0.4 V, so M3's Vsd
sits at M4's and M5's (VDD - VBCK, VDD - VCMI)
and the mirrors copy at equal Vds} 250 -260 0 0 0.2 0.2 {}
N 220 -210 220 -200 {lab=pg}
N 220 -200 220 -120 {lab=pg}
N 220 -120 220 40 {lab=pg}
N 220 40 220 80 {lab=pg}
N 180 -300 180 -200 {lab=pg}
N 180 -200 220 -200 {lab=pg}
N 220 -200 580 -200 {lab=pg}
N 580 -200 1280 -200 {lab=pg}
C {devices/lab_pin.sym} 580 -200 0 1 {name=l16 lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M4 L=1 W=80 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {10:8 of M3: 55.6 uA into M6} 730 -320 0 0 0.2 0.2 {}
N 620 -330 620 -440 {lab=VDD}
N 620 -300 627.5 -300 {lab=VDD}
N 627.5 -300 627.5 -330 {lab=VDD}
N 627.5 -330 620 -330 {lab=VDD}
N 580 -300 580 -200 {lab=pg}
N 620 -270 620 0 {lab=VBCK}
N 620 0 620 140 {lab=VBCK}
N 620 140 620 170 {lab=VBCK}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=M5 L=1 W=72 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {9:8 of M3: 50 uA into M7
and R2: charges the input
coupling caps in 40 ns} 1430 -320 0 0 0.2 0.2 {}
N 1320 -330 1320 -440 {lab=VDD}
N 1320 -300 1327.5 -300 {lab=VDD}
N 1327.5 -300 1327.5 -330 {lab=VDD}
N 1327.5 -330 1320 -330 {lab=VDD}
N 1280 -300 1280 -200 {lab=pg}
N 1320 -270 1320 -120 {lab=VCMI}
N 1320 -120 1320 40 {lab=VCMI}
N 1320 40 1320 70 {lab=VCMI}
N 1320 -120 1500 -120 {lab=VCMI}
N 1500 -120 1700 -120 {lab=VCMI}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clock replica: 55.6 uA in one 2 um finger
of div45's clock devices, 27.8 uA/um: at 25
the core's Q2 at ss 1.62 V -40 C, res low,
150 mVppd is too small for the level shifter} 730 180 0 0 0.2 0.2 {}
N 580 200 560 200 {lab=VBCK}
N 560 200 560 140 {lab=VBCK}
N 560 140 620 140 {lab=VBCK}
N 620 230 620 320 {lab=VSS}
N 620 200 627.5 200 {lab=VSS}
N 627.5 200 627.5 230 {lab=VSS}
N 627.5 230 620 230 {lab=VSS}
N 620 0 800 0 {lab=VBCK}
N 800 0 1080 0 {lab=VBCK}
N 1080 0 1700 0 {lab=VBCK}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M7 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l6 lab=VSS}
T {input-pair replica at 18 uA/um,
near the pair's 16} 1440 120 0 0 0.2 0.2 {}
N 1280 100 1260 100 {lab=VCMI}
N 1260 100 1260 40 {lab=VCMI}
N 1260 40 1320 40 {lab=VCMI}
N 1320 100 1420 100 {lab=VSS}
N 1320 130 1320 160 {}
C {sky130_fd_pr/res_high_po.sym} 1320 190 0 0 {name=R2 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l7 lab=VSS}
T {6.5 kohm: 0.33 V at 50 uA,
the tail's headroom} 1440 180 0 0 0.2 0.2 {}
N 1320 220 1320 320 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 60 0 0 {name=C2 W=20 L=20 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 800 90 0 0 {name=l3 lab=VSS}
T {0.8 pF: VBCK feeds the
clock gates via inbuf} 890 30 0 0 0.2 0.2 {}
N 800 0 800 30 {lab=VBCK}
T {POWER-DOWN (PD high)} -800 400 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} -800 480 0 1 {name=l101 lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} -600 540 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 510 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} -620 540 0 0 {name=l103 lab=PD}
C {devices/lab_pin.sym} -580 570 0 1 {name=l104 lab=PDB}
N -580 540 -560 540 {lab=VDD}
C {devices/lab_pin.sym} -560 540 0 1 {name=l105 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -600 700 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 670 0 1 {name=l106 lab=PDB}
C {devices/lab_pin.sym} -620 700 0 0 {name=l107 lab=PD}
C {devices/lab_pin.sym} -580 730 0 1 {name=l108 lab=VSS}
N -580 700 -560 700 {lab=VSS}
C {devices/lab_pin.sym} -560 700 0 1 {name=l109 lab=VSS}
T {PD inverter:
drives four gates} -720 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 700 0 0 {name=MCN L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 670 0 1 {name=l110 lab=VBN}
C {devices/lab_pin.sym} -320 700 0 0 {name=l111 lab=PD}
C {devices/lab_pin.sym} -280 730 0 1 {name=l112 lab=VSS}
N -280 700 -260 700 {lab=VSS}
C {devices/lab_pin.sym} -260 700 0 1 {name=l113 lab=VSS}
T {VBN clamp: sinks IREF through R1
with VBN under 10 mV; IREF then sits
at 0.15 V, inside its compliance} -400 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MCK L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l114 lab=VBCK}
C {devices/lab_pin.sym} -20 700 0 0 {name=l115 lab=PD}
C {devices/lab_pin.sym} 20 730 0 1 {name=l116 lab=VSS}
N 20 700 40 700 {lab=VSS}
C {devices/lab_pin.sym} 40 700 0 1 {name=l117 lab=VSS}
T {VBCK clamp: no current
once M4 is off} -60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MCC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l118 lab=VCMI}
C {devices/lab_pin.sym} 180 700 0 0 {name=l119 lab=PD}
C {devices/lab_pin.sym} 220 730 0 1 {name=l120 lab=VSS}
N 220 700 240 700 {lab=VSS}
C {devices/lab_pin.sym} 240 700 0 1 {name=l121 lab=VSS}
T {VCMI clamp: no
current once M5
is off} 160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=MCP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} -20 540 0 0 {name=l123 lab=PDB}
C {devices/lab_pin.sym} 20 570 0 1 {name=l124 lab=pg}
N 20 540 40 540 {lab=VDD}
C {devices/lab_pin.sym} 40 540 0 1 {name=l125 lab=VDD}
T {PMOS gate line to VDD:
M3-M5 off} -60 440 0 0 0.2 0.2 {}
T {START-UP KICK: K = NOR(VCMI, PD). While VCMI is under
an NMOS threshold, MK pulls the PMOS gate line down, so
the mirrors start before C1 and C2 charge; K falls as
VCMI passes 0.5 V, well under its 0.8 V or more} 400 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 540 0 0 {name=MK1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 510 0 1 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 480 540 0 0 {name=l127 lab=VCMI}
C {devices/lab_pin.sym} 520 570 0 1 {name=l128 lab=k1}
N 520 540 540 540 {lab=VDD}
C {devices/lab_pin.sym} 540 540 0 1 {name=l129 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 640 0 0 {name=MK2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 610 0 1 {name=l130 lab=k1}
C {devices/lab_pin.sym} 480 640 0 0 {name=l131 lab=PD}
C {devices/lab_pin.sym} 520 670 0 1 {name=l132 lab=K}
N 520 640 540 640 {lab=VDD}
C {devices/lab_pin.sym} 540 640 0 1 {name=l133 lab=VDD}
T {L=1: a weak pull-up,
so K falls at low VCMI} 580 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 780 0 0 {name=MK3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 750 0 1 {name=l134 lab=K}
C {devices/lab_pin.sym} 480 780 0 0 {name=l135 lab=VCMI}
C {devices/lab_pin.sym} 520 810 0 1 {name=l136 lab=VSS}
N 520 780 540 780 {lab=VSS}
C {devices/lab_pin.sym} 540 780 0 1 {name=l137 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 780 0 0 {name=MK4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 750 0 1 {name=l138 lab=K}
C {devices/lab_pin.sym} 680 780 0 0 {name=l139 lab=PD}
C {devices/lab_pin.sym} 720 810 0 1 {name=l140 lab=VSS}
N 720 780 740 780 {lab=VSS}
C {devices/lab_pin.sym} 740 780 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MK L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 1 {name=l142 lab=pg}
C {devices/lab_pin.sym} 880 780 0 0 {name=l143 lab=K}
C {devices/lab_pin.sym} 920 810 0 1 {name=l144 lab=VSS}
N 920 780 940 780 {lab=VSS}
C {devices/lab_pin.sym} 940 780 0 1 {name=l145 lab=VSS}
T {about 100 uA at VDD on its gate:
overrides M2 until VCMI is up} 960 850 0 0 0.2 0.2 {}
T {WAKE HOLD: T charged to VDD in PD; on waking, a 10 uA copy of IREF
(1/5 of M1) empties 0.45 pF, so HOLD stays high about 45 ns after VBN
is back, by when div45 toggles. HOLD = PD or T high} 400 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1100 0 0 {name=MT1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l147 lab=PDB}
C {devices/lab_pin.sym} 520 1130 0 1 {name=l148 lab=T}
N 520 1100 540 1100 {lab=VDD}
C {devices/lab_pin.sym} 540 1100 0 1 {name=l149 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 1260 0 0 {name=MT2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l150 lab=T}
C {devices/lab_pin.sym} 480 1260 0 0 {name=l151 lab=VBN}
C {devices/lab_pin.sym} 520 1290 0 1 {name=l152 lab=VSS}
N 520 1260 540 1260 {lab=VSS}
C {devices/lab_pin.sym} 540 1260 0 1 {name=l153 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1230 0 0 {name=CT W=15 L=15 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 700 1200 0 1 {name=l154 lab=T}
C {devices/lab_pin.sym} 700 1260 0 1 {name=l155 lab=VSS}
T {0.45 pF timer (15 x 15 um)} 740 1220 0 0 0.2 0.2 {}
T {MK3, MK4: minimum NOR pull-downs,
K drives one gate} 440 860 0 0 0.2 0.2 {}
T {MT1: 1 um, a few ns to fill
0.45 pF once PD rises} 140 1080 0 0 0.2 0.2 {}
T {MT3, MT4: minimum inverter,
one gate of load} 960 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1100 0 0 {name=MT3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l157 lab=T}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l158 lab=TB}
N 920 1100 940 1100 {lab=VDD}
C {devices/lab_pin.sym} 940 1100 0 1 {name=l159 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1260 0 0 {name=MT4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l160 lab=TB}
C {devices/lab_pin.sym} 880 1260 0 0 {name=l161 lab=T}
C {devices/lab_pin.sym} 920 1290 0 1 {name=l162 lab=VSS}
N 920 1260 940 1260 {lab=VSS}
C {devices/lab_pin.sym} 940 1260 0 1 {name=l163 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=MH1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l164 lab=VDD}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l165 lab=TB}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l166 lab=HOLD}
N 1220 1100 1240 1100 {lab=VDD}
C {devices/lab_pin.sym} 1240 1100 0 1 {name=l167 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=MH2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l168 lab=VDD}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l169 lab=PDB}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l170 lab=HOLD}
N 1420 1100 1440 1100 {lab=VDD}
C {devices/lab_pin.sym} 1440 1100 0 1 {name=l171 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1260 0 0 {name=MH3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l172 lab=HOLD}
C {devices/lab_pin.sym} 1280 1260 0 0 {name=l173 lab=TB}
C {devices/lab_pin.sym} 1320 1290 0 1 {name=l174 lab=h1}
N 1320 1260 1340 1260 {lab=VSS}
C {devices/lab_pin.sym} 1340 1260 0 1 {name=l175 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1380 0 0 {name=MH4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1350 0 1 {name=l176 lab=h1}
C {devices/lab_pin.sym} 1280 1380 0 0 {name=l177 lab=PDB}
C {devices/lab_pin.sym} 1320 1410 0 1 {name=l178 lab=VSS}
N 1320 1380 1340 1380 {lab=VSS}
C {devices/lab_pin.sym} 1340 1380 0 1 {name=l179 lab=VSS}
T {NAND(TB, PDB): drives the
level shifter's hold gates} 1440 1300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 940 0 0 {name=l180 lab=HOLD}
