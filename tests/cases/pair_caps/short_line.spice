* a capacitor with one net
C0 QP VSS 2e-15
C1 QN
