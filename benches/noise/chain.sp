noise chain: the whole IP dividing by 32, for the slopes and the operating points of the OUT path
* The levels at each stage's crossing on the edge that OUT's rise follows, and each stage's slope
* there, for the .noise decks beside this one (benches/noise/run.py runs them, model/jitter.py sums).
* signoff.spice: the corner's models, the cells of the run, the kit's standard cells and the levels
* (div8, husdiv); params.spice: fin, ain.
.include "signoff.spice"
.include "params.spice"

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
xdut vdd 0 inp inn iref mc rstn 0 out husdiv

* OUT LOAD: three counter clock pins and their wire, as in the divide bench
xload1 out 0 0 0 vbench vbench lq1 sky130_fd_sc_hd__dfxtp_1
xload2 out 0 0 0 vbench vbench lq2 sky130_fd_sc_hd__dfxtp_1
xload3 out 0 0 0 vbench vbench lq3 sky130_fd_sc_hd__dfxtp_1
cwire out 0 20f

* DEFINED START (OUT rises on the second Q2 fall)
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

* 12 ns settle (over three coupling R.C), then OUT rises twice at 2.6 GHz (t_stop from the script);
* 1 ps steps at most, so that a 30 ps edge has thirty points. Toggles A and C are written as ta and
* tc: c is a constant in ngspice.
.save v(xdut.ckp) v(xdut.ckn) v(xdut.xdiv45.m2p) v(xdut.xdiv45.m2n) v(xdut.q2p) v(xdut.q2n)
+ v(xdut.lckp) v(xdut.lckn) v(xdut.mc5p) v(xdut.mc5n) v(xdut.xdiv8.xr.m) v(xdut.xdiv8.xr.mb)
+ v(xdut.xdiv8.r) v(xdut.xdiv8.rb) v(xdut.vbn) v(xdut.vbck) v(xdut.vcmi) v(out)
+ v(xdut.xdiv8.a) v(xdut.xdiv8.ab) v(xdut.xdiv8.c) v(xdut.xdiv8.cb)
.tran 1p {t_stop} 0 1p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
let ckp = v(xdut.ckp)
let ckn = v(xdut.ckn)
let m2p = v(xdut.xdiv45.m2p)
let m2n = v(xdut.xdiv45.m2n)
let q2p = v(xdut.q2p)
let q2n = v(xdut.q2n)
let lckp = v(xdut.lckp)
let lckn = v(xdut.lckn)
let mc5p = v(xdut.mc5p)
let mc5n = v(xdut.mc5n)
let rm = v(xdut.xdiv8.xr.m)
let rmb = v(xdut.xdiv8.xr.mb)
let r = v(xdut.xdiv8.r)
let rb = v(xdut.xdiv8.rb)
let vbn = v(xdut.vbn)
let vbck = v(xdut.vbck)
let vcmi = v(xdut.vcmi)
let outv = v(out)
let ta = v(xdut.xdiv8.a)
let tab = v(xdut.xdiv8.ab)
let tc = v(xdut.xdiv8.c)
let tcb = v(xdut.xdiv8.cb)
wrdata chain.dat ckp ckn m2p m2n q2p q2n lckp lckn mc5p mc5n rm rmb r rb vbn vbck vcmi outv ta tab tc tcb
echo "chain_done = 1"
.endc
.end
