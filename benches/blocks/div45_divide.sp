div45 divide: Q2 period in input cycles at MC5 = 0 and 1, current, clock-to-Q, swing; DR-6 MC5 edge sweep
* ack: CK amplitude (ppd) at the pins at tt: the EMF is 1.15 x ack; ck_ppd_mv prints what arrives
.param fin=2.5e9 ack=0.7 mc5=0 tr5=100n tf5=200n skew=0
.include "$ROOT/spice/div45.spice"
vdd vdd 0 {vdd}
* div45 alone on its own rail, for its current
vddd vddd 0 {vdd}
* VBCK as bias makes it: 55.6 uA into its replica M6, one W=2 L=0.15 finger
ibck vdd vbck 55.6u
XMB vbck vbck 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* CK: differential sine, 500 ohm per side (inbuf's load), 0.5 pF MIM, 5 kohm res_high_po to VBCK
vsp sp 0 dc 0 sin(0 {1.15*ack/4} {fin} 0 0 0)
vsn sn 0 dc 0 sin(0 {-1.15*ack/4} {fin} 0 0 0)
rsp sp cp1 500
rsn sn cn1 500
XCP cp1 ckp sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1
XCN cn1 ckn sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1
XRBP ckp vbck 0 sky130_fd_pr__res_high_po W=0.69 L=10 mult=1
XRBN ckn vbck 0 sky130_fd_pr__res_high_po W=0.69 L=10 mult=1
* MC5: PWL with 100 ps edges through kit inverters; a pulse from tr5 to tf5, MC5N skewed out by skew
vmp mcip 0 pwl(0 {vdd*(1-mc5)} {tr5} {vdd*(1-mc5)} {tr5+100p} 0 {tf5} 0 {tf5+100p} {vdd*(1-mc5)})
vmn mcin 0 pwl(0 {vdd*mc5} {tr5-skew} {vdd*mc5} {tr5-skew+100p} {vdd} {tf5+skew} {vdd} {tf5+skew+100p} {vdd*mc5})
Xip mcip 0 0 vdd vdd mc5p sky130_fd_sc_hd__inv_1
Xin mcin 0 0 vdd vdd mc5n sky130_fd_sc_hd__inv_1
Xdut vddd 0 ckp ckn mc5p mc5n q2p q2n div45
* lshift's input: two nfet_01v8 W=2 L=0.15 gates per side, 5 fF wire
XL1 vdd q2p cl 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XL2 vdd q2p cl 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XL3 vdd q2n cl 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XL4 vdd q2n cl 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
ilt cl 0 100u
cwp q2p 0 5f
cwn q2n 0 5f
* defined start: state Q1Q2Q3 = 000, masters too
.ic v(xdut.q1p)={vdd-0.45} v(xdut.q1n)={vdd} v(q2p)={vdd-0.45} v(q2n)={vdd} v(xdut.q3p)={vdd-0.45} v(xdut.q3n)={vdd}
.ic v(xdut.m1p)={vdd-0.45} v(xdut.m1n)={vdd} v(xdut.m2p)={vdd-0.45} v(xdut.m2n)={vdd} v(xdut.m3p)={vdd-0.45} v(xdut.m3n)={vdd}
.save v(ckp) v(ckn) v(q2p) v(q2n) i(vddd)
.control
set num_threads=1
* settle 5 ns, then count whole Q2 periods (Q2 falls: Q2P - Q2N falling through 0)
foreach f 2.5e9 2.6e9
 foreach a 0.3 0.7
  foreach m 0 1
   alterparam fin=$f
   alterparam ack=$a
   alterparam mc5=$m
   reset
   tran 2p 20n
   let fin = $f
   let tag_f = fin/1e6
   let tag_a = $a*1000
   let mod = 4 + $m
   let dq = v(q2p) - v(q2n)
   let dck = v(ckp) - v(ckn)
   let k = 1
   let np = 0
   let tprev = -1
   let tstart = -1
   let tlast = -1
   let nn = length(dq)
   let qa = dq[0,nn-2]
   let qb = dq[1,nn-1]
   let qc = (qa gt 0) and (qb le 0)
   let nfall = floor(mean(qc)*length(qc) + 0.5)
   while k <= nfall
    let tq = -1
    meas tran tq when dq=0 fall=$&k
    if tq < 0
     break
    end
    if tq > 5e-9
     if tprev > 5e-9
      let cyc = (tq - tprev)*fin
      echo "q2_cycles_div{$&mod}_{$&tag_f}mhz_ck{$&tag_a} = $&cyc"
      let np = np + 1
     else
      let tstart = tq
     end
     let tlast = tq
    end
    let tprev = tq
    let k = k + 1
   end
   echo "q2_periods_div{$&mod}_{$&tag_f}mhz_ck{$&tag_a} = $&np"
   if np > 0
    meas tran iavg avg i(vddd) from=$&tstart to=$&tlast
    let idd = -iavg*1000
    echo "idd_ma_div{$&mod}_{$&tag_f}mhz_ck{$&tag_a} = $&idd"
    let adq = abs(dq)
    meas tran asw avg adq from=$&tstart to=$&tlast
    let sw = asw*1000
    echo "q2_swing_mv_div{$&mod}_{$&tag_f}mhz_ck{$&tag_a} = $&sw"
    meas tran ckmax max dck from=$&tstart to=$&tlast
    let ckpp = 2000*ckmax
    echo "ck_ppd_mv_div{$&mod}_{$&tag_f}mhz_ck{$&tag_a} = $&ckpp"
    let tfrom = tlast - 1/fin
    let tck = -1
    meas tran tck when dck=0 fall=last from=$&tfrom to=$&tlast
    if tck > 0
     let c2q = (tlast - tck)*1e12
     echo "clk_to_q_ps_div{$&mod}_{$&tag_f}mhz_ck{$&tag_a} = $&c2q"
    end
   end
   destroy all
  end
 end
end
* DR-6: one MC5 pulse, high from d after a Q2 fall to d after the next one; MC5N falls 60 ps before
* MC5P rises and rises 60 ps after MC5P falls (both low for 60 ps at each edge). Right: periods 4,..,4,5,4,..
alterparam fin=2.6e9
alterparam ack=0.3
alterparam mc5=0
reset
tran 2p 12n
let dq = v(q2p) - v(q2n)
let t0 = -1
let nn = length(dq)
let qa = dq[0,nn-2]
let qb = dq[1,nn-1]
let qc = (qa gt 0) and (qb le 0)
let nfall = floor(mean(qc)*length(qc) + 0.5)
if nfall >= 3
 meas tran t0 when dq=0 fall=3
end
if t0 < 0
 echo "dr6_ref_fall_ns = 0"
else
 let tref = t0*1e9
 echo "dr6_ref_fall_ns = $&tref"
 set trefs = "$&t0"
 foreach d 0.2n 0.4n 0.6n 0.8n 1.0n 1.2n 1.3n 1.4n
  let tr = $trefs + $d
  let tf = $trefs + 4/2.6e9 + $d
  alterparam tr5=$&tr
  alterparam tf5=$&tf
  alterparam skew=60p
  reset
  tran 2p 16n
  let dq = v(q2p) - v(q2n)
  let tdps = $d*1e12
  let k = 1
  let n4 = 0
  let n5 = 0
  let nbad = 0
  let tprev = -1
  let nn = length(dq)
  let qa = dq[0,nn-2]
  let qb = dq[1,nn-1]
  let qc = (qa gt 0) and (qb le 0)
  let nfall = floor(mean(qc)*length(qc) + 0.5)
  while k <= nfall
   let tq = -1
   meas tran tq when dq=0 fall=$&k
   if tq < 0
    break
   end
   if tprev > 2e-9
    let cyc = (tq - tprev)*2.6e9
    if abs(cyc - 4) < 0.1
     let n4 = n4 + 1
    else
     if abs(cyc - 5) < 0.1
      let n5 = n5 + 1
     else
      let nbad = nbad + 1
     end
    end
   end
   let tprev = tq
   let k = k + 1
  end
  echo "dr6_div4_periods_d{$&tdps}ps = $&n4"
  echo "dr6_div5_periods_d{$&tdps}ps = $&n5"
  echo "dr6_wrong_periods_d{$&tdps}ps = $&nbad"
  destroy all
 end
end
* Q2 falls on CKP falling (CKN rising): FF2's slave opens while CKN is high; clk_to_q_ps is from that CK crossing
echo "launch_ckp_fall = 1"
.endc
.end
