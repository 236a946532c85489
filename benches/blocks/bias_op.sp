bias_op: bias operating voltages and supply current, started by ramping the reference
* IREF ramps in over 100 ns with the rail up: the block has no self-bias, so it follows the reference.
xb vdd 0 iref vbn vbck vcmi bias
vdd vdd 0 {vdd}
iref vdd iref pwl(0 0 100n 50u)
* a neighbour's gates on the bias lines: tails, clock gates via 5.5k, pair gates via 3.5k
cl1 vbn 0 1p
cl2 vbck 0 0.2p
cl3 vcmi 0 0.2p
.save v(vbn) v(vbck) v(vcmi) i(vdd)
.control
set num_threads=1
tran 1n 1u
* guard: a measure that finds nothing leaves a failing value
let vbn_v = 0
let vbck_v = 0
let vcmi_v = 0
let idd = -1
let tb = 1
meas tran vbn_v avg v(vbn) from=0.9u to=1u
meas tran vbck_v avg v(vbck) from=0.9u to=1u
meas tran vcmi_v avg v(vcmi) from=0.9u to=1u
meas tran idd avg i(vdd) from=0.9u to=1u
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
.endc
.end
