* no capacitor at all
X1 QP QN T VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
