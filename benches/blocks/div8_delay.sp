div8_delay: stage delays of the modulus path and the retime, at vdd and vdd+25 mV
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
iref vdd vbn 50u
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xls vdd vss q2p q2n vbn vss ckp ckn lshift
xdiv vdd vss ckp ckn mcq vss out mc5p mc5n div8
vmcq mcq 0 {vdd}
xf1 out vss vss vss vdd vdd f1 sky130_fd_sc_hd__dfxtp_1
xf2 out vss vss vss vdd vdd f2 sky130_fd_sc_hd__dfxtp_1
xf3 out vss vss vss vdd vdd f3 sky130_fd_sc_hd__dfxtp_1
xf4 out vss vdd vss vss vdd vdd f4 sky130_fd_sc_hd__dfrtp_1
cout out 0 20f
cm5p mc5p 0 15f
cm5n mc5n 0 15f
.ic v(xdiv.a)=0 v(xdiv.ab)={vdd} v(xdiv.b)=0 v(xdiv.bb)={vdd} v(xdiv.c)=0 v(xdiv.cb)={vdd}
+ v(xdiv.xa.m)={vdd} v(xdiv.xa.mb)=0 v(xdiv.xb.m)={vdd} v(xdiv.xb.mb)=0 v(xdiv.xc.m)={vdd} v(xdiv.xc.mb)=0
+ v(xdiv.r)=0 v(xdiv.rb)={vdd} v(xdiv.xr.m)=0 v(xdiv.xr.mb)={vdd}
.csparam vdd0={vdd}
.save v(q2p) v(q2n) v(ckp) v(ckn) v(xdiv.rb) v(xdiv.a) v(xdiv.b) v(xdiv.c) v(mc5p) v(mc5n) v(out)
.tran 2p 30n
.control
set num_threads=1
foreach k 0 1
  let vv = $&vdd0
  if $k = 1
    let vv = $&vdd0 + 0.025
    alterparam vdd = $&vv
    reset
  end
  run
  let vh = vv / 2
  let v9 = vv * 0.9
  let v1 = vv * 0.1
  let vd = v(q2p) - v(q2n)
  let vm = v(mc5p) - v(mc5n)
  * assert: the wrap 111 -> 000 (C falls, the first time after 14 ns), traced back edge by edge
  meas tran tc when v(xdiv.c)=$&vh fall=1 from=14n
  let w0 = tc - 1.5n
  meas tran tb when v(xdiv.b)=$&vh fall=last from=$&w0 to=$&tc
  meas tran ta when v(xdiv.a)=$&vh fall=last from=$&w0 to=$&tb
  * the level shifter's edge that toggle A's slave fires on: CKN (LCKN) rising; CKP falls 15 to
  * 35 ps before it, so that the masters stop first
  meas tran tk when v(ckn)=$&vh rise=last from=$&w0 to=$&ta
  meas tran tq when vd=0 fall=last from=$&w0 to=$&tk
  meas tran tp when v(mc5p)=$&v9 rise=1 from=$&tc
  meas tran tn when v(mc5n)=$&v1 fall=1 from=$&tc
  meas tran tp5 when v(mc5p)=$&vh rise=1 from=$&tc
  meas tran tn5 when v(mc5n)=$&vh fall=1 from=$&tc
  meas tran tx when vm=0 rise=1 from=$&tc
  meas tran vx find v(mc5p) at=$&tx
  * release: A rises at the next Q2 fall
  meas tran ta2 when v(xdiv.a)=$&vh rise=1 from=$&tc
  let w2 = ta2 - 1n
  meas tran tq2 when vd=0 fall=last from=$&w2 to=$&ta2
  meas tran tp2 when v(mc5p)=$&v1 fall=1 from=$&ta2
  meas tran tn2 when v(mc5n)=$&v9 rise=1 from=$&ta2
  meas tran tp25 when v(mc5p)=$&vh fall=1 from=$&ta2
  meas tran tn25 when v(mc5n)=$&vh rise=1 from=$&ta2
  meas tran tx2 when vm=0 fall=1 from=$&ta2
  meas tran vx2 find v(mc5p) at=$&tx2
  * retime: OUT rises (first time after 14 ns) on a Q2 fall
  meas tran to when v(out)=$&vh rise=1 from=14n
  let w3 = to - 1.5n
  meas tran tq3 when vd=0 fall=last from=$&w3 to=$&to
  * the same edge stage by stage: the level shifter (CKP falls), the retime flop (RB falls), the driver
  meas tran tk3 when v(ckp)=$&vh fall=1 from=$&tq3
  meas tran trb when v(xdiv.rb)=$&vh fall=1 from=$&tk3
  meas tran tor when v(out)=$&v1 rise=1 from=$&w3
  meas tran tor9 when v(out)=$&v9 rise=1 from=$&w3
  meas tran tof when v(out)=$&v9 fall=1 from=$&to
  meas tran tof1 when v(out)=$&v1 fall=1 from=$&to
  let d_lshift = tk - tq
  let d_a = ta - tk
  let d_b = tb - ta
  let d_c = tc - tb
  let d_or = max(tp, tn) - tc
  let d_rel = max(tp2, tn2) - ta2
  let d_ret = to - tq3
  let d_rl = tk3 - tq3
  let d_rf = trb - tk3
  let d_rd = to - trb
  let d_ass = max(tp, tn) - tq
  let d_reltot = max(tp2, tn2) - tq2
  let skew_a = tp5 - tn5
  let skew_r = tp25 - tn25
  let trise = tor9 - tor
  let tfall = tof1 - tof
  if $k = 0
    set a1 = "$&d_lshift"
    set a2 = "$&d_a"
    set a3 = "$&d_b"
    set a4 = "$&d_c"
    set a5 = "$&d_or"
    set a6 = "$&d_rel"
    set a7 = "$&d_ret"
    set a8 = "$&d_ass"
    set a9 = "$&d_reltot"
    set sa = "$&skew_a"
    set sr = "$&skew_r"
    set xa = "$&vx"
    set xr = "$&vx2"
    set tr = "$&trise"
    set tf = "$&tfall"
    set c1 = "$&d_rl"
    set c2 = "$&d_rf"
    set c3 = "$&d_rd"
  else
    set b1 = "$&d_lshift"
    set b2 = "$&d_a"
    set b3 = "$&d_b"
    set b4 = "$&d_c"
    set b5 = "$&d_or"
    set b6 = "$&d_rel"
    set b7 = "$&d_ret"
    set b8 = "$&d_ass"
    set b9 = "$&d_reltot"
    set e1 = "$&d_rl"
    set e2 = "$&d_rf"
    set e3 = "$&d_rd"
  end
end
let lshift_ckn_ps = $a1 * 1e12
let toggle_a_ps = $a2 * 1e12
let toggle_b_ps = $a3 * 1e12
let toggle_c_ps = $a4 * 1e12
let or_assert_ps = $a5 * 1e12
let or_release_ps = $a6 * 1e12
let retime_ps = $a7 * 1e12
let mc_assert_ps = $a8 * 1e12
let mc_release_ps = $a9 * 1e12
let lshift_ckn_ps_per_v = ($b1 - $a1) * 1e12 / 0.025
let toggle_a_ps_per_v = ($b2 - $a2) * 1e12 / 0.025
let toggle_b_ps_per_v = ($b3 - $a3) * 1e12 / 0.025
let toggle_c_ps_per_v = ($b4 - $a4) * 1e12 / 0.025
let or_assert_ps_per_v = ($b5 - $a5) * 1e12 / 0.025
let or_release_ps_per_v = ($b6 - $a6) * 1e12 / 0.025
let retime_ps_per_v = ($b7 - $a7) * 1e12 / 0.025
let mc_assert_ps_per_v = ($b8 - $a8) * 1e12 / 0.025
let mc_release_ps_per_v = ($b9 - $a9) * 1e12 / 0.025
let mc_skew_assert_ps = $sa * 1e12
let mc_skew_release_ps = $sr * 1e12
let mc_cross_assert_v = $xa
let mc_cross_release_v = $xr
let out_rise_ps = $tr * 1e12
let out_fall_ps = $tf * 1e12
echo "lshift_ckn_ps = $&lshift_ckn_ps"
echo "toggle_a_ps = $&toggle_a_ps"
echo "toggle_b_ps = $&toggle_b_ps"
echo "toggle_c_ps = $&toggle_c_ps"
echo "or_assert_ps = $&or_assert_ps"
echo "or_release_ps = $&or_release_ps"
echo "retime_ps = $&retime_ps"
echo "mc_assert_ps = $&mc_assert_ps"
echo "mc_release_ps = $&mc_release_ps"
echo "lshift_ckn_ps_per_v = $&lshift_ckn_ps_per_v"
echo "toggle_a_ps_per_v = $&toggle_a_ps_per_v"
echo "toggle_b_ps_per_v = $&toggle_b_ps_per_v"
echo "toggle_c_ps_per_v = $&toggle_c_ps_per_v"
echo "or_assert_ps_per_v = $&or_assert_ps_per_v"
echo "or_release_ps_per_v = $&or_release_ps_per_v"
echo "retime_ps_per_v = $&retime_ps_per_v"
echo "mc_assert_ps_per_v = $&mc_assert_ps_per_v"
echo "mc_release_ps_per_v = $&mc_release_ps_per_v"
echo "mc_skew_assert_ps = $&mc_skew_assert_ps"
echo "mc_skew_release_ps = $&mc_skew_release_ps"
echo "mc_cross_assert_v = $&mc_cross_assert_v"
echo "mc_cross_release_v = $&mc_cross_release_v"
echo "out_rise_ps = $&out_rise_ps"
echo "out_fall_ps = $&out_fall_ps"
* the retime edge (Q2 fall to OUT rise) stage by stage, and each stage's answer to the rail
let out_lshift_ps = $c1 * 1e12
let out_flop_ps = $c2 * 1e12
let out_driver_ps = $c3 * 1e12
let out_lshift_ps_per_v = ($e1 - $c1) * 1e12 / 0.025
let out_flop_ps_per_v = ($e2 - $c2) * 1e12 / 0.025
let out_driver_ps_per_v = ($e3 - $c3) * 1e12 / 0.025
echo "out_lshift_ps = $&out_lshift_ps"
echo "out_flop_ps = $&out_flop_ps"
echo "out_driver_ps = $&out_driver_ps"
echo "out_lshift_ps_per_v = $&out_lshift_ps_per_v"
echo "out_flop_ps_per_v = $&out_flop_ps_per_v"
echo "out_driver_ps_per_v = $&out_driver_ps_per_v"
.endc
.end
