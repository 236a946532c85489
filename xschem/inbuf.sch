v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inbuf: 100 ohm termination, AC-coupled limiting NMOS pair, AC-coupled onto the clock gates at VBCK;
the loads hang from VDDI, fed by MS (in triode) beside R13 and held by MD, so a rail step reaches the clock bias through a 4.4 to 6.4 ns pole} -1300 -820 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1300 -640 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1300 460 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -1300 -160 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -1300 40 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -1300 320 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} -1300 400 0 0 {name=p6 lab=VBCK}
C {devices/ipin.sym} -1300 110 0 0 {name=p7 lab=VCMI}
C {devices/opin.sym} 1200 -280 0 0 {name=p8 lab=CKP}
C {devices/opin.sym} 1200 -40 0 0 {name=p9 lab=CKN}
N -1300 -640 1200 -640 {lab=VDD}
N -1300 460 1200 460 {lab=VSS}
T {R1, R2, R3: 150 ohm each; three in parallel: 50 ohm from INP to the tap} -1180 -250 0 0 0.2 0.2 {}
T {R4, R5, R6: 150 ohm each; three in parallel: 50 ohm from INN to the tap} -1180 70 0 0 0.2 0.2 {}
N -1300 -160 -1180 -160 {lab=INP}
N -1180 -160 -1000 -160 {lab=INP}
N -1000 -160 -820 -160 {lab=INP}
N -820 -160 -340 -160 {lab=INP}
N -1180 -60 -1000 -60 {}
N -1000 -60 -820 -60 {}
N -820 -60 -660 -60 {}
N -660 -60 -520 -60 {}
N -1300 40 -1180 40 {lab=INN}
N -1180 40 -1000 40 {lab=INN}
N -1000 40 -820 40 {lab=INN}
C {sky130_fd_pr/res_high_po.sym} -1180 -110 0 0 {name=R1 W=5.73 L=1.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1200 -110 0 0 {name=l1 lab=VSS}
N -1180 -160 -1180 -140 {lab=INP}
N -1180 -80 -1180 -60 {}
C {sky130_fd_pr/res_high_po.sym} -1000 -110 0 0 {name=R2 W=5.73 L=1.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1020 -110 0 0 {name=l2 lab=VSS}
N -1000 -160 -1000 -140 {lab=INP}
N -1000 -80 -1000 -60 {}
C {sky130_fd_pr/res_high_po.sym} -820 -110 0 0 {name=R3 W=5.73 L=1.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -840 -110 0 0 {name=l3 lab=VSS}
N -820 -160 -820 -140 {lab=INP}
N -820 -80 -820 -60 {}
C {sky130_fd_pr/res_high_po.sym} -1180 -10 2 1 {name=R4 W=5.73 L=1.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1200 -10 0 0 {name=l4 lab=VSS}
N -1180 -60 -1180 -40 {}
N -1180 20 -1180 40 {lab=INN}
C {sky130_fd_pr/res_high_po.sym} -1000 -10 2 1 {name=R5 W=5.73 L=1.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1020 -10 0 0 {name=l5 lab=VSS}
N -1000 -60 -1000 -40 {}
N -1000 20 -1000 40 {lab=INN}
C {sky130_fd_pr/res_high_po.sym} -820 -10 2 1 {name=R6 W=5.73 L=1.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -840 -10 0 0 {name=l6 lab=VSS}
N -820 -60 -820 -40 {}
N -820 20 -820 40 {lab=INN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -520 -30 0 0 {name=C1 W=20 L=20 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} -520 0 0 0 {name=l7 lab=VSS}
T {0.8 pF: AC ground
at the termination's tap} -505 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -340 170 2 1 {name=C2 W=20 L=20 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {0.8 pF: 92% to the
pair's 70 fF gate} -320 70 0 0 0.2 0.2 {}
N -340 -160 -340 140 {lab=INP}
N -500 200 -340 200 {}
N -340 200 -260 200 {}
N -260 200 -180 200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 170 2 0 {name=C3 W=20 L=20 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {devices/lab_pin.sym} 340 110 0 0 {name=l8 lab=INN}
T {0.8 pF: 92% to the
pair's 70 fF gate} 360 240 0 0 0.2 0.2 {}
N 340 140 340 110 {lab=INN}
N 180 200 260 200 {}
N 260 200 340 200 {}
N 340 200 500 200 {}
C {sky130_fd_pr/res_high_po.sym} -500 140 2 1 {name=R7 W=0.35 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -520 140 0 0 {name=l9 lab=VSS}
T {3.45 kohm: 2.8 ns with C2
(3.2 ns at high res)} -720 140 0 0 0.2 0.2 {}
N -500 170 -500 200 {}
N -1300 110 -500 110 {lab=VCMI}
C {sky130_fd_pr/res_high_po.sym} 500 140 2 0 {name=R8 W=0.35 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 140 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 500 110 0 1 {name=l11 lab=VCMI}
T {3.45 kohm: 2.8 ns with C3
(3.2 ns at high res)} 580 160 0 0 0.2 0.2 {}
N 500 170 500 200 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 200 0 0 {name=M1 L=0.15 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pair: 0.65 mA
at 16 uA/um,
gm 7 mS} -125 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 1 {name=M2 L=0.15 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pair: 0.65 mA
at 16 uA/um,
gm 7 mS} 60 95 0 0 0.2 0.2 {}
N -140 200 0 200 {lab=VSS}
N 0 200 140 200 {lab=VSS}
N 0 200 0 240 {lab=VSS}
C {devices/lab_pin.sym} 0 240 0 1 {name=l12 lab=VSS}
N -140 230 -140 260 {}
N -140 260 0 260 {}
N 0 260 100 260 {}
N 100 260 140 260 {}
N 140 260 140 230 {}
N 0 260 0 290 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 320 0 0 {name=M3 L=0.5 W=130 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail 1.3 mA
at 10 uA/um} -220 345 0 0 0.2 0.2 {}
N 0 350 0 460 {lab=VSS}
N 0 320 7.5 320 {lab=VSS}
N 7.5 320 7.5 350 {lab=VSS}
N 7.5 350 0 350 {lab=VSS}
N -1300 320 -40 320 {lab=VBN}
C {sky130_fd_pr/res_high_po.sym} 140 -300 0 1 {name=R9 W=2.85 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -300 0 1 {name=l13 lab=VSS}
T {770 ohm load: gain 3
with the pair, limits
near 1.1 Vppd} 220 -330 0 0 0.2 0.2 {}
N 140 -330 140 -400 {lab=VDDI}
N 140 -270 140 -200 {}
N 140 -200 140 -180 {}
N 140 -180 140 170 {}
C {sky130_fd_pr/res_high_po.sym} -140 -300 0 0 {name=R10 W=2.85 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 -300 0 0 {name=l14 lab=VSS}
T {770 ohm load: gain 3
with the pair, limits
near 1.1 Vppd} -420 -330 0 0 0.2 0.2 {}
N -140 -330 -140 -400 {lab=VDDI}
N -140 -270 -140 -180 {}
N -140 -180 -140 60 {}
N -140 60 -140 170 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -230 0 0 {name=C4 W=16 L=16 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {0.52 pF: 92% onto 45 fF of clock gates} 660 -330 0 0 0.2 0.2 {}
N 140 -200 640 -200 {}
N 640 -260 640 -280 {lab=CKP}
N 640 -280 860 -280 {lab=CKP}
N 860 -280 1200 -280 {lab=CKP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 30 0 0 {name=C5 W=16 L=16 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {0.52 pF: 92% onto
45 fF of clock gates} 660 -100 0 0 0.2 0.2 {}
N -140 60 640 60 {}
N 640 0 640 -40 {lab=CKN}
N 640 -40 860 -40 {lab=CKN}
N 860 -40 1200 -40 {lab=CKN}
C {sky130_fd_pr/res_high_po.sym} 860 -230 0 0 {name=R11 W=0.35 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -230 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l16 lab=VBCK}
T {5.1 kohm: 2.7 ns with C4
(3.1 ns at high res)} 960 -250 0 0 0.2 0.2 {}
N 860 -280 860 -260 {lab=CKP}
C {sky130_fd_pr/res_high_po.sym} 860 10 0 0 {name=R12 W=0.35 L=4.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 10 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 860 40 0 0 {name=l18 lab=VBCK}
T {5.1 kohm: 2.7 ns with C5
(3.1 ns at high res)} 960 -10 0 0 0.2 0.2 {}
N 860 -40 860 -20 {lab=CKN}
N -140 -400 140 -400 {lab=VDDI}
N 140 -400 520 -400 {lab=VDDI}
N 520 -400 700 -400 {lab=VDDI}
N 700 -400 780 -400 {lab=VDDI}
N 780 -400 840 -400 {lab=VDDI}
C {sky130_fd_pr/pfet_01v8.sym} -420 -560 0 0 {name=MB L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PMOS diode, 50 uA} -380 -600 0 0 0.2 0.2 {}
N -400 -590 -400 -640 {lab=VDD}
N -400 -560 -392.5 -560 {lab=VDD}
N -392.5 -560 -392.5 -590 {lab=VDD}
N -392.5 -590 -400 -590 {lab=VDD}
N -440 -560 -460 -560 {lab=VBP}
N -460 -560 -460 -500 {lab=VBP}
N -460 -500 -400 -500 {lab=VBP}
N -400 -530 -400 -500 {lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} -420 -440 0 0 {name=MN L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {50 uA from VBN at 10 uA/um} -380 -450 0 0 0.2 0.2 {}
N -400 -500 -400 -470 {lab=VBP}
C {devices/lab_pin.sym} -440 -440 0 0 {name=l24 lab=VBN}
C {devices/lab_pin.sym} -400 -410 0 1 {name=l25 lab=VSS}
N -400 -440 -392.5 -440 {lab=VSS}
N -392.5 -440 -392.5 -410 {lab=VSS}
N -392.5 -410 -400 -410 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -560 -560 2 0 {name=C6 W=20 L=20 MF=1 spiceprefix=X model=cap_mim_m3_1}
T {0.8 pF: VBP follows the rail,
so MS's Vsg holds
through a step} -760 -580 0 0 0.2 0.2 {}
N -560 -590 -560 -640 {lab=VDD}
N -560 -530 -560 -500 {lab=VBP}
N -560 -500 -460 -500 {lab=VBP}
N -400 -500 480 -500 {lab=VBP}
N 480 -500 480 -560 {lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 500 -560 0 0 {name=MS L=0.5 W=168 nf=21 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {21 x MB, sized as a 1.05 mA source, but in triode
at every corner (Vsd 0.13 to 0.17 V, Vdsat 0.23 to
0.29 V, inbuf_supply): 52 to 59% of the pair's 1.3 mA} 540 -620 0 0 0.2 0.2 {}
N 520 -590 520 -640 {lab=VDD}
N 520 -560 527.5 -560 {lab=VDD}
N 527.5 -560 527.5 -590 {lab=VDD}
N 527.5 -590 520 -590 {lab=VDD}
N 520 -530 520 -400 {lab=VDDI}
C {sky130_fd_pr/res_high_po.sym} 700 -520 0 0 {name=R13 W=5.73 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 -520 0 0 {name=l26 lab=VSS}
T {300 ohm: the other 41 to 48%; with MS and
MD, VDD to VDDI has one pole at 25 to 36 MHz
(4.4 to 6.4 ns, inbuf_supply), not 10 ns} 560 -470 0 0 0.2 0.2 {}
N 700 -550 700 -640 {lab=VDD}
N 700 -490 700 -400 {lab=VDDI}
C {sky130_fd_pr/nfet_01v8.sym} 880 -480 0 0 {name=MD L=10 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {32 pF gate decap on the
loads' rail VDDI (7.9 fF/um2)} 1000 -560 0 0 0.2 0.2 {}
N 860 -480 840 -480 {lab=VDDI}
N 840 -480 840 -400 {lab=VDDI}
C {devices/lab_pin.sym} 900 -510 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 900 -450 0 1 {name=l29 lab=VSS}
N 900 -480 907.5 -480 {lab=VSS}
N 907.5 -480 907.5 -450 {lab=VSS}
N 907.5 -450 900 -450 {lab=VSS}
C {devices/ipin.sym} 1400 -700 0 0 {name=p10 lab=PD}
T {POWER-DOWN (PD high)} 1400 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -560 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -590 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 1580 -560 0 0 {name=l202 lab=PD}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l203 lab=PDB}
N 1620 -560 1640 -560 {lab=VDD}
C {devices/lab_pin.sym} 1640 -560 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l205 lab=PDB}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l206 lab=PD}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l207 lab=VSS}
N 1620 -400 1640 -400 {lab=VSS}
C {devices/lab_pin.sym} 1640 -400 0 1 {name=l208 lab=VSS}
T {PD inverter} 1680 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -560 0 0 {name=MPB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -590 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 1880 -560 0 0 {name=l210 lab=PDB}
C {devices/lab_pin.sym} 1920 -530 0 1 {name=l211 lab=VBP}
N 1920 -560 1940 -560 {lab=VDD}
C {devices/lab_pin.sym} 1940 -560 0 1 {name=l212 lab=VDD}
T {MS's gate to VDD in PD: MS off,
the VDDI source is off (with VBN
clamped, MB alone leaves it a
threshold under VDD, MS leaking)} 1960 -640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -460 -500 0 0 {name=l30 lab=VBP}
C {devices/lab_pin.sym} 840 -400 0 1 {name=l31 lab=VDDI}
C {devices/lab_pin.sym} 140 -200 0 1 {name=l32 lab=DP}
C {devices/lab_pin.sym} -140 -200 0 0 {name=l33 lab=DN}
C {devices/lab_pin.sym} -340 200 0 0 {name=l34 lab=GP}
C {devices/lab_pin.sym} 340 200 0 1 {name=l35 lab=GN}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -560 0 0 {name=MPV L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -590 0 1 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 2180 -560 0 0 {name=l242 lab=PDB}
C {devices/lab_pin.sym} 2220 -530 0 1 {name=l243 lab=VDDI}
N 2220 -560 2240 -560 {lab=VDD}
C {devices/lab_pin.sym} 2240 -560 0 1 {name=l244 lab=VDD}
T {VDDI to VDD in PD: 20 um, some 30 ohm
against MD's 30 pF, so VDDI reaches the
rail in about 1 ns and the power-down
current settles at once, not in R13's 10 ns steps} 2260 -640 0 0 0.2 0.2 {}
