div8_func: lshift + div8 divide Q2 by 8; MC5 once per OUT period with MCQ = 1, never with MCQ = 0
.include "$ROOT/spice/div8.spice"
* Q2 from an MCML-like source: VDD / VDD-0.45 V, 60 ps edges, 1 kohm per side, 625 MHz
.param fq2=625e6 tq2={1/fq2} vsw=0.45
vdd vdd 0 {vdd}
vss vss 0 0
vq2p q2ps 0 pulse({vdd} {vdd-vsw} {tq2/4} 60p 60p {tq2/2-60p} {tq2})
vq2n q2ns 0 pulse({vdd-vsw} {vdd} {tq2/4} 60p 60p {tq2/2-60p} {tq2})
rq2p q2ps q2p 1k
rq2n q2ns q2n 1k
cq2p q2p 0 5f
cq2n q2n 0 5f
* VBN from the bias block's IREF diode
iref vdd vbn 50u
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
vil vdd vddl 0
vid vdd vddd 0
xls vddl vss q2p q2n vbn vss ckp ckn lshift
xdiv vddd vss ckp ckn mcq vss out mc5p mc5n div8
* MCQ from a kit inverter: MCQ = 1 until 60 ns, then 0
vmb mcqb_in 0 pwl(0 0 60n 0 60.1n {vdd})
xinv mcqb_in vss vss vdd vdd mcq sky130_fd_sc_hd__inv_1
* OUT load: three dfxtp_1 and one dfrtp_1 CLK pins plus 20 fF of wire
xf1 out vss vss vss vdd vdd f1 sky130_fd_sc_hd__dfxtp_1
xf2 out vss vss vss vdd vdd f2 sky130_fd_sc_hd__dfxtp_1
xf3 out vss vss vss vdd vdd f3 sky130_fd_sc_hd__dfxtp_1
xf4 out vss vdd vss vss vdd vdd f4 sky130_fd_sc_hd__dfrtp_1
cout out 0 20f
* MC5 load: two nfet gates in div45 plus wire
cm5p mc5p 0 15f
cm5n mc5n 0 15f
* defined start: A = B = C = 0, retime 0, masters following (CKP high at t = 0)
.ic v(xdiv.a)=0 v(xdiv.ab)={vdd} v(xdiv.b)=0 v(xdiv.bb)={vdd} v(xdiv.c)=0 v(xdiv.cb)={vdd}
+ v(xdiv.xa.m)={vdd} v(xdiv.xa.mb)=0 v(xdiv.xb.m)={vdd} v(xdiv.xb.mb)=0 v(xdiv.xc.m)={vdd} v(xdiv.xc.mb)=0
+ v(xdiv.r)=0 v(xdiv.rb)={vdd} v(xdiv.xr.m)=0 v(xdiv.xr.mb)={vdd}
.csparam vdd0={vdd}
.save v(q2p) v(q2n) v(out) v(mc5p) v(mc5n) v(mcq) i(vil) i(vid)
.tran 5p 115n
.control
set num_threads=1
run
let vh = $&vdd0 / 2
let tq = 1.6e-9
* OUT period in Q2 cycles, MCQ = 1 window (after 12 ns settling) and MCQ = 0 window
let t1 = -1
let t2 = -1
let t3 = -1
meas tran t1 when v(out)=$&vh rise=1 from=12n
meas tran t2 when v(out)=$&vh rise=2 from=12n
meas tran t3 when v(out)=$&vh rise=3 from=65n
meas tran t4 when v(out)=$&vh rise=4 from=65n
let per1 = (t2 - t1) / tq
let per2 = (t4 - t3) / tq
if t1 < 0
  let per1 = 0
end
if t3 < 0
  let per2 = 0
end
let out_q2_cycles = per1
let out_q2_cycles_mcq0 = per2
* MC5 pulses: rising crossings of MC5P over one OUT period in each window
let hi = v(mc5p) gt $&vh
let nn = length(hi)
let dh = hi[1,nn-1] - hi[0,nn-2]
let tm = time[1,nn-1]
let up1 = (dh gt 0.5) * (tm ge t1) * (tm lt t2)
let up0 = (dh gt 0.5) * (tm ge t3) * (tm lt t4)
let np1 = mean(up1) * length(up1)
let np0 = mean(up0) * length(up0)
meas tran mc5max0 max v(mc5p) from=65n to=115n
meas tran mc5nmin0 min v(mc5n) from=65n to=115n
meas tran mc5w when v(mc5p)=$&vh rise=1 from=$&t1
meas tran mc5w2 when v(mc5p)=$&vh fall=1 from=$&mc5w
let mc5_pulses_per_out = np1
let mc5_pulses_per_out_mcq0 = np0
let mc5_width_ps = (mc5w2 - mc5w) * 1e12
let mc5p_max_mcq0_v = mc5max0
let mc5n_min_mcq0_v = mc5nmin0
meas tran il avg i(vil) from=$&t1 to=$&t2
meas tran id avg i(vid) from=$&t1 to=$&t2
let idd_lshift_ma = abs(il) * 1e3
let idd_div8_ma = abs(id) * 1e3
let idd_ma = idd_lshift_ma + idd_div8_ma
echo "out_q2_cycles = $&out_q2_cycles"
echo "out_q2_cycles_mcq0 = $&out_q2_cycles_mcq0"
echo "mc5_pulses_per_out = $&mc5_pulses_per_out"
echo "mc5_pulses_per_out_mcq0 = $&mc5_pulses_per_out_mcq0"
echo "mc5_width_ps = $&mc5_width_ps"
echo "mc5p_max_mcq0_v = $&mc5p_max_mcq0_v"
echo "mc5n_min_mcq0_v = $&mc5n_min_mcq0_v"
echo "idd_lshift_ma = $&idd_lshift_ma"
echo "idd_div8_ma = $&idd_div8_ma"
echo "idd_ma = $&idd_ma"
.endc
.end
