noise inbuf: the input buffer with its termination and bias, CK differential noise at the crossing
* The buffer is linear and symmetric: its quiescent point, inputs balanced, is the operating point
* at CK's crossing. The load is the real one, the drawn div45 (its clock pairs), on a supply of its own.
* The source's 2 x 50 ohm are the VCO's and carry no noise here (noisy=0): the figure is the IP's own.
* No KLU (.noise gives nothing with it). signoff.spice: the corner's models and the run's cells.
.include "signoff.spice"
.options sparse

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias vdd 0 iref 0 vbn vbck vcmi hold bias

* the VCO's source impedance, quiet; vin is the .noise reference input
vin sp 0 dc 0 ac 1
rsp sp inp 50 noisy=0
rsn 0 inn 50 noisy=0
xinbuf vdd 0 inp inn vbn vbck vcmi 0 ckp ckn inbuf

* CK load: div45 dividing by 4 (MC5 low), its own supply
vdl vdl 0 {vdd}
vmc5n mc5n 0 {vdd}
xload vdl 0 ckp ckn 0 mc5n q2p q2n div45

.control
set num_threads=1
op
let ck_dc_mv = (v(ckp) - v(ckn)) * 1e3
let ck_cm = (v(ckp) + v(ckn)) / 2
echo "op_ck_dc_mv = $&ck_dc_mv"
echo "op_ck_cm = $&ck_cm"
noise v(ckp, ckn) vin dec 20 1e5 1e11
let onoise_total_uv = onoise_total * 1e6
echo "onoise_total_uv = $&onoise_total_uv"
setplot previous
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata inbuf_noise.dat onoise_spectrum
echo "noise_done = 1"
.endc
.end
