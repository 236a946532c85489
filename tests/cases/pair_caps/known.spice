* a pair with known loads: QP 2 fF to ground and 1 fF to QN, QN 3 fF to ground (one part written
* with a unit suffix); QP's total 3 fF, QN's 4 fF, between them 1 fF, the halves 33.3% apart
.subckt known VSS QP QN T
X1 QP QN T VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 QP VSS 2e-15
C1 QN QP 1e-15
C2 QN VSS 2f
C3 VSS QN 1.0e-15
C4 T VSS 5e-15
.ends
