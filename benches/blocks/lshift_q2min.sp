lshift q2min: the least Q2 swing at which the level shifter's outputs reach the rails, against frequency
* The model's level-shifter bench (model/husdiv.py). Q2 as div45's slave makes it: on each side the
* latch's load (res_high_po W=0.69 L=3.5, mcml_latch's RP/RN) from VDD, pulled down by a sine current
* (the slave's pair steering its current from side to side) and 5 fF of wire, so that Q2's levels
* hang from the rail as in div45. VBN from the IREF diode (50 uA into W=5 L=0.5); HOLD low; the
* outputs loaded by div8's clock gates and wire (12 fF each). Q2 runs at a quarter of the input
* frequency, as div45 divides by 4.
* Figure q2_min_mvppd_f<input MHz>: Q2's differential swing (v(q2p) - v(q2n), peak to peak) at the
* least current at which both outputs swing from under a tenth of the rail to over two thirds of it
* and cross half the rail rising in every Q2 period of the window (div8's toggles take no less);
* -1 where the largest current fails. At the input frequencies of `set fins` (sensmodel sets that
* line); a frequency within `guard` of `f_held` (the model's own figure's frequency) is never run.
.param fq=625e6 iq=100u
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
clp lckp 0 12f
cln lckn 0 12f
.csparam vdd0={vdd}
.save v(q2p) v(q2n) v(lckp) v(lckn)
.control
set num_threads=1
set fins = ( 2.0e9 2.3e9 2.7e9 3.0e9 )
let f_held = 2.5e9
let guard = 0.1e9
foreach f $fins
 let fv = $f
 if abs(fv - f_held) >= guard
  let fqv = fv/4
  let tag = floor(fv/1e6 + 0.5)
  * three Q2 periods to settle, eight counted
  let t0 = 3/fqv
  let tend = 11/fqv
  alterparam fq = $&fqv
  * bisection of the current on a log scale from 10 to 400 uA, seven halvings (2.9 %); step 0
  * checks the top, step 1 the bottom
  let lo = 10e-6
  let hi = 400e-6
  let q2hi = -1
  let step = 0
  while step < 9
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
   let rail = vdd0
   let half = rail/2
   meas tran pmin min v(lckp) from=$&t0 to=$&tend
   meas tran pmax max v(lckp) from=$&t0 to=$&tend
   meas tran nmin min v(lckn) from=$&t0 to=$&tend
   meas tran nmax max v(lckn) from=$&t0 to=$&tend
   let vp = v(lckp)
   let vn = v(lckn)
   let nn = length(vp)
   let pc = (vp[0,nn-2] lt half) and (vp[1,nn-1] ge half) and (time[1,nn-1] gt t0)
   let nc = (vn[0,nn-2] lt half) and (vn[1,nn-1] ge half) and (time[1,nn-1] gt t0)
   let prise = floor(mean(pc)*length(pc) + 0.5)
   let nrise = floor(mean(nc)*length(nc) + 0.5)
   let full = 0
   if pmin < 0.1*rail
    if nmin < 0.1*rail
     if pmax > rail*2/3
      if nmax > rail*2/3
       if prise >= 7
        if nrise >= 7
         let full = 1
        end
       end
      end
     end
    end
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
  echo "q2_min_mvppd_f$&tag = $&q2mv"
 end
end
.endc
.end
