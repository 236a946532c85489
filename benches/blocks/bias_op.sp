bias_op: bias operating voltages, branch currents and supply current, started by ramping the reference
* IREF ramps in over 100 ns with the rail up: the block has no self-bias, so it follows the reference.
* PD low throughout. The branches' design currents: the M2 stacks 8/9 of IREF (44.4 uA), the VBCK
* replica M6 10/8 of that (55.6 uA), the VCMI branch 9/8 (50 uA)
xb vdd 0 iref pd vbn vbck vcmi hold bias
vdd vdd 0 {vdd}
vpd pd 0 0
iref vdd iref pwl(0 0 100n 50u)
* a neighbour's gates on the bias lines: tails, clock gates via 5.5k, pair gates via 3.5k
cl1 vbn 0 1p
cl2 vbck 0 0.2p
cl3 vcmi 0 0.2p
.save v(vbn) v(vbck) v(vcmi) i(vdd) v(hold) v(xb.pg)
.save @m.xb.xm2a.msky130_fd_pr__nfet_01v8[id] @m.xb.xm2c.msky130_fd_pr__nfet_01v8[id]
.save @m.xb.xm6.msky130_fd_pr__nfet_01v8[id] @m.xb.xm7.msky130_fd_pr__nfet_01v8[id]
.control
set num_threads=1
tran 1n 1u
* guard: a measure that finds nothing leaves a failing value
let vbn_v = 0
let vbck_v = 0
let vcmi_v = 0
let idd = -1
let tb = 1
let i2a = 0
let i2c = 0
let i6 = 0
let i7 = 0
let hold_v = 1
let pg_v = 0
meas tran vbn_v avg v(vbn) from=0.9u to=1u
meas tran vbck_v avg v(vbck) from=0.9u to=1u
meas tran vcmi_v avg v(vcmi) from=0.9u to=1u
meas tran idd avg i(vdd) from=0.9u to=1u
meas tran i2a avg @m.xb.xm2a.msky130_fd_pr__nfet_01v8[id] from=0.9u to=1u
meas tran i2c avg @m.xb.xm2c.msky130_fd_pr__nfet_01v8[id] from=0.9u to=1u
meas tran i6 avg @m.xb.xm6.msky130_fd_pr__nfet_01v8[id] from=0.9u to=1u
meas tran i7 avg @m.xb.xm7.msky130_fd_pr__nfet_01v8[id] from=0.9u to=1u
meas tran hold_v avg v(hold) from=0.9u to=1u
* the stacks' drain, the PMOS gate line
meas tran pg_v avg v(xb.pg) from=0.9u to=1u
* each branch against its design current, in percent
let i_m2_ua = (i2a + i2c)*1e6
let i_vbck_ua = i6*1e6
let i_vcmi_ua = i7*1e6
let err_m2_pct = 100*(i_m2_ua/(50*8/9) - 1)
let err_vbck_pct = 100*(i_vbck_ua/(50*10/9) - 1)
let err_vcmi_pct = 100*(i_vcmi_ua/50 - 1)
let idd_ma = -idd*1e3
* start-up: time for VBCK to come within 2% of its final level
let vb98 = 0.98*vbck_v
meas tran tb when v(vbck)=vb98 rise=1
let start_ns = tb*1e9
echo "vbn_v = $&vbn_v"
echo "vbck_v = $&vbck_v"
echo "vcmi_v = $&vcmi_v"
echo "idd_ma = $&idd_ma"
echo "start_ns = $&start_ns"
echo "i_m2_ua = $&i_m2_ua"
echo "i_vbck_ua = $&i_vbck_ua"
echo "i_vcmi_ua = $&i_vcmi_ua"
echo "err_m2_pct = $&err_m2_pct"
echo "err_vbck_pct = $&err_vbck_pct"
echo "err_vcmi_pct = $&err_vcmi_pct"
echo "hold_v = $&hold_v"
echo "pg_v = $&pg_v"
.endc
.end
