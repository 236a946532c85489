* Husdiv power-down bench: VDD current in power-down, wake time, counts after waking, OUT in power-down

.param fin=2.6e9 ain=0.4
* PD rises 20 ns after the defined start (the IP takes it at the next OUT fall), falls at 100 ns and
* rises again once 4.5 output periods from the wake bound on have been counted; the input sine runs
* throughout, the reference and the bench's cells on their own supplies
.param t_pd_rise=20n
.param t_wake=100n
.param t_bound=125n
.param t_pd_again={t_wake + t_bound + 4.5*33/fin}
.param t_stop={t_pd_again + 20n}
* PD's fall, for the measures in .control
.csparam t_wake={t_wake}

.include "$ROOT/spice/div45.spice"
.include "$ROOT/spice/div8.spice"
.include "$ROOT/spice/husdiv.spice"

* SUPPLIES
* idd is the IP's current alone
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref vref 0 {vdd}

* INPUT
vsp sp 0 sin(0 {ain/2} {fin} 0 0 0)
vsn sn 0 sin(0 {ain/2} {fin} 0 0 180)
rsp sp inp 50
rsn sn inn 50

* REFERENCE
iref vref iref 50u

* MODULUS HIGH, RESET RELEASED, POWER-DOWN
vmcb mcb 0 0
xmcdrv mcb 0 0 vbench vbench mc sky130_fd_sc_hd__inv_1
vrstb rstb 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xrstdrv rstb 0 0 vbench vbench rstn sky130_fd_sc_hd__inv_1
vpdb pdb 0 pwl(0 {vdd} {t_pd_rise} {vdd} {t_pd_rise+100p} 0 {t_wake} 0 {t_wake+100p} {vdd}
+ {t_pd_again} {vdd} {t_pd_again+100p} 0)
xpddrv pdb 0 0 vbench vbench pd sky130_fd_sc_hd__inv_1

* PRESCALER
xdut vdd 0 inp inn iref mc rstn pd out husdiv

* OUT LOAD
xload1 out 0 0 0 vbench vbench lq1 sky130_fd_sc_hd__dfxtp_1
xload2 out 0 0 0 vbench vbench lq2 sky130_fd_sc_hd__dfxtp_1
xload3 out 0 0 0 vbench vbench lq3 sky130_fd_sc_hd__dfxtp_1
cwire out 0 20f

* DEFINED START
.include "$ROOT/benches/start.spice"

.save v(inp) v(inn) v(vdd) v(out) v(mc) v(pd) v(xdut.q2p) v(xdut.q2n) v(xdut.mc5p) v(xdut.mc5n) i(vdd) v(xdut.hold)

.tran 2p {t_stop} 0 10p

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
let pd = v(pd)
wrdata powerdown.dat vin vsupply out mc q2 mc5p mc5n idd pd
* the wake hold's release after div45's first Q2 swing of 0.2 V once PD has fallen (t_wake):
* the timer's margin; a measure that finds nothing leaves a large negative margin
let t_q2_start = 1
let t_hold_release = 0
meas tran t_q2_start when q2=0.2 rise=1 td=$&t_wake
let vhalf = vsupply[0]/2
meas tran t_hold_release when v(xdut.hold)=$&vhalf fall=1 td=$&t_wake
let hold_margin_ns = (t_hold_release - t_q2_start)*1e9
echo "hold_margin_ns = $&hold_margin_ns"
.endc
.end
