v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 180 0 0 1 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {IREF diode: 50 uA, 10 uA/um for every L=0.5 tail} 250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 0 0 0 {name=R1 W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 lab=IREF}
C {devices/lab_pin.sym} 620 30 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 600 0 0 1 {name=l7 lab=VSS}
T {VBN filter, 2.9 kohm, no DC current: 4 ns with the tail gates} 670 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=C1 W=20 L=20 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l8 lab=VBN}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l9 lab=VSS}
T {0.8 pF: 80 ohm at 2.5 GHz, holds VBN against tail kickback} 1090 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=M2 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l10 lab=PG}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l11 lab=VBN}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l13 lab=VSS}
T {25 uA sink at 10 uA/um} 1510 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l14 lab=PG}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l15 lab=PG}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l17 lab=VDD}
T {PMOS diode, 25 uA} 1930 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 240 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l18 lab=VBCK}
C {devices/lab_pin.sym} 180 240 0 1 {name=l19 lab=PG}
C {devices/lab_pin.sym} 220 210 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 220 240 0 0 {name=l21 lab=VDD}
T {1:1 mirror, 25 uA into M6} 250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 240 0 0 {name=M5 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 270 0 0 {name=l22 lab=VCMI}
C {devices/lab_pin.sym} 600 240 0 1 {name=l23 lab=PG}
C {devices/lab_pin.sym} 640 210 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 640 240 0 0 {name=l25 lab=VDD}
T {1:2 mirror, 50 uA into M7 and R2: charges the input coupling caps in 40 ns} 670 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 240 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 0 {name=l26 lab=VBCK}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l27 lab=VBCK}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l29 lab=VSS}
T {clock replica: 25 uA per um of div45 clock width} 1090 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 240 0 0 {name=M7 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 210 0 0 {name=l30 lab=VCMI}
C {devices/lab_pin.sym} 1440 240 0 1 {name=l31 lab=VCMI}
C {devices/lab_pin.sym} 1480 270 0 0 {name=l32 lab=VS}
C {devices/lab_pin.sym} 1480 240 0 0 {name=l33 lab=VSS}
T {input-pair replica at 18 uA/um, near the pair's 16} 1510 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 240 0 0 {name=R2 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 210 0 0 {name=l34 lab=VS}
C {devices/lab_pin.sym} 1880 270 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1860 240 0 1 {name=l36 lab=VSS}
T {6.5 kohm: 0.33 V at 50 uA, the tail's headroom} 1930 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 480 0 0 {name=C2 W=20 L=20 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 200 450 0 0 {name=l37 lab=VBCK}
C {devices/lab_pin.sym} 200 510 0 0 {name=l38 lab=VSS}
T {0.8 pF: VBCK feeds the clock gates via inbuf} 250 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 480 0 0 {name=Cw1 value=20f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 450 0 0 {name=l39 lab=VBN}
C {devices/lab_pin.sym} 620 510 0 0 {name=l40 lab=VSS}
T {wire load estimate} 670 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 480 0 0 {name=Cw2 value=10f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 450 0 0 {name=l41 lab=VBCK}
C {devices/lab_pin.sym} 1040 510 0 0 {name=l42 lab=VSS}
T {wire load estimate} 1090 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1460 480 0 0 {name=Cw3 value=5f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l43 lab=VCMI}
C {devices/lab_pin.sym} 1460 510 0 0 {name=l44 lab=VSS}
T {wire load estimate} 1510 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 480 0 0 {name=Cw4 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l45 lab=PG}
C {devices/lab_pin.sym} 1880 510 0 0 {name=l46 lab=VSS}
T {wire load estimate} 1930 420 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=VBCK}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=VCMI}
T {bias: 50 uA IREF to VBN, VBCK (clock replica) and VCMI (input-pair replica plus tail headroom)} -400 -160 0 0 0.3 0.3 {}
T {typed out by xschem/leaves.py: edit the device list there} -400 -120 0 0 0.2 0.2 {}
