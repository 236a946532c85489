inbuf_supply: the buffer loads' supply VDDI: MS's operating point, R13's share and the VDD-to-VDDI pole
* The bias and the buffer on one rail carrying a unit AC source; the reference on its own supply, the
* input pins idle behind 50 ohm, each clock output loaded by div45's 45 fF of clock gates. PD low.
vdd vdd 0 dc {vdd} ac 1
vref vref 0 {vdd}
iref vref iref 50u
xb vdd 0 iref 0 vbn vbck vcmi hold bias
rinp inp 0 50
rinn inn 0 50
xa vdd 0 inp inn vbn vbck vcmi 0 ckp ckn inbuf
clp ckp 0 45f
cln ckn 0 45f
.control
set num_threads=1
op
* MS's source-drain voltage and saturation voltage, its current and the pair's tail current
let ms_vsd_v = abs(@m.xa.xms.msky130_fd_pr__pfet_01v8[vds])
let ms_vdsat_v = abs(@m.xa.xms.msky130_fd_pr__pfet_01v8[vdsat])
let ms_id = abs(@m.xa.xms.msky130_fd_pr__pfet_01v8[id])
let tail = abs(@m.xa.xm3.msky130_fd_pr__nfet_01v8[id])
let ms_sat_margin_v = ms_vsd_v - ms_vdsat_v
let ms_ma = ms_id*1e3
let tail_ma = tail*1e3
* what MS does not carry comes through R13 (VDDI's only other feed)
let ms_share_pct = 100*ms_id/tail
let r13_share_pct = 100 - ms_share_pct
let vddi_v = v(xa.vddi)
echo "ms_vsd_v = $&ms_vsd_v"
echo "ms_vdsat_v = $&ms_vdsat_v"
echo "ms_sat_margin_v = $&ms_sat_margin_v"
echo "ms_ma = $&ms_ma"
echo "tail_ma = $&tail_ma"
echo "ms_share_pct = $&ms_share_pct"
echo "r13_share_pct = $&r13_share_pct"
echo "vddi_v = $&vddi_v"
* the rail's transfer to VDDI and its -3 dB point
ac dec 100 1e4 1e10
let h = mag(v(xa.vddi))
let h0 = h[0]
let h3 = h0/sqrt(2)
let fpole = 0
meas ac fpole when h=h3 fall=1
let vddi_pole_mhz = fpole/1e6
let vddi_tau_ns = 1e9/(2*pi*fpole)
echo "vddi_dc_gain = $&h0"
echo "vddi_pole_mhz = $&vddi_pole_mhz"
echo "vddi_tau_ns = $&vddi_tau_ns"
.endc
.end
