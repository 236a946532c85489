* the benches include div45.spice and div8.spice ahead of this file
.subckt husdiv VDD VSS INP INN IREF MC RSTN PD OUT

* POWER-DOWN
* PD is taken on the fall of OUT, so the IP stops with OUT low and its period whole; its fall
* (waking) passes at once through the flop's reset. pdq clamps the bias, turns off the buffer's
* VDDI source and holds OUT low; the bias's HOLD holds the level shifter's outputs (the counters'
* clock) still in power-down and for about 45 ns after waking, until div45 is running again
xpdsync OUT PD PD VSS VSS VDD VDD pdq sky130_fd_sc_hd__dfrtn_1

* BIAS AND INPUT
xbias VDD VSS IREF pdq vbn vbck vcmi hold bias
xinbuf VDD VSS INP INN vbn vbck vcmi pdq ckp ckn inbuf

* MCML DIVIDE-BY-4/5
xdiv45 VDD VSS ckp ckn mc5p mc5n q2p q2n div45

* CMOS DIVIDE-BY-8 WITH MODULUS FEEDBACK
xlshift VDD VSS q2p q2n vbn hold lckp lckn lshift
xdiv8 VDD VSS lckp lckn mcq pdq OUT mc5p mc5n div8
* wire load estimate: MC5P and MC5N run from div8's OR back to div45's FF3 master
CwMC5P mc5p VSS 10f
CwMC5N mc5n VSS 10f

* MODULUS REGISTER
* the routed netlist of rtl/husdiv_mc.sv (kit cells, build/husdiv_mc.spice); clocked by OUT,
* cleared by RSTN
xmcreg VDD VSS OUT RSTN MC mcq husdiv_mc

.ends husdiv
