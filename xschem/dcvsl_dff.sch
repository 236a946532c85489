v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1 lab=M}
C {devices/lab_pin.sym} 180 0 0 1 {name=l2 lab=MB}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {master, open while CK high: cross-coupled load, half the series tree} 250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MP2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 30 0 0 {name=l5 lab=MB}
C {devices/lab_pin.sym} 600 0 0 1 {name=l6 lab=M}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 640 0 0 0 {name=l8 lab=VDD}
T {cross-coupled load} 670 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MN1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l9 lab=ME}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l10 lab=CK}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l12 lab=VSS}
T {clocked foot, wide: two in series} 1090 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=MN2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l13 lab=MB}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l14 lab=D}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l15 lab=ME}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l16 lab=VSS}
T {D pulls QB low, as wide as the foot} 1510 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=MN3 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l17 lab=M}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l18 lab=DB}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l19 lab=ME}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l20 lab=VSS}
T {DB pulls Q low} 1930 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 0 {name=l21 lab=MH}
C {devices/lab_pin.sym} 180 240 0 1 {name=l22 lab=CKB}
C {devices/lab_pin.sym} 220 270 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 220 240 0 0 {name=l24 lab=VSS}
T {hold foot, minimum: static when opaque} 250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 240 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 210 0 0 {name=l25 lab=MB}
C {devices/lab_pin.sym} 600 240 0 1 {name=l26 lab=M}
C {devices/lab_pin.sym} 640 270 0 0 {name=l27 lab=MH}
C {devices/lab_pin.sym} 640 240 0 0 {name=l28 lab=VSS}
T {hold pair, minimum} 670 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 240 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 0 {name=l29 lab=M}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l30 lab=MB}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l31 lab=MH}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l32 lab=VSS}
T {hold pair, minimum} 1090 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1460 240 0 0 {name=CwM value=0.5f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1460 210 0 0 {name=l33 lab=ME}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l34 lab=VSS}
T {wire load estimate} 1510 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 240 0 0 {name=SP1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 270 0 0 {name=l35 lab=Q}
C {devices/lab_pin.sym} 1860 240 0 1 {name=l36 lab=QB}
C {devices/lab_pin.sym} 1900 210 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1900 240 0 0 {name=l38 lab=VDD}
T {slave, open while CK low: cross-coupled load, half the series tree} 1930 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=SP2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 510 0 0 {name=l39 lab=QB}
C {devices/lab_pin.sym} 180 480 0 1 {name=l40 lab=Q}
C {devices/lab_pin.sym} 220 450 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 220 480 0 0 {name=l42 lab=VDD}
T {cross-coupled load} 250 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 480 0 0 {name=SN1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 450 0 0 {name=l43 lab=SE}
C {devices/lab_pin.sym} 600 480 0 1 {name=l44 lab=CKB}
C {devices/lab_pin.sym} 640 510 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 640 480 0 0 {name=l46 lab=VSS}
T {clocked foot, wide: two in series} 670 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=SN2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l47 lab=QB}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l48 lab=M}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l49 lab=SE}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l50 lab=VSS}
T {D pulls QB low, as wide as the foot} 1090 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 480 0 0 {name=SN3 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l51 lab=Q}
C {devices/lab_pin.sym} 1440 480 0 1 {name=l52 lab=MB}
C {devices/lab_pin.sym} 1480 510 0 0 {name=l53 lab=SE}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l54 lab=VSS}
T {DB pulls Q low} 1510 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 480 0 0 {name=SN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 450 0 0 {name=l55 lab=SH}
C {devices/lab_pin.sym} 1860 480 0 1 {name=l56 lab=CK}
C {devices/lab_pin.sym} 1900 510 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l58 lab=VSS}
T {hold foot, minimum: static when opaque} 1930 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=SN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 0 {name=l59 lab=QB}
C {devices/lab_pin.sym} 180 720 0 1 {name=l60 lab=Q}
C {devices/lab_pin.sym} 220 750 0 0 {name=l61 lab=SH}
C {devices/lab_pin.sym} 220 720 0 0 {name=l62 lab=VSS}
T {hold pair, minimum} 250 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 720 0 0 {name=SN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 690 0 0 {name=l63 lab=Q}
C {devices/lab_pin.sym} 600 720 0 1 {name=l64 lab=QB}
C {devices/lab_pin.sym} 640 750 0 0 {name=l65 lab=SH}
C {devices/lab_pin.sym} 640 720 0 0 {name=l66 lab=VSS}
T {hold pair, minimum} 670 660 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 720 0 0 {name=CwS value=0.5f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 690 0 0 {name=l67 lab=SE}
C {devices/lab_pin.sym} 1040 750 0 0 {name=l68 lab=VSS}
T {wire load estimate} 1090 660 0 0 0.2 0.2 {}
C {devices/capa.sym} 1460 720 0 0 {name=Cw1 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1460 690 0 0 {name=l69 lab=M}
C {devices/lab_pin.sym} 1460 750 0 0 {name=l70 lab=VSS}
T {wire load estimate} 1510 660 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 720 0 0 {name=Cw2 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1880 690 0 0 {name=l71 lab=MB}
C {devices/lab_pin.sym} 1880 750 0 0 {name=l72 lab=VSS}
T {wire load estimate} 1930 660 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=CKB}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=D}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=DB}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=Q}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=QB}
T {dcvsl_dff: DCVSL D flip-flop, master-slave; Q takes D on the fall of CK} -400 -160 0 0 0.3 0.3 {}
T {typed out by xschem/leaves.py: edit the device list there} -400 -120 0 0 0.2 0.2 {}
