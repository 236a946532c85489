v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=5.73 L=1.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=CT}
C {devices/lab_pin.sym} 180 0 0 1 {name=l3 lab=VSS}
T {150 ohm; three in parallel: 50 ohm from INP to the tap} 250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 0 0 0 {name=R2 W=5.73 L=1.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l4 lab=INP}
C {devices/lab_pin.sym} 620 30 0 0 {name=l5 lab=CT}
C {devices/lab_pin.sym} 600 0 0 1 {name=l6 lab=VSS}
T {150 ohm; three in parallel: 50 ohm from INP to the tap} 670 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=R3 W=5.73 L=1.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l7 lab=INP}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l8 lab=CT}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l9 lab=VSS}
T {150 ohm; three in parallel: 50 ohm from INP to the tap} 1090 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 0 0 0 {name=R4 W=5.73 L=1.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l11 lab=CT}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l12 lab=VSS}
T {150 ohm; three in parallel: 50 ohm from INN to the tap} 1510 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 0 0 0 {name=R5 W=5.73 L=1.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 -30 0 0 {name=l13 lab=INN}
C {devices/lab_pin.sym} 1880 30 0 0 {name=l14 lab=CT}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l15 lab=VSS}
T {150 ohm; three in parallel: 50 ohm from INN to the tap} 1930 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 240 0 0 {name=R6 W=5.73 L=1.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 210 0 0 {name=l16 lab=INN}
C {devices/lab_pin.sym} 200 270 0 0 {name=l17 lab=CT}
C {devices/lab_pin.sym} 180 240 0 1 {name=l18 lab=VSS}
T {150 ohm; three in parallel: 50 ohm from INN to the tap} 250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 240 0 0 {name=C1 W=20 L=20 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 620 210 0 0 {name=l19 lab=CT}
C {devices/lab_pin.sym} 620 270 0 0 {name=l20 lab=VSS}
T {0.8 pF: AC ground at the termination's tap} 670 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 240 0 0 {name=C2 W=20 L=20 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1040 210 0 0 {name=l21 lab=GP}
C {devices/lab_pin.sym} 1040 270 0 0 {name=l22 lab=INP}
T {0.8 pF: 92% to the pair's 70 fF gate} 1090 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 240 0 0 {name=C3 W=20 L=20 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1460 210 0 0 {name=l23 lab=GN}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l24 lab=INN}
T {0.8 pF: 92% to the pair's 70 fF gate} 1510 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 240 0 0 {name=R7 W=0.35 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 210 0 0 {name=l25 lab=GP}
C {devices/lab_pin.sym} 1880 270 0 0 {name=l26 lab=VCMI}
C {devices/lab_pin.sym} 1860 240 0 1 {name=l27 lab=VSS}
T {3.45 kohm: 2.8 ns with C2 (3.2 ns at high res)} 1930 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 480 0 0 {name=R8 W=0.35 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 450 0 0 {name=l28 lab=GN}
C {devices/lab_pin.sym} 200 510 0 0 {name=l29 lab=VCMI}
C {devices/lab_pin.sym} 180 480 0 1 {name=l30 lab=VSS}
T {3.45 kohm: 2.8 ns with C3 (3.2 ns at high res)} 250 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 480 0 0 {name=M1 L=0.15 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 450 0 0 {name=l31 lab=DN}
C {devices/lab_pin.sym} 600 480 0 1 {name=l32 lab=GP}
C {devices/lab_pin.sym} 640 510 0 0 {name=l33 lab=TAIL}
C {devices/lab_pin.sym} 640 480 0 0 {name=l34 lab=VSS}
T {pair: 0.65 mA at 16 uA/um, gm 7 mS} 670 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=M2 L=0.15 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l35 lab=DP}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l36 lab=GN}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l37 lab=TAIL}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l38 lab=VSS}
T {pair: 0.65 mA at 16 uA/um, gm 7 mS} 1090 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 480 0 0 {name=M3 L=0.5 W=130 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 1440 480 0 1 {name=l40 lab=VBN}
C {devices/lab_pin.sym} 1480 510 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l42 lab=VSS}
T {tail 1.3 mA at 10 uA/um} 1510 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 480 0 0 {name=R9 W=2.85 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1880 510 0 0 {name=l44 lab=DP}
C {devices/lab_pin.sym} 1860 480 0 1 {name=l45 lab=VSS}
T {770 ohm load: gain 3 with the pair, limits near 1.1 Vppd} 1930 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 720 0 0 {name=R10 W=2.85 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 690 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 200 750 0 0 {name=l47 lab=DN}
C {devices/lab_pin.sym} 180 720 0 1 {name=l48 lab=VSS}
T {770 ohm load: gain 3 with the pair, limits near 1.1 Vppd} 250 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 720 0 0 {name=C4 W=16 L=16 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 620 690 0 0 {name=l49 lab=CKP}
C {devices/lab_pin.sym} 620 750 0 0 {name=l50 lab=DP}
T {0.52 pF: 92% onto 45 fF of clock gates} 670 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 720 0 0 {name=C5 W=16 L=16 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 1040 690 0 0 {name=l51 lab=CKN}
C {devices/lab_pin.sym} 1040 750 0 0 {name=l52 lab=DN}
T {0.52 pF: 92% onto 45 fF of clock gates} 1090 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 720 0 0 {name=R11 W=0.35 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 690 0 0 {name=l53 lab=CKP}
C {devices/lab_pin.sym} 1460 750 0 0 {name=l54 lab=VBCK}
C {devices/lab_pin.sym} 1440 720 0 1 {name=l55 lab=VSS}
T {5.1 kohm: 2.7 ns with C4 (3.1 ns at high res)} 1510 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1880 720 0 0 {name=R12 W=0.35 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 690 0 0 {name=l56 lab=CKN}
C {devices/lab_pin.sym} 1880 750 0 0 {name=l57 lab=VBCK}
C {devices/lab_pin.sym} 1860 720 0 1 {name=l58 lab=VSS}
T {5.1 kohm: 2.7 ns with C5 (3.1 ns at high res)} 1930 660 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 960 0 0 {name=Cw1 value=15f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 930 0 0 {name=l59 lab=DP}
C {devices/lab_pin.sym} 200 990 0 0 {name=l60 lab=VSS}
T {wire load estimate, with C4 bottom plate} 250 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 960 0 0 {name=Cw2 value=15f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 930 0 0 {name=l61 lab=DN}
C {devices/lab_pin.sym} 620 990 0 0 {name=l62 lab=VSS}
T {wire load estimate, with C5 bottom plate} 670 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 960 0 0 {name=Cw3 value=3f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 930 0 0 {name=l63 lab=GP}
C {devices/lab_pin.sym} 1040 990 0 0 {name=l64 lab=VSS}
T {wire load estimate} 1090 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1460 960 0 0 {name=Cw4 value=3f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1460 930 0 0 {name=l65 lab=GN}
C {devices/lab_pin.sym} 1460 990 0 0 {name=l66 lab=VSS}
T {wire load estimate} 1510 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 960 0 0 {name=Cw5 value=5f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1880 930 0 0 {name=l67 lab=TAIL}
C {devices/lab_pin.sym} 1880 990 0 0 {name=l68 lab=VSS}
T {wire load estimate} 1930 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1200 0 0 {name=Cw6 value=5f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l69 lab=CT}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l70 lab=VSS}
T {wire load estimate} 250 1140 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=VBCK}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=VCMI}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=CKP}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=CKN}
T {inbuf: 100 ohm termination, AC-coupled limiting NMOS pair, AC-coupled onto the clock gates at VBCK} -400 -160 0 0 0.3 0.3 {}
T {typed out by xschem/leaves.py: edit the device list there} -400 -120 0 0 0.2 0.2 {}
