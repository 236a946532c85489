* Husdiv ripple attribution: the ripple bench with the front end and the CMOS back end on two rails
* The prescaler's top level has one VDD pin. This deck is not the product: it wires the same blocks
* as spice/husdiv.spice does (same instances and nets, so benches/start.spice's start applies), but
* gives the front end (bias, input buffer, div45) the rail VDDF and the rest (power-down flop, level
* shifter, div8 with its retime flop and OUT driver, modulus register) the rail VDDB; the bench's MC
* and RSTN drivers and OUT load sit on VDDB, as the synthesizer's counters would. Input, phases,
* window and counting are the ripple bench's (benches/ripple.sp, benches/count.py ripple).
* ripple_front and ripple_back scale the 50 mVpp square on each rail: 1 and 1 is the ripple bench
* itself, 0 and 1 ripples the back end alone with the front end on a quiet rail at the centre, 1 and
* 0 the reverse. vsupply is the rippled rail (their mean when both ripple).

.param fin=2.6e9 ain=0.4
.param ripple_front=1 ripple_back=1
.param v_centre={min(max(vdd, 1.645), 1.955)}
.param ripple=0.05
.param t_settle=12n
.param t_ripple=12n
.param t_stop={t_settle + 100n + 2.5*33/fin}
.csparam t_first={t_settle}
.csparam t_out={33/fin}
.csparam share_front={ripple_front}
.csparam share_back={ripple_back}

.include "$ROOT/spice/div45.spice"
.include "$ROOT/spice/div8.spice"

* THE TOP LEVEL ON TWO RAILS (spice/husdiv.spice with VDD split into VDDF and VDDB)
.subckt husdiv_split VDDF VDDB VSS INP INN IREF MC RSTN PD OUT
xpdsync OUT PD PD VSS VSS VDDB VDDB pdq sky130_fd_sc_hd__dfrtn_1
xbias VDDF VSS IREF pdq vbn vbck vcmi hold bias
xinbuf VDDF VSS INP INN vbn vbck vcmi pdq ckp ckn inbuf
xdiv45 VDDF VSS ckp ckn mc5p mc5n q2p q2n div45
xlshift VDDB VSS q2p q2n vbn hold lckp lckn lshift
xdiv8 VDDB VSS lckp lckn mcq pdq OUT mc5p mc5n div8
CwMC5P mc5p VSS 10f
CwMC5N mc5n VSS 10f
xmcreg VDDB VSS OUT RSTN MC mcq husdiv_mc
.ends husdiv_split

* SUPPLIES: each rail the ripple bench's square, scaled by its share
vddf vddf 0 pulse({v_centre - ripple*ripple_front/2} {v_centre + ripple*ripple_front/2} {t_ripple} 100p 100p {50n - 100p} 100n)
vddb vddb 0 pulse({v_centre - ripple*ripple_back/2} {v_centre + ripple*ripple_back/2} {t_ripple} 100p 100p {50n - 100p} 100n)

* INPUT
vsp sp 0 sin(0 {ain/2} {fin} 0 0 0)
vsn sn 0 sin(0 {ain/2} {fin} 0 0 180)
rsp sp inp 50
rsn sn inn 50

* REFERENCE
iref vddf iref 50u

* MODULUS HIGH, RESET RELEASED AFTER 1 NS (each source through 1 kohm, as in the ripple bench)
vmcb mcbs 0 0
rmcb mcbs mcb 1k
xmcdrv mcb 0 0 vddb vddb mc sky130_fd_sc_hd__inv_1
vrstb rstbs 0 pwl(0 {v_centre} 1n {v_centre} 1.1n 0)
rrstb rstbs rstb 1k
xrstdrv rstb 0 0 vddb vddb rstn sky130_fd_sc_hd__inv_1

* PRESCALER
xdut vddf vddb 0 inp inn iref mc rstn 0 out husdiv_split

* OUT LOAD
xload1 out 0 0 0 vddb vddb lq1 sky130_fd_sc_hd__dfxtp_1
xload2 out 0 0 0 vddb vddb lq2 sky130_fd_sc_hd__dfxtp_1
xload3 out 0 0 0 vddb vddb lq3 sky130_fd_sc_hd__dfxtp_1
cwire out 0 20f

* DEFINED START
.include "$ROOT/benches/start.spice"

.save v(inp) v(inn) v(vddf) v(vddb) v(out) v(mc) v(xdut.q2p) v(xdut.q2n) v(xdut.mc5p) v(xdut.mc5n) i(vddf) i(vddb)
.tran 2p {t_stop} 0 10p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* RIPPLE-FREE RUN AT THE SAME CENTRE
alterparam ripple=0
reset
run
let vin = v(inp) - v(inn)
let vsupply = (share_front*v(vddf) + share_back*v(vddb)) / (share_front + share_back)
let out = v(out)
let mc = v(mc)
let q2 = v(xdut.q2p) - v(xdut.q2n)
let mc5p = v(xdut.mc5p)
let mc5n = v(xdut.mc5n)
let idd = -i(vddf) - i(vddb)
wrdata ripple_free.dat vin vsupply out mc q2 mc5p mc5n idd

* RIPPLE, ITS FIRST STEP MOVED ACROSS ONE OUTPUT PERIOD
alterparam ripple=0.05
foreach phase 0 1 2 3 4 5 6 7 8 9 10 11
  let t_step = t_first + $phase * t_out / 12
  alterparam t_ripple = $&t_step
  reset
  run
  let vin = v(inp) - v(inn)
  let vsupply = (share_front*v(vddf) + share_back*v(vddb)) / (share_front + share_back)
  let out = v(out)
  let mc = v(mc)
  let q2 = v(xdut.q2p) - v(xdut.q2n)
  let mc5p = v(xdut.mc5p)
  let mc5n = v(xdut.mc5n)
  let idd = -i(vddf) - i(vddb)
  wrdata ripple_{$phase}.dat vin vsupply out mc q2 mc5p mc5n idd
end
.endc
.end
