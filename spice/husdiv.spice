* the benches include div45.spice and div8.spice ahead of this file
.subckt husdiv VDD VSS INP INN IREF MC RSTN OUT

* BIAS AND INPUT
xbias VDD VSS IREF vbn vbck vcmi bias
xinbuf VDD VSS INP INN vbn vbck vcmi ckp ckn inbuf

* MCML DIVIDE-BY-4/5
xdiv45 VDD VSS ckp ckn mc5p mc5n q2p q2n div45

* CMOS DIVIDE-BY-8 WITH MODULUS FEEDBACK
xlshift VDD VSS q2p q2n vbn lckp lckn lshift
xdiv8 VDD VSS lckp lckn mcq OUT mc5p mc5n div8
* wire load estimate: MC5P and MC5N run from div8's OR back to div45's FF3 master
CwMC5P mc5p VSS 10f
CwMC5N mc5n VSS 10f

* MODULUS REGISTER
* the routed netlist of rtl/husdiv_mc.sv (kit cells, build/husdiv_mc.spice); clocked by OUT,
* cleared by RSTN
xmcreg VDD VSS OUT RSTN MC mcq husdiv_mc

.ends husdiv
