noise outdrv: the output driver at OUT's rise, OUT noise
* OUT rises when RB falls. Two DC sweeps find the level of RB that puts OUT at VDD/2, and the driver
* is linearised there; vin, the .noise reference, is added to RB, so that onoise over inoise is the
* driver's gain. RB comes from an ideal source: the retime flip-flop is its own
* stage. The load is the real one: the modulus register's clock pin inside the IP, three counter clock
* pins and their wire, as in the divide bench.
.include "signoff.spice"
.options sparse

vdd vdd 0 {vdd}
* RB's level, set by the sweeps below, plus the .noise reference
vrbd rbd 0 {vdd / 2}
erb rb 0 vol='v(rbd) + v(nin)'
.csparam vdd0={vdd}
xd vdd 0 rb 0 out outdrv

vdl vdl 0 {vdd}
xmcreg out 0 vdl 0 0 vdl vdl mcq sky130_fd_sc_hd__dfrtp_1
xload1 out 0 0 0 vdl vdl lq1 sky130_fd_sc_hd__dfxtp_1
xload2 out 0 0 0 vdl vdl lq2 sky130_fd_sc_hd__dfxtp_1
xload3 out 0 0 0 vdl vdl lq3 sky130_fd_sc_hd__dfxtp_1
cwire out 0 20f

vin nin 0 dc 0 ac 1
rin nin 0 1k noisy=0

.control
set num_threads=1
let half = vdd0 / 2
* the input that puts the output at its crossing: a coarse sweep, then a fine one around it
dc vrbd 0 $&vdd0 5m
meas dc x0 when v(out)=$&half cross=1
let lo = x0 - 0.01
let hi = x0 + 0.01
dc vrbd $&lo $&hi 0.01m
meas dc x1 when v(out)=$&half cross=1
alter vrbd dc = $&x1
op
let out_mv = v(out) * 1e3
let rb_dc_mv = v(rb) * 1e3
echo "op_out_mv = $&out_mv"
echo "op_rb_mv = $&rb_dc_mv"
noise v(out) vin dec 20 1e5 1e11
let onoise_total_uv = onoise_total * 1e6
echo "onoise_total_uv = $&onoise_total_uv"
setplot previous
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata outdrv_noise.dat onoise_spectrum inoise_spectrum
echo "noise_done = 1"
.endc
.end
