noise calibrate: the chain with a seeded noise source at the level shifter's input, for the rule's calibration
* The circuit of chain.sp (the whole IP dividing by 32 at 2.6 GHz, 400 mVppd, OUT's load), with
* husdiv_cal in place of husdiv: the same IP with a voltage source in series with each line of Q2
* between div45 and the level shifter (husdiv_cal.spice, written by calibrate.py from
* spice/husdiv.spice). The source is kcal times a seeded PWL of unit variance (calsrc.spice, written
* by calibrate.py), split half on each line, so that the level shifter's differential input gets
* kcal * v(nsrc) more than div45 gives. calibrate.py runs this deck twice with the same PWL, kcal = 0
* (noiseless: the same breakpoints, so the same step control) and kcal sized from .noise, and
* compares OUT's rises. signoff.spice: the corner's models, the cells of the run, the kit's standard
* cells and the levels (from the noise bench's run folder); params.spice: fin, ain, t_stop, kcal.
.include "signoff.spice"
.include "husdiv_cal.spice"
.include "params.spice"
.include "calsrc.spice"

* SUPPLIES: the OUT load has a source of its own
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* INPUT: EMF 2*ain differential behind 2 x 50 ohm, so that a matched load receives ain
vsp sp 0 sin(0 {ain/2} {fin} 0 0 0)
vsn sn 0 sin(0 {ain/2} {fin} 0 0 180)
rsp sp inp 50
rsn sn inn 50
iref vdd iref 50u

* PRESCALER: RSTN low clears the modulus register, so MCQ = 0 and it divides by 32
vrstn rstn 0 0
vmc mc 0 0
xdut vdd 0 inp inn iref mc rstn 0 out nsrc husdiv_cal

* OUT LOAD: three counter clock pins and their wire, as in the divide bench
xload1 out 0 0 0 vbench vbench lq1 sky130_fd_sc_hd__dfxtp_1
xload2 out 0 0 0 vbench vbench lq2 sky130_fd_sc_hd__dfxtp_1
xload3 out 0 0 0 vbench vbench lq3 sky130_fd_sc_hd__dfxtp_1
cwire out 0 20f

* DEFINED START, as in chain.sp
.ic v(xdut.xdiv45.q1p)={vdd-0.45} v(xdut.xdiv45.q1n)={vdd}
+ v(xdut.q2p)={vdd-0.45} v(xdut.q2n)={vdd}
+ v(xdut.xdiv45.q3p)={vdd-0.45} v(xdut.xdiv45.q3n)={vdd}
+ v(xdut.xdiv45.m1p)={vdd} v(xdut.xdiv45.m1n)={vdd-0.45}
+ v(xdut.xdiv45.m2p)={vdd-0.45} v(xdut.xdiv45.m2n)={vdd}
+ v(xdut.xdiv45.m3p)={vdd-0.45} v(xdut.xdiv45.m3n)={vdd}
+ v(xdut.xdiv8.a)={vdd} v(xdut.xdiv8.ab)=0 v(xdut.xdiv8.xa.m)={vdd} v(xdut.xdiv8.xa.mb)=0
+ v(xdut.xdiv8.b)={vdd} v(xdut.xdiv8.bb)=0 v(xdut.xdiv8.xb.m)=0 v(xdut.xdiv8.xb.mb)={vdd}
+ v(xdut.xdiv8.c)=0 v(xdut.xdiv8.cb)={vdd} v(xdut.xdiv8.xc.m)={vdd} v(xdut.xdiv8.xc.mb)=0
+ v(xdut.xdiv8.r)=0 v(xdut.xdiv8.rb)={vdd} v(xdut.xdiv8.xr.m)=0 v(xdut.xdiv8.xr.mb)={vdd}

* 1 ps steps at most, as in chain.sp; only the nodes that the comparison reads are saved
.save v(xdut.ckp) v(xdut.ckn) v(xdut.q2p) v(xdut.q2n) v(xdut.q2pl) v(xdut.q2nl) v(xdut.lckn)
+ v(xdut.xdiv8.rb) v(out) v(nsrc)
.tran 1p {t_stop} 0 1p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
let ckp = v(xdut.ckp)
let ckn = v(xdut.ckn)
let q2p = v(xdut.q2p)
let q2n = v(xdut.q2n)
let q2pl = v(xdut.q2pl)
let q2nl = v(xdut.q2nl)
let lckn = v(xdut.lckn)
let rb = v(xdut.xdiv8.rb)
let outv = v(out)
let nsrc = v(nsrc)
wrdata calibrate.dat ckp ckn q2p q2n q2pl q2nl lckn rb outv nsrc
echo "chain_done = 1"
.endc
.end
