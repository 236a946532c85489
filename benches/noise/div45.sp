noise div45: the slave of FF2 at Q2's crossing, Q2 differential noise
* Q2 falls while the slave tracks (CKN high, CKP low, CKP's fall having just flipped the master). The
* clocks are held at the levels they have when Q2 crosses (op_div45.spice, from the chain), and the
* master's outputs M2P and M2N at their common mode there, so the slave is a balanced differential
* stage and Q2 sits at its crossing. Ideal sources give no noise: the master holds its state then,
* its own noise does not time the edge. The load is the real one: lshift, and FF1's and FF3's masters
* inside div45 (the other latches sit where ngspice's operating point puts them: they touch Q2 only
* through their input pairs' gate capacitance).
.include "signoff.spice"
.include "op_div45.spice"
.options sparse

vdd vdd 0 {vdd}
vckp ckp 0 {ckp0}
vckn ckn 0 {ckn0}
vmc5p mc5p 0 {mc5p0}
vmc5n mc5n 0 {mc5n0}
xdiv45 vdd 0 ckp ckn mc5p mc5n q2p q2n div45
* the master's held outputs, balanced (node names of the drawn div45)
vm2p xdiv45.m2p 0 {m2cm0}
vm2n xdiv45.m2n 0 {m2cm0}

* Q2 load: the level shifter, its tail from the chain's VBN, on a supply of its own
vdl vdl 0 {vdd}
vvbn vbn 0 {vbn0}
xlshift vdl 0 q2p q2n vbn 0 lckp lckn lshift

* the .noise reference input, unconnected to the circuit
vin nin 0 dc 0 ac 1
rin nin 0 1k noisy=0

.control
set num_threads=1
op
let q2_dc_mv = (v(q2p) - v(q2n)) * 1e3
echo "op_q2_dc_mv = $&q2_dc_mv"
noise v(q2p, q2n) vin dec 20 1e5 1e11
let onoise_total_uv = onoise_total * 1e6
echo "onoise_total_uv = $&onoise_total_uv"
setplot previous
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata div45_noise.dat onoise_spectrum
echo "noise_done = 1"
.endc
.end
