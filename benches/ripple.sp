* Husdiv ripple bench: OUT edge shift under a 50 mVpp 10 MHz supply square, at twelve phases of the step

.param fin=2.6e9 ain=0.4
* rail centred so that the ripple stays within 1.62 to 1.98 V
.param v_centre={min(max(vdd, 1.645), 1.955)}
.param ripple=0.05
.param t_settle=12n
.param t_ripple=12n
.param t_stop={t_settle + 100n + 2.5*33/fin}
.csparam t_first={t_settle}
.csparam t_out={33/fin}

.include "$ROOT/spice/div45.spice"
.include "$ROOT/spice/div8.spice"
.include "$ROOT/spice/husdiv.spice"

* SUPPLIES
* the synthesizer's counters share the rail, so the MC driver and the OUT load sit on it too
vdd vdd 0 pulse({v_centre - ripple/2} {v_centre + ripple/2} {t_ripple} 100p 100p {50n - 100p} 100n)

* INPUT
vsp sp 0 sin(0 {ain/2} {fin} 0 0 0)
vsn sn 0 sin(0 {ain/2} {fin} 0 0 180)
rsp sp inp 50
rsn sn inn 50

* REFERENCE
iref vdd iref 50u

* MODULUS HIGH, RESET RELEASED AFTER 1 NS
* each ideal source reaches its driver's gate through 1 kohm (2 ps with the gate): straight onto
* the gate, the rail's falling edge at 2.0 GHz left ngspice no step at the source's branch at
* ss_cold and ff_cold (timestep too small)
vmcb mcbs 0 0
rmcb mcbs mcb 1k
xmcdrv mcb 0 0 vdd vdd mc sky130_fd_sc_hd__inv_1
vrstb rstbs 0 pwl(0 {v_centre} 1n {v_centre} 1.1n 0)
rrstb rstbs rstb 1k
xrstdrv rstb 0 0 vdd vdd rstn sky130_fd_sc_hd__inv_1

* PRESCALER
xdut vdd 0 inp inn iref mc rstn 0 out husdiv

* OUT LOAD
xload1 out 0 0 0 vdd vdd lq1 sky130_fd_sc_hd__dfxtp_1
xload2 out 0 0 0 vdd vdd lq2 sky130_fd_sc_hd__dfxtp_1
xload3 out 0 0 0 vdd vdd lq3 sky130_fd_sc_hd__dfxtp_1
cwire out 0 20f

* DEFINED START
.include "$ROOT/benches/start.spice"

.save v(inp) v(inn) v(vdd) v(out) v(mc) v(xdut.q2p) v(xdut.q2n) v(xdut.mc5p) v(xdut.mc5n) i(vdd)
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
let vsupply = v(vdd)
let out = v(out)
let mc = v(mc)
let q2 = v(xdut.q2p) - v(xdut.q2n)
let mc5p = v(xdut.mc5p)
let mc5n = v(xdut.mc5n)
let idd = -i(vdd)
wrdata ripple_free.dat vin vsupply out mc q2 mc5p mc5n idd

* RIPPLE, ITS FIRST STEP MOVED ACROSS ONE OUTPUT PERIOD
alterparam ripple=0.05
foreach phase 0 1 2 3 4 5 6 7 8 9 10 11
  let t_step = t_first + $phase * t_out / 12
  alterparam t_ripple = $&t_step
  reset
  run
  let vin = v(inp) - v(inn)
  let vsupply = v(vdd)
  let out = v(out)
  let mc = v(mc)
  let q2 = v(xdut.q2p) - v(xdut.q2n)
  let mc5p = v(xdut.mc5p)
  let mc5n = v(xdut.mc5n)
  let idd = -i(vdd)
  wrdata ripple_{$phase}.dat vin vsupply out mc q2 mc5p mc5n idd
end
.endc
.end
