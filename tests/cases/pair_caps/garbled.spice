* a capacitor whose value is no number
C0 QP VSS 2e-15
C1 QN VSS two
