inbuf_alone: the input buffer alone, pins to CK at 2.6 GHz, loaded by div45's clock gates
* Source: the specification's 100 ohm differential source, each side EMF +-ain/2 peak behind 50 ohm,
* so a matched 100 ohm load receives ain ppd; ain = 150 mVppd, the specification's least input.
* Biases as the bias block makes them, from kit replicas: VBN from 50 uA into one copy of the IREF
* diode M1 (W=5 L=0.5), VBCK from 55.6 uA into one copy of the replica M6 (W=2 L=0.15, like the
* clock devices), VCMI from 50 uA into M7 (W=2.8 L=0.15) over R2 (0.35 x 6 res_high_po).
.param ain=0.15 fin=2.6e9
vdd vdd 0 {vdd}
* the biases on their own rail, so that vdd's current is the buffer's
vddb vddb 0 {vdd}
ibn vddb vbn 50u
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
ibck vddb vbck 55.6u
XBCK vbck vbck 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
icmi vddb vcmi 50u
XBCM vcmi vcmi ncm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.104 nrs=0.104
XBR2 0 ncm 0 sky130_fd_pr__res_high_po W=0.35 L=6 mult=1
* the source, also the .ac source (0.5 V a side, 1 V differential)
vsp sp 0 dc 0 ac 0.5 sin(0 {ain/2} {fin})
vsn sn 0 dc 0 ac 0.5 180 sin(0 {-ain/2} {fin})
rsp sp inp 50
rsn sn inn 50
Xdut vdd 0 inp inn vbn vbck vcmi 0 ckp ckn inbuf
* CK's load: div45's six clock pairs' gates. Each latch has a sensing device (one 2 um finger) on
* one clock and a holding device (two 2 um fingers) on the other; the masters sense on CKP, the
* slaves on CKN, so each of CKP and CKN carries three W=2 nf=1 and three W=4 nf=2 gates, L=0.15,
* sources at VSS. Their drains are the latches' tail nodes, which sit 1.0 V under the rail (0.77 to
* 0.80 V at tt in inbuf_gain's div45, 0.2 V peak to peak): held here at vdd - 1.0 by one source
.param vtail={vdd-1.0}
vtl tl 0 {vtail}
XLP1 tl ckp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XLP2 tl ckp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XLP3 tl ckp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XLP4 tl ckp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
XLP5 tl ckp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
XLP6 tl ckp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
XLN1 tl ckn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XLN2 tl ckn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XLN3 tl ckn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XLN4 tl ckn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
XLN5 tl ckn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
XLN6 tl ckn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
* and div45's own CK wiring, from its extraction (layout/div45.tcl as redrawn for DR-26, pex with
* "c", `signoff extract signoff/div45.toml div45`): CKP 13.4 fF and CKN 13.3 fF to VSS, its shields
* and the tail nets, 1.4 fF between them (about twice that against the swing). With the first
* drawing's 10.8, 12.2 and 2.8 fF this load gave 2.74 V/V at tt with the schematic buffer, inbuf_gain
* 2.67 with that extracted div45 itself (its tails move under the clock): 2.4% lower
cwp ckp 0 13.4f
cwn ckn 0 13.3f
cwpn ckp ckn 1.4f
.save v(inp) v(inn) v(ckp) v(ckn) i(vsp) i(vdd)
.control
set num_threads=1
* small signal: the pins' differential impedance and the gain at 2.6 GHz
ac dec 50 1e8 1e10
let rin_ohm = 0
let ac_gain_db = -99
let zin = (v(inp)-v(inn))/(-i(vsp))
let rin = real(zin)
let g = db(v(ckp)-v(ckn)) - db(v(inp)-v(inn))
meas ac rin_ohm find rin at=2.6e9
meas ac ac_gain_db find g at=2.6e9
echo "rin_ohm = $&rin_ohm"
echo "ac_gain_db = $&ac_gain_db"
* large signal at 150 mVppd: the coupling RCs are 2.7 to 3.2 ns, so the window starts at 15 ns
* (4.7 RC) and holds 13 input periods
tran 1p 20n 0 1p
let vin = v(inp)-v(inn)
let vck = v(ckp)-v(ckn)
* guard: a measure that finds nothing leaves these, which fail the row
let ck_pp = 0
let in_pp = 1
let iavg = 0
meas tran ck_pp pp vck from=15n to=20n
meas tran in_pp pp vin from=15n to=20n
meas tran iavg avg i(vdd) from=15n to=20n
let ck_mvppd = ck_pp*1e3
let ain_mvppd = in_pp*1e3
let gain_vv = ck_pp/in_pp
let idd_ma = -iavg*1e3
echo "ck_mvppd = $&ck_mvppd"
echo "ain_mvppd = $&ain_mvppd"
echo "gain_vv = $&gain_vv"
echo "idd_ma = $&idd_ma"
.endc
.end
