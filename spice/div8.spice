.subckt div8 VDD VSS CKP CKN MCQ PD OUT MC5P MC5N
* ripple counter: A toggles on the fall of CKP (Q2 level-shifted), B on A's fall, C on B's fall
XA VDD VSS CKP CKN A AB dcvsl_tff
XB VDD VSS A AB B BB dcvsl_tff
XC VDD VSS B BB C CB dcvsl_tff
* modulus OR and its complement
XOR VDD VSS A AB B BB C CB MCQ MC5P MC5N mc_or
* C retimed on the next Q2 fall, so OUT's edge passes one flop and the driver, not the ripple;
* the driver inverts RB, so OUT rises on RB's fall (NMOS) without waiting for R's PMOS rise
XR VDD VSS CKP CKN C CB R RB dcvsl_dff
XD VDD VSS RB PD OUT outdrv
* wire load estimates on the counter and retime outputs
CwA A VSS 2f
CwAB AB VSS 2f
CwB B VSS 2f
CwBB BB VSS 2f
CwC C VSS 2f
CwCB CB VSS 2f
CwR R VSS 1f
CwRB RB VSS 1f
.ends
