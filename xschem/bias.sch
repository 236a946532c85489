v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: 50 uA IREF to VBN, VBCK (clock replica) and VCMI (input-pair replica plus tail headroom)} -800 -580 0 0 0.4 0.4 {}
C {devices/iopin.sym} -800 -440 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -800 320 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -800 100 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} 100 120 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} 1700 0 0 0 {name=p5 lab=VBCK}
C {devices/opin.sym} 1700 -120 0 0 {name=p6 lab=VCMI}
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
with the tail gates} -190 100 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {25 uA sink at 10 uA/um} 330 180 0 0 0.2 0.2 {}
N 220 230 220 320 {lab=VSS}
N 220 200 227.5 200 {lab=VSS}
N 227.5 200 227.5 230 {lab=VSS}
N 227.5 230 220 230 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PMOS diode, 25 uA} 330 -320 0 0 0.2 0.2 {}
N 220 -330 220 -440 {lab=VDD}
N 220 -300 227.5 -300 {lab=VDD}
N 227.5 -300 227.5 -330 {lab=VDD}
N 227.5 -330 220 -330 {lab=VDD}
N 220 -270 220 -200 {}
N 220 -200 220 -120 {}
N 220 -120 220 170 {}
N 180 -300 180 -200 {}
N 180 -200 220 -200 {}
N 220 -200 580 -200 {}
N 580 -200 1280 -200 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1:1 mirror, 25 uA into M6} 730 -320 0 0 0.2 0.2 {}
N 620 -330 620 -440 {lab=VDD}
N 620 -300 627.5 -300 {lab=VDD}
N 627.5 -300 627.5 -330 {lab=VDD}
N 627.5 -330 620 -330 {lab=VDD}
N 580 -300 580 -200 {}
N 620 -270 620 0 {lab=VBCK}
N 620 0 620 140 {lab=VBCK}
N 620 140 620 170 {lab=VBCK}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=M5 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1:2 mirror, 50 uA into M7
and R2: charges the input
coupling caps in 40 ns} 1430 -320 0 0 0.2 0.2 {}
N 1320 -330 1320 -440 {lab=VDD}
N 1320 -300 1327.5 -300 {lab=VDD}
N 1327.5 -300 1327.5 -330 {lab=VDD}
N 1327.5 -330 1320 -330 {lab=VDD}
N 1280 -300 1280 -200 {}
N 1320 -270 1320 -120 {lab=VCMI}
N 1320 -120 1320 40 {lab=VCMI}
N 1320 40 1320 70 {lab=VCMI}
N 1320 -120 1500 -120 {lab=VCMI}
N 1500 -120 1700 -120 {lab=VCMI}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clock replica: 25 uA per
um of div45 clock width} 730 180 0 0 0.2 0.2 {}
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
C {devices/capa.sym} -20 250 0 0 {name=Cw1 value=20f m=1 footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 40 240 0 0 0.2 0.2 {}
N -20 200 -20 220 {lab=VBN}
N -20 280 -20 320 {lab=VSS}
C {devices/capa.sym} 1080 60 0 0 {name=Cw2 value=10f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1080 90 0 0 {name=l4 lab=VSS}
T {wire load
estimate} 1140 40 0 0 0.2 0.2 {}
N 1080 0 1080 30 {lab=VBCK}
C {devices/capa.sym} 1500 -60 0 0 {name=Cw3 value=5f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l5 lab=VSS}
T {wire load
estimate} 1560 -80 0 0 0.2 0.2 {}
N 1500 -120 1500 -90 {lab=VCMI}
C {devices/capa.sym} 120 -50 0 0 {name=Cw4 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l2 lab=VSS}
T {wire load estimate} -20 -70 0 0 0.2 0.2 {}
N 120 -80 120 -120 {}
N 120 -120 220 -120 {}
