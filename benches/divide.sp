* Husdiv divide bench: input cycles per output period for both moduli, supply current, modulus settling

.param fin=2.5e9 ain=0.4
* OUT rises about 9 + 32 k input cycles from the defined start. The swallow counter's next modulus
* (D of its register) moves half an output period away from OUT; the register, clocked by OUT, moves
* MC a clock-to-Q after OUT rises at 137 and 236 cycles, and the IP takes MC on the OUT edge after
* that. So five periods of 32, three of 33 and one of 32 follow the 12 ns settling time.
* mc_phase > 0 moves MC instead at that share of an output period after those OUT edges
.param mc_phase=0
.param t_next_rise={122/fin}
.param t_next_fall={219/fin}
.param t_phase_rise={(137 + 32*mc_phase)/fin}
.param t_phase_fall={(236 + 33*mc_phase)/fin}
.param t_stop={305/fin}

.include "$ROOT/spice/div45.spice"
.include "$ROOT/spice/div8.spice"
.include "$ROOT/spice/husdiv.spice"

* SUPPLIES
* bench cells (MC and RSTN drivers, OUT load) have their own source, so idd is the IP's alone
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* INPUT
* EMF 2*ain differential behind 2 x 50 ohm: a matched load receives ain
vsp sp 0 sin(0 {ain/2} {fin} 0 0 0)
vsn sn 0 sin(0 {ain/2} {fin} 0 0 180)
rsp sp inp 50
rsn sn inn 50

* REFERENCE
iref vdd iref 50u

* MODULUS CONTROL AND RESET
* the swallow counter's next modulus, D of its register: a PWL with 100 ps edges through a kit inverter
vnextb nextb 0 pwl(0 {vdd} {t_next_rise} {vdd} {t_next_rise+100p} 0 {t_next_fall} 0 {t_next_fall+100p} {vdd})
xnextdrv nextb 0 0 vbench vbench next sky130_fd_sc_hd__inv_1
* its register, clocked by OUT (one of the three clock pins that OUT drives)
xmcreg out next 0 0 vbench vbench mcreg sky130_fd_sc_hd__dfxtp_1
* MC at another phase of the output period, for mc_phase > 0
vphaseb phaseb 0 pwl(0 {vdd} {t_phase_rise} {vdd} {t_phase_rise+100p} 0 {t_phase_fall} 0 {t_phase_fall+100p} {vdd})
xphasedrv phaseb 0 0 vbench vbench phase sky130_fd_sc_hd__inv_1
* a kit multiplexer drives the MC pin: the register at mc_phase = 0, the PWL otherwise
vsel sel 0 {mc_phase > 0 ? vdd : 0}
xmcmux mcreg phase sel 0 0 vbench vbench mc sky130_fd_sc_hd__mux2_1
vrstb rstb 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xrstdrv rstb 0 0 vbench vbench rstn sky130_fd_sc_hd__inv_1

* PRESCALER
xdut vdd 0 inp inn iref mc rstn 0 out husdiv

* OUT LOAD
* three counter flip-flop clock pins (the MC register above is the first) and the wire to them
xload2 out 0 0 0 vbench vbench lq2 sky130_fd_sc_hd__dfxtp_1
xload3 out 0 0 0 vbench vbench lq3 sky130_fd_sc_hd__dfxtp_1
cwire out 0 20f

* DEFINED START
.include "$ROOT/benches/start.spice"

.save v(inp) v(inn) v(vdd) v(out) v(mc) v(xdut.q2p) v(xdut.q2n) v(xdut.mc5p) v(xdut.mc5n) i(vdd)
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
wrdata divide.dat vin vsupply out mc q2 mc5p mc5n idd
.endc
.end
