div45 ckmin: least CK swing that divides by 4 against frequency, from a source with the buffer's output impedance
* The model's clock bench (model/husdiv.py). div45 alone, clocked as the input buffer clocks it but
* not through the buffer: each CK side is a sine EMF behind the buffer's own output network, the
* same devices as inbuf's: its load resistor (res_high_po W=2.85 L=5.5, R9/R10) with the drain's
* 15 fF of wire, its coupling cap (cap_mim_m3_1 16 x 16, C4/C5) and its bias resistor to VBCK
* (res_high_po W=0.35 L=4.2, R11/R12). VBCK as the bias makes it: 55.6 uA into its replica M6
* (W=2 L=0.15). Q2's load: the level shifter (VBN from the IREF diode, 50 uA into W=5 L=0.5) with
* div8's clock gates and wire on its outputs (12 fF each). MC5 held low: divide by 4.
* Figures (mVppd at div45's CK pins, v(ckp) - v(ckn) peak to peak over the counting window):
* - f_self_x4_ghz: 4 x Q2's frequency with no input (where the least swing has its notch);
* - ck_min_mvppd_f<MHz>: the least swing that divides, by bisection of the EMF, at the frequencies of
*   `set fins` (sensmodel sets that line) and at 0.15, 0.3 and 0.5 GHz each side of the notch; a
*   frequency within `guard` of `f_held` (the model's own figure's frequency) is never run;
*   -1 where the largest EMF does not divide;
* - at the frequencies of `fins` only, a sweep of the EMF from the least one (k0) up to 1.2 V in nine
*   equal ratios:
*   swp_ck_mvppd_f<MHz>_k<n>, swp_q2_mvppd_f<MHz>_k<n> (Q2's differential swing, peak to peak) and
*   swp_div_f<MHz>_k<n> (1: divides by 4), for the level shifter's floor.
.param fin=2.5e9 ack=0.1
.include "$ROOT/spice/div45.spice"
vdd vdd 0 {vdd}
* VBCK: 55.6 uA into the replica diode, as the bias block makes it
ibck vdd vbck 55.6u
XMB vbck vbck 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
* CK: the EMF (ack peak to peak, differential) behind the buffer's output network
vsp sp 0 dc {vdd - 0.4} sin({vdd - 0.4} {ack/4} {fin} 0 0 0)
vsn sn 0 dc {vdd - 0.4} sin({vdd - 0.4} {ack/4} {fin} 0 0 180)
XRLP sp dp 0 sky130_fd_pr__res_high_po W=2.85 L=5.5 mult=1
XRLN sn dn 0 sky130_fd_pr__res_high_po W=2.85 L=5.5 mult=1
cwp dp 0 15f
cwn dn 0 15f
XCP dp ckp sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1
XCN dn ckn sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1
XRBP vbck ckp 0 sky130_fd_pr__res_high_po W=0.35 L=4.2 mult=1
XRBN vbck ckn 0 sky130_fd_pr__res_high_po W=0.35 L=4.2 mult=1
* MC5 low, as the modulus gate holds it through a divide-by-4 cycle, with its wire from div8
vm5p mc5p 0 0
vm5n mc5n 0 {vdd}
cw5p mc5p 0 10f
cw5n mc5n 0 10f
xdut vdd 0 ckp ckn mc5p mc5n q2p q2n div45
* Q2's load: the level shifter, its outputs loaded by div8's clock gates and wire
iref vdd vbn 50u
XMI vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xls vdd 0 q2p q2n vbn 0 lckp lckn lshift
clp lckp 0 12f
cln lckn 0 12f
* defined start: state Q1Q2Q3 = 000, masters too
.ic v(xdut.q1p)={vdd-0.45} v(xdut.q1n)={vdd} v(q2p)={vdd-0.45} v(q2n)={vdd} v(xdut.q3p)={vdd-0.45} v(xdut.q3n)={vdd}
.ic v(xdut.m1p)={vdd-0.45} v(xdut.m1n)={vdd} v(xdut.m2p)={vdd-0.45} v(xdut.m2n)={vdd} v(xdut.m3p)={vdd-0.45} v(xdut.m3n)={vdd}
.save v(ckp) v(ckn) v(q2p) v(q2n)
.control
set num_threads=1
* SELF-OSCILLATION: no input, Q2 falls counted from 10 to 40 ns
alterparam ack = 0
reset
tran 2p 40n 0 10p
let dq = v(q2p) - v(q2n)
let nn = length(dq)
let qc = (dq[0,nn-2] gt 0) and (dq[1,nn-1] le 0) and (time[1,nn-1] gt 10e-9)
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
* THE FREQUENCIES: the list (sensmodel sets its own on this line; these are also the sweep's), then
* six around the notch; none within guard of f_held
set fins = ( 2.0e9 2.3e9 2.7e9 3.0e9 )
let f_held = 2.5e9
let guard = 0.1e9
set runs = ( $fins )
if fx4 > 1
 foreach d -0.5e9 -0.3e9 -0.15e9 0.15e9 0.3e9 0.5e9
  let fn = fx4*1e9 + $d
  if abs(fn - f_held) >= guard
   set runs = ( $runs $&fn )
  end
 end
end
* each run from the same .ic; it divides when, from 8 ns on, at least six Q2 periods are seen, each of
* 4 input cycles, the last no more than 6 input cycles before the end; the window is 25 ns or 40
* input cycles, whichever is longer, so that a slow slip is seen
foreach f $runs
 let fv = $f
 let twin = max(25e-9, 40/fv)
 let tend = 8e-9 + twin
 let tag = floor(fv/1e6 + 0.5)
 alterparam fin = $f
 * LEAST SWING: bisection of the EMF on a log scale from 3 mV to 1 V, seven halvings (4.6 %);
 * step 0 checks the top, step 1 the bottom
 let lo = 0.003
 let hi = 1.0
 let ckhi = -1
 let q2hi = -1
 let step = 0
 * the sweep: at the frequencies of fins, from the least EMF up to 1.2 V in nine equal ratios
 let nswp = 0
 foreach g $fins
  if abs($g - fv) < 1e6
   let nswp = 9
  end
 end
 let k = 0
 while step < 9 + nswp
  if step = 0
   let a = hi
  else
   if step = 1
    let a = lo
   else
    if step < 9
     let a = sqrt(lo*hi)
    else
     let k = k + 1
     let a = hi*(1.2/hi)^(k/9)
    end
   end
  end
  alterparam ack = $&a
  reset
  tran 2p $&tend 0 10p
  let dq = v(q2p) - v(q2n)
  let nn = length(dq)
  let qc = (dq[0,nn-2] gt 0) and (dq[1,nn-1] le 0) and (time[1,nn-1] gt 8e-9)
  let nfall = floor(mean(qc)*length(qc) + 0.5)
  let nok = 0
  let nbad = 0
  let m = 1
  let tprev = -1
  while m <= nfall
   let tq = -1
   meas tran tq when dq=0 fall=$&m from=8e-9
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
   let m = m + 1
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
  meas tran q2pp pp dq from=8e-9 to=$&tend
  if step = 0
   if divides = 0
    let step = 99
   else
    let ckhi = ckpp
    let q2hi = q2pp
   end
  else
   if step = 1
    if divides = 1
     let hi = lo
     let ckhi = ckpp
     let q2hi = q2pp
     let step = 8
    end
   else
    if step < 9
     if divides = 1
      let hi = a
      let ckhi = ckpp
      let q2hi = q2pp
     else
      let lo = a
     end
    else
     let ckmv = ckpp*1000
     let q2mv = q2pp*1000
     set kk = "_k$&k"
     echo "swp_ck_mvppd_f$&tag$kk = $&ckmv"
     echo "swp_q2_mvppd_f$&tag$kk = $&q2mv"
     echo "swp_div_f$&tag$kk = $&divides"
    end
   end
  end
  if step = 8
   if nswp > 0
    if ckhi > 0
     * the sweep's first point: the bisection's least dividing EMF
     let ckmv = ckhi*1000
     let q2mv = q2hi*1000
     set kk = "_k0"
     echo "swp_ck_mvppd_f$&tag$kk = $&ckmv"
     echo "swp_q2_mvppd_f$&tag$kk = $&q2mv"
     echo "swp_div_f$&tag$kk = 1"
    end
   end
  end
  let step = step + 1
  destroy all
 end
 let ckmv = ckhi*1000
 echo "ck_min_mvppd_f$&tag = $&ckmv"
end
.endc
.end
