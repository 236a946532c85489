v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.5 W=15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=T}
C {devices/lab_pin.sym} 180 0 0 1 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {tail 150 uA at 10 uA/um} 250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l5 lab=AN}
C {devices/lab_pin.sym} 600 0 0 1 {name=l6 lab=INP}
C {devices/lab_pin.sym} 640 30 0 0 {name=l7 lab=T}
C {devices/lab_pin.sym} 640 0 0 0 {name=l8 lab=VSS}
T {input pair: fully steers the tail at 0.45 V in} 670 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M3 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l9 lab=AP}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l10 lab=INN}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l11 lab=T}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l12 lab=VSS}
T {input pair} 1090 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l13 lab=AN}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l14 lab=AN}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l16 lab=VDD}
T {diode load: small swing, master of the mirrors} 1510 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=M5 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l17 lab=AP}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l18 lab=AP}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l20 lab=VDD}
T {diode load} 1930 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 240 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l21 lab=AN}
C {devices/lab_pin.sym} 180 240 0 1 {name=l22 lab=AP}
C {devices/lab_pin.sym} 220 210 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 220 240 0 0 {name=l24 lab=VDD}
T {cross-coupled, 1/7 of the diode: idle side to VDD, no hysteresis} 250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 240 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 270 0 0 {name=l25 lab=AP}
C {devices/lab_pin.sym} 600 240 0 1 {name=l26 lab=AN}
C {devices/lab_pin.sym} 640 210 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 640 240 0 0 {name=l28 lab=VDD}
T {cross-coupled} 670 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 240 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l29 lab=YP}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l30 lab=AN}
C {devices/lab_pin.sym} 1060 210 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l32 lab=VDD}
T {mirror x1.33 of the AN diode: 200 uA pulls YP up} 1090 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 240 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 270 0 0 {name=l33 lab=YN}
C {devices/lab_pin.sym} 1440 240 0 1 {name=l34 lab=AP}
C {devices/lab_pin.sym} 1480 210 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1480 240 0 0 {name=l36 lab=VDD}
T {mirror of the AP diode: pulls YN up} 1510 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 240 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 270 0 0 {name=l37 lab=ZP}
C {devices/lab_pin.sym} 1860 240 0 1 {name=l38 lab=AN}
C {devices/lab_pin.sym} 1900 210 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1900 240 0 0 {name=l40 lab=VDD}
T {mirror of AN into the ZP diode} 1930 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 510 0 0 {name=l41 lab=ZN}
C {devices/lab_pin.sym} 180 480 0 1 {name=l42 lab=AP}
C {devices/lab_pin.sym} 220 450 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 220 480 0 0 {name=l44 lab=VDD}
T {mirror of AP into the ZN diode} 250 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 480 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 450 0 0 {name=l45 lab=ZP}
C {devices/lab_pin.sym} 600 480 0 1 {name=l46 lab=ZP}
C {devices/lab_pin.sym} 640 510 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 640 480 0 0 {name=l48 lab=VSS}
T {NMOS diode: 1:1 master} 670 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=M17 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l49 lab=ZN}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l50 lab=ZN}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l52 lab=VSS}
T {NMOS diode: 1:1 master} 1090 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 480 0 0 {name=M18 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l53 lab=YN}
C {devices/lab_pin.sym} 1440 480 0 1 {name=l54 lab=ZP}
C {devices/lab_pin.sym} 1480 510 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l56 lab=VSS}
T {1:1 mirror: pulls YN down} 1510 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 480 0 0 {name=M19 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 450 0 0 {name=l57 lab=YP}
C {devices/lab_pin.sym} 1860 480 0 1 {name=l58 lab=ZN}
C {devices/lab_pin.sym} 1900 510 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l60 lab=VSS}
T {1:1 mirror: pulls YP down} 1930 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 720 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 0 {name=l61 lab=OUTP}
C {devices/lab_pin.sym} 180 720 0 1 {name=l62 lab=YN}
C {devices/lab_pin.sym} 220 690 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 220 720 0 0 {name=l64 lab=VDD}
T {output inverter: 12 fF of div8 clock gates} 250 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 720 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 690 0 0 {name=l65 lab=OUTP}
C {devices/lab_pin.sym} 600 720 0 1 {name=l66 lab=YN}
C {devices/lab_pin.sym} 640 750 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 640 720 0 0 {name=l68 lab=VSS}
T {output inverter} 670 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 720 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l69 lab=OUTN}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l70 lab=YP}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l72 lab=VDD}
T {output inverter} 1090 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 720 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 690 0 0 {name=l73 lab=OUTN}
C {devices/lab_pin.sym} 1440 720 0 1 {name=l74 lab=YP}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l76 lab=VSS}
T {output inverter} 1510 660 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 720 0 0 {name=Cw1 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1880 690 0 0 {name=l77 lab=AP}
C {devices/lab_pin.sym} 1880 750 0 0 {name=l78 lab=VSS}
T {wire load estimate} 1930 660 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 960 0 0 {name=Cw2 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 930 0 0 {name=l79 lab=AN}
C {devices/lab_pin.sym} 200 990 0 0 {name=l80 lab=VSS}
T {wire load estimate} 250 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 960 0 0 {name=Cw3 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 930 0 0 {name=l81 lab=YP}
C {devices/lab_pin.sym} 620 990 0 0 {name=l82 lab=VSS}
T {wire load estimate} 670 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 960 0 0 {name=Cw4 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 930 0 0 {name=l83 lab=YN}
C {devices/lab_pin.sym} 1040 990 0 0 {name=l84 lab=VSS}
T {wire load estimate} 1090 900 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=OUTN}
T {lshift: MCML to CMOS; NMOS pair on a 150 uA VBN tail into PMOS diodes with weak cross-coupled loads, mirrored into push-pull nodes, then inverters; OUTP follows INP} -400 -160 0 0 0.3 0.3 {}
T {typed out by xschem/leaves.py: edit the device list there} -400 -120 0 0 0.2 0.2 {}
