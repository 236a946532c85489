* two cells with their pins in another order than the netlist's
.subckt test_flop CLK D RESET_B VGND VNB VPB
+ VPWR Q
M1 Q D VGND VNB nfet w=1 l=0.15
.ends
.subckt test_buffer A VGND VNB VPB VPWR X
M1 X A VGND VNB nfet w=1 l=0.15
.ends
