bias_branches: each bias branch's current against its design, on the block alone, loaded as its neighbours load it
* IREF ramps in over 100 ns with the rail up, PD low, as in bias_op; the lines carry the neighbours'
* gates (tails on VBN, clock gates via 5.5k on VBCK, pair gates via 3.5k on VCMI), which draw no DC.
* The design currents (DR-22): the two M2 stacks together 8/9 of IREF (44.4 uA), the VBCK replica M6
* 10/8 of that (55.6 uA), the VCMI branch M7 and R2 9/8 (50 uA).
* The extraction renumbers the devices, so no branch can be probed by name: each is read by a sense
* copy of its NMOS beside the block, the same device at the branch's own terminal voltages (gate, drain
* and source probed on the block through buffers, so the copy loads nothing). The copies are written
* as the extraction writes the block's devices: w, l and junctions, no nrd/nrs (which the schematic's
* symbols give, and which make a 2 um finger 2.4% weaker at the same bias). Without mismatch a copy
* carries its branch's current; on the schematic (--schematic) read the branches from bias_op.
xb vdd 0 iref pd vbn vbck vcmi hold bias
vdd vdd 0 {vdd}
vpd pd 0 0
iref vdd iref pwl(0 0 100n 50u)
cl1 vbn 0 1p
cl2 vbck 0 0.2p
cl3 vcmi 0 0.2p
* the branches' terminal voltages, buffered
evbn gvbn 0 vbn 0 1
evbck gvbck 0 vbck 0 1
evcmi gvcmi 0 vcmi 0 1
epg dpg 0 xb.pg 0 1
enet3 snet3 0 xb.net3 0 1
* sense copies, each drain through a 0 V ammeter: one M2 stack (M2A over M2B), M6, M7
vs2 dpg d2 0
xs2a d2 gvbn n2 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs2b n2 gvbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vs6 gvbck d6 0
xs6 d6 gvbck 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vs7 gvcmi d7 0
xs7 d7 gvcmi snet3 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
.save v(vbn) v(vbck) v(vcmi) v(xb.pg) v(xb.net3) i(vdd) i(vs2) i(vs6) i(vs7)
.control
set num_threads=1
tran 1n 1u
* guard: a measure that finds nothing leaves a failing value
let vbn_v = 0
let vbck_v = 0
let vcmi_v = 0
let pg_v = 0
let idd = -1
let i2 = 0
let i6 = 0
let i7 = 0
meas tran vbn_v avg v(vbn) from=0.9u to=1u
meas tran vbck_v avg v(vbck) from=0.9u to=1u
meas tran vcmi_v avg v(vcmi) from=0.9u to=1u
meas tran pg_v avg v(xb.pg) from=0.9u to=1u
meas tran idd avg i(vdd) from=0.9u to=1u
meas tran i2 avg i(vs2) from=0.9u to=1u
meas tran i6 avg i(vs6) from=0.9u to=1u
meas tran i7 avg i(vs7) from=0.9u to=1u
* the two stacks are equal: twice the copy
let i_m2_ua = 2*i2*1e6
let i_vbck_ua = i6*1e6
let i_vcmi_ua = i7*1e6
let err_m2_pct = 100*(i_m2_ua/(50*8/9) - 1)
let err_vbck_pct = 100*(i_vbck_ua/(50*10/9) - 1)
let err_vcmi_pct = 100*(i_vcmi_ua/50 - 1)
let idd_ma = -idd*1e3
echo "vbn_v = $&vbn_v"
echo "vbck_v = $&vbck_v"
echo "vcmi_v = $&vcmi_v"
echo "pg_v = $&pg_v"
echo "idd_ma = $&idd_ma"
echo "i_m2_ua = $&i_m2_ua"
echo "i_vbck_ua = $&i_vbck_ua"
echo "i_vcmi_ua = $&i_vcmi_ua"
echo "err_m2_pct = $&err_m2_pct"
echo "err_vbck_pct = $&err_vbck_pct"
echo "err_vcmi_pct = $&err_vcmi_pct"
* the row: every branch, each judged
echo "branch_err_pct = $&err_m2_pct"
echo "branch_err_pct = $&err_vbck_pct"
echo "branch_err_pct = $&err_vcmi_pct"
.endc
.end
