noise lshift: the level shifter at LCKN's crossing, LCKN noise
* LCKN rising times the retime flip-flop's slave, hence OUT's rise. Q2 comes from ideal sources at
* the chain's common mode there (op_lshift.spice) behind 2 kohm each, div45's load resistance, kept
* quiet (noisy=0): div45's noise is its own stage. Two DC sweeps find the differential level of Q2
* that puts LCKN at VDD/2, and the stage is linearised there. The load is the real one: toggle A's
* and the retime flip-flop's clock gates, with their states from the chain (.nodeset). vin, the
* .noise reference, is added to Q2's differential level, so that onoise over inoise is the stage's
* gain from Q2 to LCKN.
.include "signoff.spice"
.include "op_lshift.spice"
.options sparse

vdd vdd 0 {vdd}
vvbn vbn 0 {vbn0}

* Q2's differential level, set by the sweeps below, plus the .noise reference
vq2d q2d 0 0
eq2p q2ps 0 vol='{q2cm0} + (v(q2d) + v(nin)) / 2'
eq2n q2ns 0 vol='{q2cm0} - (v(q2d) + v(nin)) / 2'
.csparam vdd0={vdd}
rq2p q2ps q2p 2k noisy=0
rq2n q2ns q2n 2k noisy=0
xlshift vdd 0 q2p q2n vbn 0 lckp lckn lshift

* LCK load: toggle A and the retime flip-flop, on a supply of their own
vdl vdl 0 {vdd}
xa vdl 0 lckp lckn a ab dcvsl_tff
xr vdl 0 lckp lckn c cb r rb dcvsl_dff
vc c 0 {c0}
vcb cb 0 {cb0}
.nodeset v(a)={a0} v(ab)={ab0} v(r)={r0} v(rb)={rb0}

vin nin 0 dc 0 ac 1
rin nin 0 1k noisy=0

.control
set num_threads=1
let half = vdd0 / 2
* the input that puts the output at its crossing: a coarse sweep, then a fine one around it
dc vq2d -0.3 0.3 1m
meas dc x0 when v(lckn)=$&half cross=1
let lo = x0 - 0.002
let hi = x0 + 0.002
dc vq2d $&lo $&hi 0.002m
meas dc x1 when v(lckn)=$&half cross=1
alter vq2d dc = $&x1
op
let lckn_mv = v(lckn) * 1e3
let q2_dc_mv = v(q2d) * 1e3
echo "op_lckn_mv = $&lckn_mv"
echo "op_q2_dc_mv = $&q2_dc_mv"
noise v(lckn) vin dec 20 1e5 1e11
let onoise_total_uv = onoise_total * 1e6
echo "onoise_total_uv = $&onoise_total_uv"
setplot previous
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata lshift_noise.dat onoise_spectrum inoise_spectrum
echo "noise_done = 1"
.endc
.end
