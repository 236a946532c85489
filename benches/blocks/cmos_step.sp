cmos step: OUT's answer to the rail's 50 mV step through the CMOS stages, and through the front end's Q2
* The prescaler's OUT edge split where the rail acts on it. Two front ends (bias, input buffer from
* the pins at 2.6 GHz and 400 mVppd behind 2 x 50 ohm, div45 dividing by 4): _s on the stepping rail
* VDDS, _c on a steady rail VDDC at the step's centre. Four copies of the CMOS stages (level shifter,
* div8 with its retime flop and OUT driver, OUT loaded as in the ripple bench: three dfxtp_1, the
* modulus register, the power-down flop and 20 fF):
*   _c  on VDDC, on front end _c's Q2 and bias                     the reference
*   _r  on VDDS, on _c's Q2 moved by the rail (Q2 referred to its own rail, as div45's loads hang
*       from VDD), _c's bias                                        the CMOS stages' own answer
*   _f  on VDDC, on _s's Q2 less the rail's move (what the step does to Q2 beyond riding on the
*       rail) and _s's bias                                         the front end's answer
*   _a  on VDDS, on _s's Q2 and bias, wired as in the prescaler     the whole path, dividing by 32
* The rail steps up by 50 mV (100 ps edges) at t_step and back 50 ns later, at nphase phases of one
* OUT period from 12 ns on (the ripple bench's shape and centre). OUT's rises of each copy are
* compared with the reference's rise nearest them, at the ripple bench's fixed threshold (the
* centre's half rail), over one ripple period from the step; _r also at its own half rail.
* Figures per phase: cmos_shift_ps, cmos_shift_own_ps, front_shift_ps, path_shift_ps (peak to peak
* over the ripple period) and cmos_hilo_ps, front_hilo_ps, path_hilo_ps (the mean shift of the
* edges in the rail's high half less that in its low half: its sign is the direction); then
* cmos_step_pp_ps, cmos_step_own_pp_ps, front_step_pp_ps, path_step_pp_ps, the worst phase of each.
* Each front end's Q2 drives one level shifter, as in the prescaler; each bias block feeds two level
* shifters' tails (the prescaler's one). _r's and _f's Q2 come from ideal sources, so their own level
* shifter's kick is not on them.
.param fin=2.6e9 ain=0.4 ripple=0.05 nphase=12
.param v_centre={min(max(vdd, 1.645), 1.955)}
.param t_step=12n
.csparam vc={v_centre}
.csparam t_first=12n
.csparam t_out={32/fin}
.csparam n_phase={nphase}
.include "$ROOT/spice/div45.spice"
.include "$ROOT/spice/div8.spice"

* RAILS
vdds vdds 0 pulse({v_centre - ripple/2} {v_centre + ripple/2} {t_step} 100p 100p {50n - 100p} 100n)
vddc vddc 0 {v_centre}

* FRONT END _S, ON THE STEPPING RAIL
iref_s vdds iref_s 50u
xb_s vdds 0 iref_s 0 vbn_s vbck_s vcmi_s hold_s bias
vsp_s sp_s 0 sin(0 {ain/2} {fin} 0 0 0)
vsn_s sn_s 0 sin(0 {ain/2} {fin} 0 0 180)
rsp_s sp_s inp_s 50
rsn_s sn_s inn_s 50
xbuf_s vdds 0 inp_s inn_s vbn_s vbck_s vcmi_s 0 ckp_s ckn_s inbuf
vm5p_s mc5i_s 0 0
xd45_s vdds 0 ckp_s ckn_s mc5i_s vdds q2p_s q2n_s div45
* div45's MC5 inputs held for divide-by-4 (MC5N on the rail); their wire estimate as in the top
cw5p_s mc5i_s 0 10f

* FRONT END _C, ON THE STEADY RAIL
iref_c vddc iref_c 50u
xb_c vddc 0 iref_c 0 vbn_c vbck_c vcmi_c hold_c bias
vsp_c sp_c 0 sin(0 {ain/2} {fin} 0 0 0)
vsn_c sn_c 0 sin(0 {ain/2} {fin} 0 0 180)
rsp_c sp_c inp_c 50
rsn_c sn_c inn_c 50
xbuf_c vddc 0 inp_c inn_c vbn_c vbck_c vcmi_c 0 ckp_c ckn_c inbuf
vm5p_c mc5i_c 0 0
xd45_c vddc 0 ckp_c ckn_c mc5i_c vddc q2p_c q2n_c div45
cw5p_c mc5i_c 0 10f

* Q2 OF THE COPIES _R AND _F
* _r: the steady Q2 riding on the stepping rail; _f: the stepped Q2 less the rail's move
bq2p_r q2p_r 0 v = v(q2p_c) + v(vdds) - v(vddc)
bq2n_r q2n_r 0 v = v(q2n_c) + v(vdds) - v(vddc)
bq2p_f q2p_f 0 v = v(q2p_s) - v(vdds) + v(vddc)
bq2n_f q2n_f 0 v = v(q2n_s) - v(vdds) + v(vddc)

* CMOS STAGES, FOUR COPIES: rail, Q2, bias
xls_c vddc 0 q2p_c q2n_c vbn_c hold_c lckp_c lckn_c lshift
xdiv_c vddc 0 lckp_c lckn_c vddc 0 out_c mc5p_c mc5n_c div8
xls_r vdds 0 q2p_r q2n_r vbn_c hold_c lckp_r lckn_r lshift
xdiv_r vdds 0 lckp_r lckn_r vdds 0 out_r mc5p_r mc5n_r div8
xls_f vddc 0 q2p_f q2n_f vbn_s hold_s lckp_f lckn_f lshift
xdiv_f vddc 0 lckp_f lckn_f vddc 0 out_f mc5p_f mc5n_f div8
xls_a vdds 0 q2p_s q2n_s vbn_s hold_s lckp_a lckn_a lshift
xdiv_a vdds 0 lckp_a lckn_a vdds 0 out_a mc5p_a mc5n_a div8

* LOADS OF EACH COPY: MC5 wire and div45's FF3 gates; on OUT the modulus register (MC high, reset
* released), the power-down flop (PD low), the ripple bench's three flops and 20 fF of wire
cm5p_c mc5p_c 0 15f
cm5n_c mc5n_c 0 15f
xmc_c vddc 0 out_c vddc vddc mcq_c husdiv_mc
xpd_c out_c 0 0 0 0 vddc vddc pdq_c sky130_fd_sc_hd__dfrtn_1
xl1_c out_c 0 0 0 vddc vddc l1_c sky130_fd_sc_hd__dfxtp_1
xl2_c out_c 0 0 0 vddc vddc l2_c sky130_fd_sc_hd__dfxtp_1
xl3_c out_c 0 0 0 vddc vddc l3_c sky130_fd_sc_hd__dfxtp_1
cw_c out_c 0 20f
cm5p_r mc5p_r 0 15f
cm5n_r mc5n_r 0 15f
xmc_r vdds 0 out_r vdds vdds mcq_r husdiv_mc
xpd_r out_r 0 0 0 0 vdds vdds pdq_r sky130_fd_sc_hd__dfrtn_1
xl1_r out_r 0 0 0 vdds vdds l1_r sky130_fd_sc_hd__dfxtp_1
xl2_r out_r 0 0 0 vdds vdds l2_r sky130_fd_sc_hd__dfxtp_1
xl3_r out_r 0 0 0 vdds vdds l3_r sky130_fd_sc_hd__dfxtp_1
cw_r out_r 0 20f
cm5p_f mc5p_f 0 15f
cm5n_f mc5n_f 0 15f
xmc_f vddc 0 out_f vddc vddc mcq_f husdiv_mc
xpd_f out_f 0 0 0 0 vddc vddc pdq_f sky130_fd_sc_hd__dfrtn_1
xl1_f out_f 0 0 0 vddc vddc l1_f sky130_fd_sc_hd__dfxtp_1
xl2_f out_f 0 0 0 vddc vddc l2_f sky130_fd_sc_hd__dfxtp_1
xl3_f out_f 0 0 0 vddc vddc l3_f sky130_fd_sc_hd__dfxtp_1
cw_f out_f 0 20f
cm5p_a mc5p_a 0 15f
cm5n_a mc5n_a 0 15f
xmc_a vdds 0 out_a vdds vdds mcq_a husdiv_mc
xpd_a out_a 0 0 0 0 vdds vdds pdq_a sky130_fd_sc_hd__dfrtn_1
xl1_a out_a 0 0 0 vdds vdds l1_a sky130_fd_sc_hd__dfxtp_1
xl2_a out_a 0 0 0 vdds vdds l2_a sky130_fd_sc_hd__dfxtp_1
xl3_a out_a 0 0 0 vdds vdds l3_a sky130_fd_sc_hd__dfxtp_1
cw_a out_a 0 20f

* DEFINED START: div45 at Q1Q2Q3 = 000, every counter at A B C = 0 0 0
.ic v(xd45_s.q1p)={vdd-0.45} v(xd45_s.q1n)={vdd} v(q2p_s)={vdd-0.45} v(q2n_s)={vdd}
+ v(xd45_s.q3p)={vdd-0.45} v(xd45_s.q3n)={vdd} v(xd45_s.m1p)={vdd-0.45} v(xd45_s.m1n)={vdd}
+ v(xd45_s.m2p)={vdd-0.45} v(xd45_s.m2n)={vdd} v(xd45_s.m3p)={vdd-0.45} v(xd45_s.m3n)={vdd}
.ic v(xd45_c.q1p)={vdd-0.45} v(xd45_c.q1n)={vdd} v(q2p_c)={vdd-0.45} v(q2n_c)={vdd}
+ v(xd45_c.q3p)={vdd-0.45} v(xd45_c.q3n)={vdd} v(xd45_c.m1p)={vdd-0.45} v(xd45_c.m1n)={vdd}
+ v(xd45_c.m2p)={vdd-0.45} v(xd45_c.m2n)={vdd} v(xd45_c.m3p)={vdd-0.45} v(xd45_c.m3n)={vdd}
.ic v(xdiv_c.a)=0 v(xdiv_c.ab)={vdd} v(xdiv_c.b)=0 v(xdiv_c.bb)={vdd} v(xdiv_c.c)=0 v(xdiv_c.cb)={vdd}
+ v(xdiv_c.xa.m)={vdd} v(xdiv_c.xa.mb)=0 v(xdiv_c.xb.m)={vdd} v(xdiv_c.xb.mb)=0 v(xdiv_c.xc.m)={vdd} v(xdiv_c.xc.mb)=0
+ v(xdiv_c.r)=0 v(xdiv_c.rb)={vdd} v(xdiv_c.xr.m)=0 v(xdiv_c.xr.mb)={vdd}
.ic v(xdiv_r.a)=0 v(xdiv_r.ab)={vdd} v(xdiv_r.b)=0 v(xdiv_r.bb)={vdd} v(xdiv_r.c)=0 v(xdiv_r.cb)={vdd}
+ v(xdiv_r.xa.m)={vdd} v(xdiv_r.xa.mb)=0 v(xdiv_r.xb.m)={vdd} v(xdiv_r.xb.mb)=0 v(xdiv_r.xc.m)={vdd} v(xdiv_r.xc.mb)=0
+ v(xdiv_r.r)=0 v(xdiv_r.rb)={vdd} v(xdiv_r.xr.m)=0 v(xdiv_r.xr.mb)={vdd}
.ic v(xdiv_f.a)=0 v(xdiv_f.ab)={vdd} v(xdiv_f.b)=0 v(xdiv_f.bb)={vdd} v(xdiv_f.c)=0 v(xdiv_f.cb)={vdd}
+ v(xdiv_f.xa.m)={vdd} v(xdiv_f.xa.mb)=0 v(xdiv_f.xb.m)={vdd} v(xdiv_f.xb.mb)=0 v(xdiv_f.xc.m)={vdd} v(xdiv_f.xc.mb)=0
+ v(xdiv_f.r)=0 v(xdiv_f.rb)={vdd} v(xdiv_f.xr.m)=0 v(xdiv_f.xr.mb)={vdd}
.ic v(xdiv_a.a)=0 v(xdiv_a.ab)={vdd} v(xdiv_a.b)=0 v(xdiv_a.bb)={vdd} v(xdiv_a.c)=0 v(xdiv_a.cb)={vdd}
+ v(xdiv_a.xa.m)={vdd} v(xdiv_a.xa.mb)=0 v(xdiv_a.xb.m)={vdd} v(xdiv_a.xb.mb)=0 v(xdiv_a.xc.m)={vdd} v(xdiv_a.xc.mb)=0
+ v(xdiv_a.r)=0 v(xdiv_a.rb)={vdd} v(xdiv_a.xr.m)=0 v(xdiv_a.xr.mb)={vdd}

.save v(vdds) v(out_c) v(out_r) v(out_f) v(out_a)
.tran 2p {12n + 32/fin + 103n} 0 10p

.control
set num_threads=1
let vth = vc / 2
let tq = t_out / 4
let worst_c = -1
let worst_co = -1
let worst_f = -1
let worst_a = -1
let phase = 0
while phase < n_phase
  let t_s = t_first + phase * t_out / n_phase
  alterparam t_step = $&t_s
  reset
  run
  let t_e = t_s + 100n
  let oc = v(out_c)
  let nn = length(oc)
  let up = (oc[0,nn-2] lt vth) and (oc[1,nn-1] ge vth) and (time[1,nn-1] ge t_s) and (time[1,nn-1] le t_e)
  let nref = floor(mean(up)*length(up) + 0.5)
  let own = v(out_r) - v(vdds)/2
  * per copy: the largest and least shift, and the sums over the rail's high and low halves
  let dmax = vector(4) * 0 - 1e9
  let dmin = vector(4) * 0 + 1e9
  let shi = vector(4) * 0
  let slo = vector(4) * 0
  let nhi = 0
  let nlo = 0
  let lost = 0
  let k = 1
  while k <= nref
    meas tran t0 when v(out_c)=$&vth rise=$&k from=$&t_s
    let t_from = t0 - tq
    meas tran t1 when v(out_r)=$&vth rise=1 from=$&t_from
    meas tran t2 when own=0 rise=1 from=$&t_from
    meas tran t3 when v(out_f)=$&vth rise=1 from=$&t_from
    meas tran t4 when v(out_a)=$&vth rise=1 from=$&t_from
    let d = vector(4) * 0
    let d[0] = (t1 - t0) * 1e12
    let d[1] = (t2 - t0) * 1e12
    let d[2] = (t3 - t0) * 1e12
    let d[3] = (t4 - t0) * 1e12
    let i = 0
    while i < 4
      if abs(d[i]) > tq * 1e12
        let lost = 1
      end
      if d[i] > dmax[i]
        let dmax[i] = d[i]
      end
      if d[i] < dmin[i]
        let dmin[i] = d[i]
      end
      let i = i + 1
    end
    if t0 < t_s + 50n
      let shi = shi + d
      let nhi = nhi + 1
    else
      let slo = slo + d
      let nlo = nlo + 1
    end
    let k = k + 1
  end
  * too few edges, or a copy's edge a quarter period away from the reference's: the figures are absurd
  if nhi < 2 or nlo < 2 or lost = 1
    echo "cmos_step: phase $&phase: $&nhi and $&nlo reference rises, pairing lost $&lost"
    let dmax = vector(4) * 0 + 1e9
    let dmin = vector(4) * 0 - 1e9
    let nhi = 1
    let nlo = 1
  end
  let pp = dmax - dmin
  let hilo = shi / nhi - slo / nlo
  let cmos_shift_ps = pp[0]
  let cmos_shift_own_ps = pp[1]
  let front_shift_ps = pp[2]
  let path_shift_ps = pp[3]
  let cmos_hilo_ps = hilo[0]
  let front_hilo_ps = hilo[2]
  let path_hilo_ps = hilo[3]
  echo "cmos_shift_ps = $&cmos_shift_ps"
  echo "cmos_shift_own_ps = $&cmos_shift_own_ps"
  echo "front_shift_ps = $&front_shift_ps"
  echo "path_shift_ps = $&path_shift_ps"
  echo "cmos_hilo_ps = $&cmos_hilo_ps"
  echo "front_hilo_ps = $&front_hilo_ps"
  echo "path_hilo_ps = $&path_hilo_ps"
  if pp[0] > worst_c
    let worst_c = pp[0]
  end
  if pp[1] > worst_co
    let worst_co = pp[1]
  end
  if pp[2] > worst_f
    let worst_f = pp[2]
  end
  if pp[3] > worst_a
    let worst_a = pp[3]
  end
  let phase = phase + 1
end
let cmos_step_pp_ps = worst_c
let cmos_step_own_pp_ps = worst_co
let front_step_pp_ps = worst_f
let path_step_pp_ps = worst_a
echo "cmos_step_pp_ps = $&cmos_step_pp_ps"
echo "cmos_step_own_pp_ps = $&cmos_step_own_pp_ps"
echo "front_step_pp_ps = $&front_step_pp_ps"
echo "path_step_pp_ps = $&path_step_pp_ps"
.endc
.end
