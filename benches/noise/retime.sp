noise retime: the DCVSL retime flip-flop's slave at RB's fall, RB noise
* RB falls (and OUT rises) when LCKN, the slave's clock, rises: the NMOS stack under RB pulls it down
* against the cross-coupled PMOS whose gate, R, has not risen yet. The master's outputs M and MB, the
* data C and CB, LCKP and R are held at the chain's levels at RB's crossing (op_retime.spice), from
* ideal sources: the master holds its state then, and R, left alone at DC, would rise to VDD through
* its PMOS and leave RB nothing to balance against (RB floats at DC). Two DC sweeps find the level of
* LCKN that puts RB at VDD/2, and the stage is linearised there. vin, the .noise reference, is added
* to LCKN, so that onoise over inoise is the stage's gain from LCKN to RB. The load is the real one:
* the output driver, with OUT's load, and the wires on R and RB.
.include "signoff.spice"
.include "op_retime.spice"
.options sparse

vdd vdd 0 {vdd}
vckp lckp 0 {lckp0}
* LCKN's level, set by the sweeps below, plus the .noise reference
vckn lcknd 0 {lckn0}
eckn lckn 0 vol='v(lcknd) + v(nin)'
.csparam vdd0={vdd}
vc c 0 {c0}
vcb cb 0 {cb0}
xr vdd 0 lckp lckn c cb r rb dcvsl_dff
vm xr.m 0 {m0}
vmb xr.mb 0 {mb0}
vr r 0 {r0}
cwr r 0 1f
cwrb rb 0 1f

* RB load: the output driver and OUT's load, on a supply of its own
vdl vdl 0 {vdd}
xd vdl 0 rb 0 out outdrv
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
dc vckn 0 $&vdd0 5m
meas dc x0 when v(rb)=$&half cross=1
let lo = x0 - 0.01
let hi = x0 + 0.01
dc vckn $&lo $&hi 0.01m
meas dc x1 when v(rb)=$&half cross=1
alter vckn dc = $&x1
op
let rb_mv = v(rb) * 1e3
let r_mv = v(r) * 1e3
let lckn_dc_mv = v(lckn) * 1e3
echo "op_rb_mv = $&rb_mv"
echo "op_r_mv = $&r_mv"
echo "op_lckn_mv = $&lckn_dc_mv"
noise v(rb) vin dec 20 1e5 1e11
let onoise_total_uv = onoise_total * 1e6
echo "onoise_total_uv = $&onoise_total_uv"
setplot previous
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata retime_noise.dat onoise_spectrum inoise_spectrum
echo "noise_done = 1"
.endc
.end
