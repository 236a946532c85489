v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1 lab=X1}
C {devices/lab_pin.sym} 180 0 0 1 {name=l2 lab=AB}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {NAND2(/A,/B) = A+B; pull-ups set the release of MC5P} 250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 30 0 0 {name=l5 lab=X1}
C {devices/lab_pin.sym} 600 0 0 1 {name=l6 lab=BB}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 640 0 0 0 {name=l8 lab=VDD}
T {NAND2 pull-up} 670 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l9 lab=X1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l10 lab=AB}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l11 lab=N1}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l12 lab=VSS}
T {NAND2 series} 1090 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l13 lab=N1}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l14 lab=BB}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l16 lab=VSS}
T {NAND2 series} 1510 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l17 lab=X2}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l18 lab=CB}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l20 lab=VDD}
T {NAND2(/C,MCQ) = C+/MCQ} 1930 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 240 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l21 lab=X2}
C {devices/lab_pin.sym} 180 240 0 1 {name=l22 lab=MCQ}
C {devices/lab_pin.sym} 220 210 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 220 240 0 0 {name=l24 lab=VDD}
T {NAND2 pull-up} 250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 240 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 210 0 0 {name=l25 lab=X2}
C {devices/lab_pin.sym} 600 240 0 1 {name=l26 lab=CB}
C {devices/lab_pin.sym} 640 270 0 0 {name=l27 lab=N2}
C {devices/lab_pin.sym} 640 240 0 0 {name=l28 lab=VSS}
T {/C nearest the output: C is last; wide, /C rises late} 670 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 240 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 0 {name=l29 lab=N2}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l30 lab=MCQ}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l32 lab=VSS}
T {MCQ settled long before} 1090 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 240 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 270 0 0 {name=l33 lab=MC5P}
C {devices/lab_pin.sym} 1440 240 0 1 {name=l34 lab=X2}
C {devices/lab_pin.sym} 1480 210 0 0 {name=l35 lab=N3}
C {devices/lab_pin.sym} 1480 240 0 0 {name=l36 lab=VDD}
T {NOR2 series, X2 (from C) nearest the output; 4 um into 15 fF} 1510 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 240 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 270 0 0 {name=l37 lab=N3}
C {devices/lab_pin.sym} 1860 240 0 1 {name=l38 lab=X1}
C {devices/lab_pin.sym} 1900 210 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1900 240 0 0 {name=l40 lab=VDD}
T {NOR2 series} 1930 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 0 {name=l41 lab=MC5P}
C {devices/lab_pin.sym} 180 480 0 1 {name=l42 lab=X1}
C {devices/lab_pin.sym} 220 510 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 220 480 0 0 {name=l44 lab=VSS}
T {NOR2 pull-down, 1 um: release matched to MC5N rise} 250 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 480 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 450 0 0 {name=l45 lab=MC5P}
C {devices/lab_pin.sym} 600 480 0 1 {name=l46 lab=X2}
C {devices/lab_pin.sym} 640 510 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 640 480 0 0 {name=l48 lab=VSS}
T {NOR2 pull-down} 670 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 480 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l49 lab=Y1}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l50 lab=A}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l51 lab=N4}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l52 lab=VDD}
T {NOR2(A,B)} 1090 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 480 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 510 0 0 {name=l53 lab=N4}
C {devices/lab_pin.sym} 1440 480 0 1 {name=l54 lab=B}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l56 lab=VDD}
T {NOR2 series} 1510 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 480 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 450 0 0 {name=l57 lab=Y1}
C {devices/lab_pin.sym} 1860 480 0 1 {name=l58 lab=A}
C {devices/lab_pin.sym} 1900 510 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l60 lab=VSS}
T {NOR2 pull-down} 1930 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 0 {name=l61 lab=Y1}
C {devices/lab_pin.sym} 180 720 0 1 {name=l62 lab=B}
C {devices/lab_pin.sym} 220 750 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 220 720 0 0 {name=l64 lab=VSS}
T {NOR2 pull-down} 250 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 720 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 750 0 0 {name=l65 lab=Y2}
C {devices/lab_pin.sym} 600 720 0 1 {name=l66 lab=C}
C {devices/lab_pin.sym} 640 690 0 0 {name=l67 lab=N5}
C {devices/lab_pin.sym} 640 720 0 0 {name=l68 lab=VDD}
T {NOR2(C,/MCQ), C nearest the output; 2 um, C falls early} 670 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 720 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l69 lab=N5}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l70 lab=MCQB}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l72 lab=VDD}
T {NOR2 series} 1090 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 720 0 0 {name=M19 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 690 0 0 {name=l73 lab=Y2}
C {devices/lab_pin.sym} 1440 720 0 1 {name=l74 lab=C}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l76 lab=VSS}
T {NOR2 pull-down} 1510 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 720 0 0 {name=M20 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 690 0 0 {name=l77 lab=Y2}
C {devices/lab_pin.sym} 1860 720 0 1 {name=l78 lab=MCQB}
C {devices/lab_pin.sym} 1900 750 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1900 720 0 0 {name=l80 lab=VSS}
T {NOR2 pull-down} 1930 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 990 0 0 {name=l81 lab=MC5N}
C {devices/lab_pin.sym} 180 960 0 1 {name=l82 lab=Y1}
C {devices/lab_pin.sym} 220 930 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 220 960 0 0 {name=l84 lab=VDD}
T {NAND2 pull-up, 2 um: release, A rises late} 250 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 960 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 990 0 0 {name=l85 lab=MC5N}
C {devices/lab_pin.sym} 600 960 0 1 {name=l86 lab=Y2}
C {devices/lab_pin.sym} 640 930 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 640 960 0 0 {name=l88 lab=VDD}
T {NAND2 pull-up} 670 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 960 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l89 lab=MC5N}
C {devices/lab_pin.sym} 1020 960 0 1 {name=l90 lab=Y2}
C {devices/lab_pin.sym} 1060 990 0 0 {name=l91 lab=N6}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l92 lab=VSS}
T {NAND2 series, Y2 (from C) nearest the output; 1 um: assert matched to MC5P rise} 1090 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 960 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 930 0 0 {name=l93 lab=N6}
C {devices/lab_pin.sym} 1440 960 0 1 {name=l94 lab=Y1}
C {devices/lab_pin.sym} 1480 990 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1480 960 0 0 {name=l96 lab=VSS}
T {NAND2 series} 1510 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 960 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 990 0 0 {name=l97 lab=MCQB}
C {devices/lab_pin.sym} 1860 960 0 1 {name=l98 lab=MCQ}
C {devices/lab_pin.sym} 1900 930 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1900 960 0 0 {name=l100 lab=VDD}
T {/MCQ, minimum: MCQ settles a Q2 cycle early} 1930 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l101 lab=MCQB}
C {devices/lab_pin.sym} 180 1200 0 1 {name=l102 lab=MCQ}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l104 lab=VSS}
T {/MCQ} 250 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 1200 0 0 {name=Cw1 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l105 lab=X1}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l106 lab=VSS}
T {wire load estimate} 670 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1200 0 0 {name=Cw2 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 1170 0 0 {name=l107 lab=X2}
C {devices/lab_pin.sym} 1040 1230 0 0 {name=l108 lab=VSS}
T {wire load estimate} 1090 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1460 1200 0 0 {name=Cw3 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1460 1170 0 0 {name=l109 lab=Y1}
C {devices/lab_pin.sym} 1460 1230 0 0 {name=l110 lab=VSS}
T {wire load estimate} 1510 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 1200 0 0 {name=Cw4 value=1f m=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1880 1170 0 0 {name=l111 lab=Y2}
C {devices/lab_pin.sym} 1880 1230 0 0 {name=l112 lab=VSS}
T {wire load estimate} 1930 1140 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=A}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=AB}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=B}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=BB}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=C}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=CB}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=MCQ}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=MC5P}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=MC5N}
T {mc_or: MC5P = NOR2(NAND2(/A,/B), NAND2(/C,MCQ)), MC5N = NAND2(NOR2(A,B), NOR2(C,/MCQ)), both two levels from both DCVSL rails, C on the device nearest the output} -400 -160 0 0 0.3 0.3 {}
T {typed out by xschem/leaves.py: edit the device list there} -400 -120 0 0 0.2 0.2 {}
