lshift alone: the least Q2 swing for rail-to-rail outputs at 2.6 GHz / 4, loaded by div8's clock gates
* The level shifter's row bench. Q2 as div45's slave makes it (as lshift_q2min): on each side the
* latch's load (res_high_po W=0.69 L=3.5, mcml_latch's RP/RN) from VDD, pulled down by a sine current
* (the slave's pair steering its current from side to side) and 5 fF of wire, so that Q2's levels
* hang from the rail as in div45. VBN from the IREF diode (50 uA into W=5 L=0.5); HOLD low.
* Each output carries the clock gates that div8 hangs on it: toggle A's (dcvsl_tff: W=3 on its own
* clock, W=0.42 on the other) and the retime flop's (dcvsl_dff, the same sizes), as kit devices with
* the schematic's junction formula, and 2 fF for the route to div8, which no extraction holds yet.
* Q2 runs at a quarter of the 2.6 GHz input, as div45 divides by 4.
* Figure q2_min_mvppd: Q2's differential swing (v(q2p) - v(q2n), peak to peak over the window) at
* the least current at which both outputs fall under 10% and rise over 90% of the rail in every one
* of the window's eight Q2 periods; -1 where the largest current fails. The window starts after three
* periods from a balanced start (the shifter needs no defined state); the bisection of the current
* on a log scale from 10 to 400 uA in nine halvings steps 0.7% (the row keeps a margin of 20%).
.param fq=650e6 iq=100u
vdd vdd 0 {vdd}
XRQP vdd q2p 0 sky130_fd_pr__res_high_po W=0.69 L=3.5 mult=1
XRQN vdd q2n 0 sky130_fd_pr__res_high_po W=0.69 L=3.5 mult=1
iqp q2p 0 sin({iq/2} {iq/2} {fq} 0 0 0)
iqn q2n 0 sin({iq/2} {iq/2} {fq} 0 0 180)
cwp q2p 0 5f
cwn q2n 0 5f
iref vdd vbn 50u
XMI vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xls vdd 0 q2p q2n vbn 0 lckp lckn lshift
* toggle A's clock gates (MN1 W=3 on CK = LCKP, SN1 W=3 on CKB = LCKN, MN4 and SN4 W=0.42 across)
XAP1 0 lckp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
XAP2 0 lckp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
XAN1 0 lckn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
XAN2 0 lckn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
* the retime flop's clock gates, the same four sizes
XRP1 0 lckp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
XRP2 0 lckp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
XRN1 0 lckn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
XRN2 0 lckn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
* the route from the level shifter to div8
crp lckp 0 2f
crn lckn 0 2f
.csparam vdd0={vdd}
.save v(q2p) v(q2n) v(lckp) v(lckn)
.control
set num_threads=1
let tq = 1/650e6
let t0 = 3*tq
let tend = 11*tq
let rail = vdd0
let vlo = 0.1*rail
let vhi = 0.9*rail
let lo = 10e-6
let hi = 400e-6
let q2hi = -1
let step = 0
* step 0 checks the top, step 1 the bottom, then nine halvings of the log interval
while step < 11
 if step = 0
  let a = hi
 else
  if step = 1
   let a = lo
  else
   let a = sqrt(lo*hi)
  end
 end
 alterparam iq = $&a
 reset
 tran 2p $&tend 0 10p
 let full = 1
 let k = 0
 while k < 8
  let ta = t0 + k*tq
  let tb = ta + tq
  meas tran pmin min v(lckp) from=$&ta to=$&tb
  meas tran pmax max v(lckp) from=$&ta to=$&tb
  meas tran nmin min v(lckn) from=$&ta to=$&tb
  meas tran nmax max v(lckn) from=$&ta to=$&tb
  if pmin > vlo
   let full = 0
  end
  if nmin > vlo
   let full = 0
  end
  if pmax < vhi
   let full = 0
  end
  if nmax < vhi
   let full = 0
  end
  let k = k + 1
 end
 let dq = v(q2p) - v(q2n)
 meas tran q2pp pp dq from=$&t0 to=$&tend
 if step = 0
  if full = 0
   let step = 99
  else
   let q2hi = q2pp
  end
 else
  if step = 1
   if full = 1
    let q2hi = q2pp
    let step = 99
   end
  else
   if full = 1
    let hi = a
    let q2hi = q2pp
   else
    let lo = a
   end
  end
 end
 let step = step + 1
 destroy all
end
let q2mv = q2hi*1000
let iua = hi*1e6
echo "q2_min_mvppd = $&q2mv"
echo "q2_min_iq_ua = $&iua"
.endc
.end
