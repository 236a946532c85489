* Husdiv start-up bench: the start-up time, and divide by 33 in every output period from its bound on

.param fin=2.6e9 ain=0.4
.param t_ramp=10n
* the start-up bound of the project's own row; counting starts here, and the run holds four periods more
.param t_bound=125n
.param t_stop={t_bound + 4.5*33/fin}

.include "$ROOT/spice/div45.spice"
.include "$ROOT/spice/div8.spice"
.include "$ROOT/spice/husdiv.spice"

* SUPPLIES
* one rail for the IP, the MC driver and the OUT load, ramped from 0 V; no initial condition anywhere
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})

* INPUT
vsp sp 0 sin(0 {ain/2} {fin} 0 0 0)
vsn sn 0 sin(0 {ain/2} {fin} 0 0 180)
rsp sp inp 50
rsn sn inn 50

* REFERENCE
* the synthesizer's bias starts with the rail: IREF ramps with it
iref vdd iref pwl(0 0 {t_ramp} 50u)

* MODULUS HIGH, RESET HELD THROUGH THE RAMP
vmcb mcb 0 0
xmcdrv mcb 0 0 vdd vdd mc sky130_fd_sc_hd__inv_1
vrstb rstb 0 pwl(0 0 {t_ramp} {vdd} {t_ramp + 2n} {vdd} {t_ramp + 2.1n} 0)
xrstdrv rstb 0 0 vdd vdd rstn sky130_fd_sc_hd__inv_1

* PRESCALER
xdut vdd 0 inp inn iref mc rstn 0 out husdiv

* OUT LOAD
xload1 out 0 0 0 vdd vdd lq1 sky130_fd_sc_hd__dfxtp_1
xload2 out 0 0 0 vdd vdd lq2 sky130_fd_sc_hd__dfxtp_1
xload3 out 0 0 0 vdd vdd lq3 sky130_fd_sc_hd__dfxtp_1
cwire out 0 20f

.save v(inp) v(inn) v(vdd) v(out) v(mc) v(xdut.q2p) v(xdut.q2n) v(xdut.mc5p) v(xdut.mc5n) i(vdd)
.tran 2p {t_stop} 0 10p uic

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
let vin = v(inp) - v(inn)
let vsupply = v(vdd)
let out = v(out)
let mc = v(mc)
let q2 = v(xdut.q2p) - v(xdut.q2n)
let mc5p = v(xdut.mc5p)
let mc5n = v(xdut.mc5n)
let idd = -i(vdd)
wrdata startup.dat vin vsupply out mc q2 mc5p mc5n idd
.endc
.end
