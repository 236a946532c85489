lshift_delay: MCML Q2 to CMOS delay, rise and fall, supply sensitivity, current
* Q2 from an MCML-like source: VDD / VDD-0.45 V, 60 ps edges, 1 kohm per side (div45's load), 625 MHz
.param fq2=625e6 tq2={1/fq2} vsw=0.45
vdd vdd 0 {vdd}
vss vss 0 0
vq2p q2ps 0 pulse({vdd} {vdd-vsw} {tq2/4} 60p 60p {tq2/2-60p} {tq2})
vq2n q2ns 0 pulse({vdd-vsw} {vdd} {tq2/4} 60p 60p {tq2/2-60p} {tq2})
rq2p q2ps q2p 1k
rq2n q2ns q2n 1k
cq2p q2p 0 5f
cq2n q2n 0 5f
* VBN: the bias block's IREF diode, 50 uA into nfet W=5 L=0.5
iref vdd vbn 50u
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
* lshift, its supply measured alone
vil vdd vddl 0
xls vddl vss q2p q2n vbn vss outp outn lshift
* load: div8's clock gates (A and retime flops) plus wire
cop outp 0 12f
con outn 0 12f
.csparam vdd0={vdd}
.save v(q2p) v(q2n) v(outp) v(outn) i(vil)
.tran 2p 12n
.control
set num_threads=1
foreach k 0 1
  if $k = 1
    let vnew = $&vdd0 + 0.025
    alterparam vdd = $&vnew
    reset
  end
  run
  let vh = $&vdd0 / 2
  if $k = 1
    let vh = ($&vdd0 + 0.025) / 2
  end
  let vd = v(q2p) - v(q2n)
  let tq_r = -1
  let tq_f = -1
  let to_r = -2
  let to_f = -2
  let tn_r = -2
  * one Q2 rise and the following fall after 8 ns of settling
  meas tran tq_r when vd=0 rise=1 from=8n
  meas tran tq_f when vd=0 fall=1 from=$&tq_r
  meas tran to_r when v(outp)=$&vh rise=1 from=$&tq_r
  meas tran to_f when v(outp)=$&vh fall=1 from=$&tq_f
  meas tran tn_r when v(outn)=$&vh rise=1 from=$&tq_f
  meas tran iavg avg i(vil) from=8n to=11.2n
  let dr = to_r - tq_r
  let df = to_f - tq_f
  let dn = tn_r - tq_f
  let ii = -iavg
  if $k = 0
    set dr0 = "$&dr"
    set df0 = "$&df"
    set dn0 = "$&dn"
    set ii0 = "$&ii"
  else
    set dr1 = "$&dr"
    set df1 = "$&df"
  end
end
let dr0 = $dr0
let df0 = $df0
let dn0 = $dn0
let dr1 = $dr1
let df1 = $df1
let i0 = $ii0
* a missed edge (output never toggled) fails the bench with absurd figures
let bad = 0
if dr0 < 0
  let bad = 1
end
if df0 < 0
  let bad = 1
end
if dn0 < 0
  let bad = 1
end
if dr1 < 0
  let bad = 1
end
if df1 < 0
  let bad = 1
end
if bad > 0
  let dr0 = 1
  let df0 = 1
  let dn0 = 1
  let dr1 = 1
  let df1 = 1
  echo "lshift output did not toggle"
end
let delay_rise_ps = dr0 * 1e12
let delay_fall_ps = df0 * 1e12
let delay_outn_rise_ps = dn0 * 1e12
let delay_ps = max(delay_rise_ps, delay_fall_ps)
let dd_dv_rise_ps_per_v = (dr1 - dr0) * 1e12 / 0.025
let dd_dv_fall_ps_per_v = (df1 - df0) * 1e12 / 0.025
let dd_dv_ps_per_v = max(abs(dd_dv_rise_ps_per_v), abs(dd_dv_fall_ps_per_v))
let idd_ma = abs(i0) * 1e3
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_outn_rise_ps = $&delay_outn_rise_ps"
echo "delay_ps = $&delay_ps"
echo "dd_dv_rise_ps_per_v = $&dd_dv_rise_ps_per_v"
echo "dd_dv_fall_ps_per_v = $&dd_dv_fall_ps_per_v"
echo "dd_dv_ps_per_v = $&dd_dv_ps_per_v"
echo "idd_ma = $&idd_ma"
.endc
.end
