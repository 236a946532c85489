.subckt div45 VDD VSS CKP CKN MC5P MC5N Q2P Q2N
* the masters are transparent while CKP is high, so every flip-flop switches on CKP falling
* FF1: D1 = NOR(Q2, Q3) merged into the master
Xm1 VDD VSS CKP CKN Q2P Q2N Q3P Q3N M1P M1N mcml_latch_nor
Xs1 VDD VSS CKN CKP M1P M1N Q1P Q1N mcml_latch
* FF2: D2 = Q1; its slave drives Q2 (output, lshift and the FF1/FF3 masters)
Xm2 VDD VSS CKP CKN Q1P Q1N M2P M2N mcml_latch
Xs2 VDD VSS CKN CKP M2P M2N Q2P Q2N mcml_latch
* FF3: D3 = AND(Q2, MC5) merged into the master, MC5 pair above the Q2 pair
* MC5 high at the edge that leaves Q1Q2 = 01 sets Q3 and adds one input cycle
Xm3 VDD VSS CKP CKN Q2P Q2N MC5P MC5N M3P M3N mcml_latch_and
Xs3 VDD VSS CKN CKP M3P M3N Q3P Q3N mcml_latch
.ends div45
