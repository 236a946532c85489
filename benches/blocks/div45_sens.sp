div45 sens: least CK amplitude that divides by 4 at 2.6 GHz; current against CK amplitude
* ack: CK amplitude (ppd) at the pins at tt: the EMF is 1.15 x ack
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
* each step from the same .ic; 5 ns settling, then every Q2 period up to 14 ns must be 4 input cycles
* the scan goes down in amplitude and stops at the first failure; a core that fails at the first
* step prints no figure, so that its row fails. At 2.6 GHz only, the row's frequency (2.0 and 2.8 GHz
* were scanned too until the drawn blocks made CI's runs half as long again; the whole prescaler's
* rows judge the band's edges)
foreach f 2.6e9
 set ckmin = -1
 set going = 1
 foreach a 0.6 0.5 0.4 0.35 0.3 0.275 0.25 0.225 0.2 0.175 0.15 0.125 0.1 0.075 0.05
  if $going > 0
   alterparam fin=$f
   alterparam ack=$a
   reset
   tran 2p 14n
   let fin = $f
   let tag_f = fin/1e8
   let dq = v(q2p) - v(q2n)
   let k = 1
   let nok = 0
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
    if tprev > 5e-9
     let cyc = (tq - tprev)*fin
     if abs(cyc - 4) < 0.1
      let nok = nok + 1
     else
      let nbad = nbad + 1
     end
    end
    let tprev = tq
    let k = k + 1
   end
   if nok >= 3
    if nbad = 0
     let ckm = $a*1000
     set ckmin = "$&ckm"
    else
     set going = 0
    end
   else
    set going = 0
   end
   let tag_i = floor(fin/1e9 + 1e-6)
   let tag_d = floor(fin/1e8 + 1e-6) - 10*tag_i
   set ftag = "{$&tag_i}g{$&tag_d}"
   destroy all
  end
 end
 if $ckmin > 0
  echo "ck_min_mvppd_$ftag = $ckmin"
 end
end
* current against CK amplitude at 2.5 GHz, MC5 = 0, averaged over whole Q2 periods
foreach a 0.2 0.4 0.6 0.8
 alterparam fin=2.5e9
 alterparam ack=$a
 reset
 tran 2p 14n
 let dq = v(q2p) - v(q2n)
 let tag_a = $a*1000
 let t1 = -1
 let t2 = -1
 let nn = length(dq)
 let qa = dq[0,nn-2]
 let qb = dq[1,nn-1]
 let qc = (qa gt 0) and (qb le 0)
 let nfall = floor(mean(qc)*length(qc) + 0.5)
 if nfall >= 7
  meas tran t1 when dq=0 fall=4
  meas tran t2 when dq=0 fall=7
 end
 if t2 > t1
  if t1 > 0
   meas tran iavg avg i(vddd) from=$&t1 to=$&t2
   let idd = -iavg*1000
   echo "idd_ma_ck{$&tag_a} = $&idd"
  end
 end
 destroy all
end
.endc
.end
