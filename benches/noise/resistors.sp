noise resistors: the poly resistors make their thermal noise in .noise
* One side of the input termination (three res_high_po W=5.73 L=1.36 in parallel, as in inbuf) and one
* MCML load (res_high_po W=0.69 L=3.5, as in div45's latches), each alone between a node and ground.
* Each resistance is read from its DC drop at 1 uA, and its noise density at 1 MHz is printed; the
* bench's script divides it by sqrt(4kTR) at the corner's temperature: near 1, the kit's resistor
* makes its noise.
.include "signoff.spice"
.options sparse

* termination side
it 0 t dc 1u
xt1 t 0 0 sky130_fd_pr__res_high_po W=5.73 L=1.36
xt2 t 0 0 sky130_fd_pr__res_high_po W=5.73 L=1.36
xt3 t 0 0 sky130_fd_pr__res_high_po W=5.73 L=1.36
* MCML load
il 0 l dc 1u
xl l 0 0 sky130_fd_pr__res_high_po W=0.69 L=3.5

vin nin 0 dc 0 ac 1
rin nin 0 1k noisy=0

.control
set num_threads=1
op
let r_term_ohm = v(t) / 1u
let r_load_ohm = v(l) / 1u
echo "r_term_ohm = $&r_term_ohm"
echo "r_load_ohm = $&r_load_ohm"
noise v(t) vin lin 3 1e6 3e6
setplot noise1
let en_term_nv = onoise_spectrum[0] * 1e9
echo "en_term_nv = $&en_term_nv"
noise v(l) vin lin 3 1e6 3e6
setplot noise3
let en_load_nv = onoise_spectrum[0] * 1e9
echo "en_load_nv = $&en_load_nv"
echo "noise_done = 1"
.endc
.end
