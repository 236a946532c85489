* Husdiv ripple bench: OUT edge shift under a 50 mVpp 10 MHz supply square, against the ripple-free run

.param fin=2.6e9 ain=0.4
* rail centred so that the ripple stays within 1.62 to 1.98 V
.param v_centre={min(max(vdd, 1.645), 1.955)}
.param ripple=0.05
.param t_ripple=12n
.param t_stop={t_ripple + 100n + 1.5*33/fin}

.include "$ROOT/spice/div45.spice"
.include "$ROOT/spice/div8.spice"
.include "$ROOT/spice/husdiv.spice"

* SUPPLIES
* square ripple with 100 ps edges from the start of the counting window
vdd vdd 0 pulse({v_centre - ripple/2} {v_centre + ripple/2} {t_ripple} 100p 100p {50n - 100p} 100n)
vbench vbench 0 {v_centre}

* INPUT
vsp sp 0 sin(0 {ain/2} {fin} 0 0 0)
vsn sn 0 sin(0 {ain/2} {fin} 0 0 180)
rsp sp inp 50
rsn sn inn 50

* REFERENCE
iref vdd iref 50u

* MODULUS HIGH, RESET RELEASED AFTER 1 NS
vmcb mcb 0 0
xmcdrv mcb 0 0 vbench vbench mc sky130_fd_sc_hd__inv_1
vrstb rstb 0 pwl(0 {v_centre} 1n {v_centre} 1.1n 0)
xrstdrv rstb 0 0 vbench vbench rstn sky130_fd_sc_hd__inv_1

* PRESCALER
xdut vdd 0 inp inn iref mc rstn out husdiv

* OUT LOAD
xload1 out 0 0 0 vbench vbench lq1 sky130_fd_sc_hd__dfxtp_1
xload2 out 0 0 0 vbench vbench lq2 sky130_fd_sc_hd__dfxtp_1
xload3 out 0 0 0 vbench vbench lq3 sky130_fd_sc_hd__dfxtp_1
cwire out 0 20f

* DEFINED START
.include "$ROOT/benches/start.spice"

.save v(inp) v(inn) v(vdd) v(out) v(mc) v(xdut.q2p) v(xdut.q2n) v(xdut.mc5p) v(xdut.mc5n) i(vdd)
.tran 2p {t_stop} 0 10p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* ripple-free run at the same centre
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

* with the ripple
alterparam ripple=0.05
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
wrdata ripple.dat vin vsupply out mc q2 mc5p mc5n idd
.endc
.end
