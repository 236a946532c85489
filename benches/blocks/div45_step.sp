div45 step: Q2's answer to the rail's 50 mV step, clocked as in the prescaler, beside a steady copy
* The bias block, the input buffer from the pins (2.6 GHz, 400 mVppd behind 2 x 50 ohm), div45
* dividing by 4 and the level shifter on Q2, all on one rail as in the prescaler. The rail steps up
* by 50 mV (100 ps edges) at 12 ns and back at 62 ns, centred as the ripple bench centres it. A copy
* of the same circuit (nets ending _f) sits on a steady rail at the centre, for the comparison.
* Figures: q2_step_pp_ps, the peak-to-peak of (Q2 fall with the step - the same fall of the copy)
* from 12 to 112 ns, one period of the ripple; q2_step_max_ps, its largest magnitude.
.param fin=2.6e9 ain=0.4 ripple=0.05
.param v_centre={min(max(vdd, 1.645), 1.955)}
.include "$ROOT/spice/div45.spice"
* THE STEPPED CIRCUIT
vdd vdd 0 pulse({v_centre - ripple/2} {v_centre + ripple/2} 12n 100p 100p {50n - 100p} 100n)
iref vdd iref 50u
xb vdd 0 iref 0 vbn vbck vcmi hold bias
vsp sp 0 sin(0 {ain/2} {fin} 0 0 0)
vsn sn 0 sin(0 {ain/2} {fin} 0 0 180)
rsp sp inp 50
rsn sn inn 50
xbuf vdd 0 inp inn vbn vbck vcmi 0 ckp ckn inbuf
vm5p mc5p 0 0
vm5n mc5n 0 {vdd}
xdut vdd 0 ckp ckn mc5p mc5n q2p q2n div45
xls vdd 0 q2p q2n vbn hold lckp lckn lshift
clp lckp 0 12f
cln lckn 0 12f
cw5p mc5p 0 10f
cw5n mc5n 0 10f
* THE STEADY COPY, its rail at the step's centre
vdd_f vdd_f 0 {v_centre - ripple/2}
iref_f vdd_f iref_f 50u
xb_f vdd_f 0 iref_f 0 vbn_f vbck_f vcmi_f hold_f bias
vsp_f sp_f 0 sin(0 {ain/2} {fin} 0 0 0)
vsn_f sn_f 0 sin(0 {ain/2} {fin} 0 0 180)
rsp_f sp_f inp_f 50
rsn_f sn_f inn_f 50
xbuf_f vdd_f 0 inp_f inn_f vbn_f vbck_f vcmi_f 0 ckp_f ckn_f inbuf
vm5p_f mc5p_f 0 0
vm5n_f mc5n_f 0 {vdd}
xdut_f vdd_f 0 ckp_f ckn_f mc5p_f mc5n_f q2p_f q2n_f div45
xls_f vdd_f 0 q2p_f q2n_f vbn_f hold_f lckp_f lckn_f lshift
clp_f lckp_f 0 12f
cln_f lckn_f 0 12f
cw5p_f mc5p_f 0 10f
cw5n_f mc5n_f 0 10f
.ic v(xdut.q1p)={vdd-0.45} v(xdut.q1n)={vdd} v(q2p)={vdd-0.45} v(q2n)={vdd} v(xdut.q3p)={vdd-0.45} v(xdut.q3n)={vdd}
.ic v(xdut.m1p)={vdd-0.45} v(xdut.m1n)={vdd} v(xdut.m2p)={vdd-0.45} v(xdut.m2n)={vdd} v(xdut.m3p)={vdd-0.45} v(xdut.m3n)={vdd}
.ic v(xdut_f.q1p)={vdd-0.45} v(xdut_f.q1n)={vdd} v(q2p_f)={vdd-0.45} v(q2n_f)={vdd} v(xdut_f.q3p)={vdd-0.45} v(xdut_f.q3n)={vdd}
.ic v(xdut_f.m1p)={vdd-0.45} v(xdut_f.m1n)={vdd} v(xdut_f.m2p)={vdd-0.45} v(xdut_f.m2n)={vdd} v(xdut_f.m3p)={vdd-0.45} v(xdut_f.m3n)={vdd}
.save v(q2p) v(q2n) v(q2p_f) v(q2n_f)
.tran 2p 112n 0 10p
.control
set num_threads=1
run
let dq = v(q2p) - v(q2n)
let df = v(q2p_f) - v(q2n_f)
let nn = length(dq)
let qc = (dq[0,nn-2] gt 0) and (dq[1,nn-1] le 0) and (time[1,nn-1] gt 10e-9)
let fc = (df[0,nn-2] gt 0) and (df[1,nn-1] le 0) and (time[1,nn-1] gt 10e-9)
let nstep = floor(mean(qc)*length(qc) + 0.5)
let nfree = floor(mean(fc)*length(fc) + 0.5)
* a lost or added Q2 edge voids the comparison: then the figures are absurd
let smax = -1e9
let smin = 1e9
let amax = -1
if nstep = nfree
 let k = 1
 while k <= nstep
  meas tran tk when dq=0 fall=$&k from=10e-9
  meas tran tf when df=0 fall=$&k from=10e-9
  if tk > 12e-9
   let d = (tk - tf)*1e12
   let smax = max(smax, d)
   let smin = min(smin, d)
   let amax = max(amax, abs(d))
  end
  let k = k + 1
 end
else
 echo "div45_step: Q2 falls $&nstep with the step, $&nfree without"
end
let q2_step_pp_ps = smax - smin
let q2_step_max_ps = amax
echo "q2_step_pp_ps = $&q2_step_pp_ps"
echo "q2_step_max_ps = $&q2_step_max_ps"
echo "q2_falls = $&nstep"
.endc
.end
