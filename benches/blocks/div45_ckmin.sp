div45 ckmin: least CK swing that divides by 4 against frequency, by bisection; self-oscillation
* div45 clocked as in the prescaler: the bias block, the input buffer from the pins (a sine behind
* 2 x 50 ohm, so a matched load receives ain), the level shifter on Q2 with div8's clock load.
* MC5 held low: divide by 4. The figure is the CK swing at div45's pins, v(ckp) - v(ckn) peak to
* peak over the counting window, in the run at the least ain that divides; ain_min is that ain.
* First a run with no input: div45's self-oscillation in its place, 4 x its Q2 frequency.
* Frequencies: fins (Hz), figures ck_min_mvppd_f<MHz> and ain_min_mvppd_f<MHz>; -1 where 200 mVppd
* does not divide.
.param fin=2.5e9 ain=0.1
.include "$ROOT/spice/div45.spice"
vdd vdd 0 {vdd}
iref vdd iref 50u
xb vdd 0 iref 0 vbn vbck vcmi hold bias
vsp sp 0 sin(0 {ain/2} {fin} 0 0 0)
vsn sn 0 sin(0 {ain/2} {fin} 0 0 180)
rsp sp inp 50
rsn sn inn 50
xbuf vdd 0 inp inn vbn vbck vcmi 0 ckp ckn inbuf
* MC5 low, as the modulus gate holds it through a divide-by-4 cycle
vm5p mc5p 0 0
vm5n mc5n 0 {vdd}
xdut vdd 0 ckp ckn mc5p mc5n q2p q2n div45
* Q2's load: the level shifter, its outputs loaded by div8's clock gates and wire (lshift_delay's 12 fF)
xls vdd 0 q2p q2n vbn hold lckp lckn lshift
clp lckp 0 12f
cln lckn 0 12f
* MC5's wire from div8 back to div45 (as in the top level)
cw5p mc5p 0 10f
cw5n mc5n 0 10f
* defined start: state Q1Q2Q3 = 000, masters too
.ic v(xdut.q1p)={vdd-0.45} v(xdut.q1n)={vdd} v(q2p)={vdd-0.45} v(q2n)={vdd} v(xdut.q3p)={vdd-0.45} v(xdut.q3n)={vdd}
.ic v(xdut.m1p)={vdd-0.45} v(xdut.m1n)={vdd} v(xdut.m2p)={vdd-0.45} v(xdut.m2n)={vdd} v(xdut.m3p)={vdd-0.45} v(xdut.m3n)={vdd}
.save v(ckp) v(ckn) v(q2p) v(q2n) v(lckp) v(lckn) v(vdd)
.control
set num_threads=1
* SELF-OSCILLATION: no input, Q2 falls counted from 10 to 40 ns
alterparam ain = 0
reset
tran 2p 40n 0 10p
let dq = v(q2p) - v(q2n)
let nn = length(dq)
let qa = dq[0,nn-2]
let qb = dq[1,nn-1]
let qt = time[1,nn-1]
let qc = (qa gt 0) and (qb le 0) and (qt gt 10e-9)
let nfall = floor(mean(qc)*length(qc) + 0.5)
let fself = 0
if nfall >= 3
 meas tran t1 when dq=0 fall=1 from=10e-9
 meas tran t2 when dq=0 fall=last from=10e-9
 let fself = (nfall - 1)/(t2 - t1)
end
let fx4 = 4*fself/1e9
echo "f_self_x4_ghz = $&fx4"
set fx4v = "$&fx4"
destroy all
let fx4 = $fx4v
* LEAST SWING: the frequency list (sensmodel sets its own on this line), then six frequencies around
* 4 x the self-oscillation, 0.15, 0.3 and 0.5 GHz each side, for the V that the model fits
set fins = ( 0.5e9 1.0e9 1.5e9 2.0e9 2.2e9 2.4e9 2.5e9 2.6e9 2.8e9 3.0e9 3.5e9 4.0e9 )
if fx4 > 1
 let n1 = fx4*1e9 - 0.5e9
 let n2 = fx4*1e9 - 0.3e9
 let n3 = fx4*1e9 - 0.15e9
 let n4 = fx4*1e9 + 0.15e9
 let n5 = fx4*1e9 + 0.3e9
 let n6 = fx4*1e9 + 0.5e9
 set fins = ( $fins $&n1 $&n2 $&n3 $&n4 $&n5 $&n6 )
end
* bisection on a log scale between 1 and 200 mVppd at the pins, seven halvings (4.2 % at the end);
* a run divides when, from 8 ns on, at least six Q2 periods are seen, each of 4 input cycles, and
* the last no more than 6 input cycles before the end; the window is 25 ns or 40 input cycles,
* whichever is longer, so that a slow slip is seen
foreach f $fins
 let lo = 0.001
 let hi = 0.2
 let ckhi = -1
 let step = 0
 let fv = $f
 let twin = max(25e-9, 40/fv)
 let tend = 8e-9 + twin
 alterparam fin = $f
 * step 0 checks the top, step 1 the bottom, then seven halvings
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
  alterparam ain = $&a
  reset
  tran 2p $&tend 0 10p
  let dq = v(q2p) - v(q2n)
  let nn = length(dq)
  let qa = dq[0,nn-2]
  let qb = dq[1,nn-1]
  let qt = time[1,nn-1]
  let qc = (qa gt 0) and (qb le 0) and (qt gt 8e-9)
  let nfall = floor(mean(qc)*length(qc) + 0.5)
  let nok = 0
  let nbad = 0
  let k = 1
  let tprev = -1
  while k <= nfall
   let tq = -1
   meas tran tq when dq=0 fall=$&k from=8e-9
   if tq < 0
    break
   end
   if tprev > 0
    let cyc = (tq - tprev)*fv
    if abs(cyc - 4) < 0.1
     let nok = nok + 1
    else
     let nbad = nbad + 1
    end
   end
   let tprev = tq
   let k = k + 1
  end
  let late = 1
  if tprev > 0
   if (tend - tprev)*fv <= 6
    let late = 0
   end
  end
  let divides = 0
  if nok >= 6
   if nbad = 0
    if late = 0
     let divides = 1
    end
   end
  end
  let ck = v(ckp) - v(ckn)
  meas tran ckpp pp ck from=8e-9 to=$&tend
  if step = 0
   if divides = 0
    let step = 99
   else
    let ckhi = ckpp
   end
  else
   if step = 1
    if divides = 1
     let hi = lo
     let ckhi = ckpp
     let step = 99
    end
   else
    if divides = 1
     let hi = a
     let ckhi = ckpp
    else
     let lo = a
    end
   end
  end
  let step = step + 1
  destroy all
 end
 let tag = floor(fv/1e6 + 0.5)
 let ckmv = ckhi*1000
 let ainmv = hi*1000
 if ckhi < 0
  let ainmv = -1
 end
 echo "ck_min_mvppd_f$&tag = $&ckmv"
 echo "ain_min_mvppd_f$&tag = $&ainmv"
end
* LEVEL SHIFTER FLOOR: the same bisection where, beside div45 dividing by 4, both level-shifter
* outputs must swing from under a tenth of the rail to over two thirds of it in the window (div8's
* toggles take no less), at 2.0, 2.5 and 3.0 GHz: where the level shifter needs more swing than
* div45, the least CK swing that the whole chain needs. Printed as ck_floor_mvppd_f<MHz> and
* ain_floor_mvppd_f<MHz> (-1: none up to 200 mVppd)
foreach fl 2.0e9 2.5e9 3.0e9
 let lo = 0.001
 let hi = 0.2
 let ckhi = -1
 let step = 0
 let fv = $fl
 let twin = max(25e-9, 40/fv)
 let tend = 8e-9 + twin
 alterparam fin = $fl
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
  alterparam ain = $&a
  reset
  tran 2p $&tend 0 10p
  let dq = v(q2p) - v(q2n)
  let nn = length(dq)
  let qa = dq[0,nn-2]
  let qb = dq[1,nn-1]
  let qt = time[1,nn-1]
  let qc = (qa gt 0) and (qb le 0) and (qt gt 8e-9)
  let nfall = floor(mean(qc)*length(qc) + 0.5)
  let nok = 0
  let nbad = 0
  let k = 1
  let tprev = -1
  while k <= nfall
   let tq = -1
   meas tran tq when dq=0 fall=$&k from=8e-9
   if tq < 0
    break
   end
   if tprev > 0
    let cyc = (tq - tprev)*fv
    if abs(cyc - 4) < 0.1
     let nok = nok + 1
    else
     let nbad = nbad + 1
    end
   end
   let tprev = tq
   let k = k + 1
  end
  let late = 1
  if tprev > 0
   if (tend - tprev)*fv <= 6
    let late = 0
   end
  end
  meas tran rail avg v(vdd) from=8e-9 to=$&tend
  meas tran lpmin min v(lckp) from=8e-9 to=$&tend
  meas tran lpmax max v(lckp) from=8e-9 to=$&tend
  meas tran lnmin min v(lckn) from=8e-9 to=$&tend
  meas tran lnmax max v(lckn) from=8e-9 to=$&tend
  let full = 0
  if lpmin < 0.1*rail
   if lnmin < 0.1*rail
    if lpmax > rail*2/3
     if lnmax > rail*2/3
      let full = 1
     end
    end
   end
  end
  let divides = 0
  if nok >= 6
   if nbad = 0
    if late = 0
     if full = 1
      let divides = 1
     end
    end
   end
  end
  let ck = v(ckp) - v(ckn)
  meas tran ckpp pp ck from=8e-9 to=$&tend
  if step = 0
   if divides = 0
    let step = 99
   else
    let ckhi = ckpp
   end
  else
   if step = 1
    if divides = 1
     let hi = lo
     let ckhi = ckpp
     let step = 99
    end
   else
    if divides = 1
     let hi = a
     let ckhi = ckpp
    else
     let lo = a
    end
   end
  end
  let step = step + 1
  destroy all
 end
 let tag = floor(fv/1e6 + 0.5)
 let ckmv = ckhi*1000
 let ainmv = hi*1000
 if ckhi < 0
  let ainmv = -1
 end
 echo "ck_floor_mvppd_f$&tag = $&ckmv"
 echo "ain_floor_mvppd_f$&tag = $&ainmv"
end
.endc
.end
