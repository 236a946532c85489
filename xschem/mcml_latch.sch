v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MCS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=S1}
C {devices/lab_pin.sym} 180 0 0 1 {name=l2 lab=CKP}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {sensing clock device: 50 uA quiescent; small, so self-oscillation x4 sits at 3.2-3.8 GHz} 250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MS1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l5 lab=QN}
C {devices/lab_pin.sym} 600 0 0 1 {name=l6 lab=DP}
C {devices/lab_pin.sym} 640 30 0 0 {name=l7 lab=S1}
C {devices/lab_pin.sym} 640 0 0 0 {name=l8 lab=VSS}
T {sensing pair: switches on a 0.45 V swing} 670 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MS2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l9 lab=QP}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l10 lab=DN}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l11 lab=S1}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l12 lab=VSS}
T {sensing pair, as MS1} 1090 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=MCH L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l13 lab=S2}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l14 lab=CKN}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l16 lab=VSS}
T {hold clock device: 100 uA quiescent, twice the sensing side so a 300 mVppd CK still latches} 1510 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=MH1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l17 lab=QN}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l18 lab=QP}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l19 lab=S2}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l20 lab=VSS}
T {latch pair: strong regeneration at the hold current (sensitivity at 2.0-2.6 GHz)} 1930 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MH2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 0 {name=l21 lab=QP}
C {devices/lab_pin.sym} 180 240 0 1 {name=l22 lab=QN}
C {devices/lab_pin.sym} 220 270 0 0 {name=l23 lab=S2}
C {devices/lab_pin.sym} 220 240 0 0 {name=l24 lab=VSS}
T {latch pair, as MH1} 250 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 240 0 0 {name=Cw3 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 210 0 0 {name=l25 lab=S2}
C {devices/lab_pin.sym} 620 270 0 0 {name=l26 lab=VSS}
T {wire load estimate} 670 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 240 0 0 {name=RP W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 210 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1040 270 0 0 {name=l28 lab=QP}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l29 lab=VSS}
T {load, about 2 kohm: 0.41 V swing at 700 mVppd CK, 0.32 V at 300} 1090 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 240 0 0 {name=RN W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 210 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l31 lab=QN}
C {devices/lab_pin.sym} 1440 240 0 1 {name=l32 lab=VSS}
T {load, as RP} 1510 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 240 0 0 {name=Cw1 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1880 210 0 0 {name=l33 lab=QP}
C {devices/lab_pin.sym} 1880 270 0 0 {name=l34 lab=VSS}
T {wire load estimate} 1930 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 480 0 0 {name=Cw2 value=2f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 450 0 0 {name=l35 lab=QN}
C {devices/lab_pin.sym} 200 510 0 0 {name=l36 lab=VSS}
T {wire load estimate} 250 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 480 0 0 {name=Cw4 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 450 0 0 {name=l37 lab=S1}
C {devices/lab_pin.sym} 620 510 0 0 {name=l38 lab=VSS}
T {wire load estimate} 670 420 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=CKP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=CKN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=DP}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=DN}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=QP}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=QN}
T {mcml_latch: tailless MCML D latch, transparent while CKP is high} -400 -160 0 0 0.3 0.3 {}
T {typed out by xschem/leaves.py: edit the device list there} -400 -120 0 0 0.2 0.2 {}
