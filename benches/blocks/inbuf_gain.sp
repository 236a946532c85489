inbuf_gain: input buffer gain from the pins to CK, loaded by div45 itself
* Source: each side EMF +-ain/2 peak behind 50 ohm, so a matched 100 ohm sees ain ppd.
* Four buffers at once: a 150 mV 2.5 GHz, b 150 mV 2.6 GHz (and .ac), c 400 mV 2.5 GHz, d 400 mV 2.6 GHz.
.param ain1=0.15 ain2=0.4 f1=2.5e9 f2=2.6e9
* one bias, with its own supply
vddb vddb 0 {vdd}
iref vddb iref 50u
xb vddb 0 iref 0 vbn vbck vcmi hold bias
* clock load: div45 itself, dividing by four on its own supply
.include "$ROOT/spice/div45.spice"
vdl vdl 0 {vdd}
* a
vdda vdda 0 {vdd}
vapa spa 0 sin(0 {ain1/2} {f1})
vana sna 0 sin(0 {-ain1/2} {f1})
rapa spa inpa 50
rana sna inna 50
xa vdda 0 inpa inna vbn vbck vcmi 0 ckpa ckna inbuf
xla vdl 0 ckpa ckna 0 vdl q2pa q2na div45
* b, also the .ac source
vddbb vddbb 0 {vdd}
vapb spb 0 dc 0 ac 0.5 sin(0 {ain1/2} {f2})
vanb snb 0 dc 0 ac 0.5 180 sin(0 {-ain1/2} {f2})
rapb spb inpb 50
ranb snb innb 50
xbb vddbb 0 inpb innb vbn vbck vcmi 0 ckpb cknb inbuf
xlb vdl 0 ckpb cknb 0 vdl q2pb q2nb div45
* c, its supply current is the figure
vddc vddc 0 {vdd}
vapc spc 0 sin(0 {ain2/2} {f1})
vanc snc 0 sin(0 {-ain2/2} {f1})
rapc spc inpc 50
ranc snc innc 50
xc vddc 0 inpc innc vbn vbck vcmi 0 ckpc cknc inbuf
xlc vdl 0 ckpc cknc 0 vdl q2pc q2nc div45
* d
vddd vddd 0 {vdd}
vapd spd 0 sin(0 {ain2/2} {f2})
vand snd 0 sin(0 {-ain2/2} {f2})
rapd spd inpd 50
rand snd innd 50
xd vddd 0 inpd innd vbn vbck vcmi 0 ckpd cknd inbuf
xld vdl 0 ckpd cknd 0 vdl q2pd q2nd div45
.save v(xbb.gp) v(xbb.gn) v(xbb.dp) v(xbb.dn) v(inpa) v(inna) v(ckpa) v(ckna) v(inpb) v(innb) v(ckpb) v(cknb) v(inpc) v(innc) v(ckpc) v(cknc) v(inpd) v(innd) v(ckpd) v(cknd) i(vddc) i(vapb) v(vbck)
.control
set num_threads=1
* small signal at b: pins to CK, and the pins' differential impedance
ac dec 50 1e7 2e10
let ac_gain_db = -99
let rin_ohm = 0
let f3 = 0
let g = db(v(ckpb)-v(cknb)) - db(v(inpb)-v(innb))
let zin = (v(inpb)-v(innb))/(-i(vapb))
let rin = real(zin)
meas ac ac_gain_db find g at=2.6e9
meas ac rin_ohm find rin at=2.5e9
meas ac gpk max g
let g3 = gpk - 3
meas ac f3 when g=g3 fall=last
let f3db_ghz = f3/1e9
echo "ac_gain_db = $&ac_gain_db"
echo "f3db_ghz = $&f3db_ghz"
echo "rin_ohm = $&rin_ohm"
* the model's stages at b, each a ratio of differential magnitudes: termination (pins against the
* matched load's 0.5), input coupling (pins to the pair's gates GP/GN), the pair (gates to drains
* DP/DN) at 0.5 to 4 GHz, output coupling (drains to CK, div45's load); the ratios at 2.0 and
* 3.0 GHz. The model's own figure is at 2.5 GHz: no frequency here lies within 0.1 GHz of it
let vpins = v(inpb) - v(innb)
let vgate = v(xbb.gp) - v(xbb.gn)
let vdrain = v(xbb.dp) - v(xbb.dn)
let vck = v(ckpb) - v(cknb)
let kterm = mag(vpins)/0.5
let kin = mag(vgate)/mag(vpins)
let apair = mag(vdrain)/mag(vgate)
let kout = mag(vck)/mag(vdrain)
foreach fk 2.0e9 3.0e9
 let tag = floor($fk/1e6 + 0.5)
 meas ac kt find kterm at=$fk
 meas ac ki find kin at=$fk
 meas ac ko find kout at=$fk
 echo "k_term_f$&tag = $&kt"
 echo "k_in_f$&tag = $&ki"
 echo "k_out_f$&tag = $&ko"
end
foreach fa 0.5e9 1.0e9 1.5e9 2.0e9 2.3e9 2.7e9 3.0e9 3.5e9 4.0e9
 meas ac ab find apair at=$fa
 let tag = floor($fa/1e6 + 0.5)
 echo "buf_gain_vv_f$&tag = $&ab"
end
* large signal: coupling RCs are 2.9 ns, so measure after 10 ns (3.4 RC)
tran 1p 12n 0 1p
let cka = v(ckpa)-v(ckna)
let ckb = v(ckpb)-v(cknb)
let ckc = v(ckpc)-v(cknc)
let ckd = v(ckpd)-v(cknd)
let inb = v(inpb)-v(innb)
* guard: a measure that finds nothing leaves 0, which fails every row
let cka_pp = 0
let ckb_pp = 0
let ckc_pp = 0
let ckd_pp = 0
let inb_pp = 1
let iddc = -1
meas tran cka_pp pp cka from=10n to=12n
meas tran ckb_pp pp ckb from=10n to=12n
meas tran ckc_pp pp ckc from=10n to=12n
meas tran ckd_pp pp ckd from=10n to=12n
meas tran inb_pp pp inb from=10n to=12n
meas tran iddc avg i(vddc) from=10n to=12n
let ck150_2g5_mvppd = cka_pp*1e3
let ck150_2g6_mvppd = ckb_pp*1e3
let ck400_2g5_mvppd = ckc_pp*1e3
let ck400_2g6_mvppd = ckd_pp*1e3
let ain_mvppd = inb_pp*1e3
let gain_vv = ckb_pp/inb_pp
let idd_ma = -iddc*1e3
echo "ck150_2g5_mvppd = $&ck150_2g5_mvppd"
echo "ck150_2g6_mvppd = $&ck150_2g6_mvppd"
echo "ck400_2g5_mvppd = $&ck400_2g5_mvppd"
echo "ck400_2g6_mvppd = $&ck400_2g6_mvppd"
echo "ain_mvppd = $&ain_mvppd"
echo "gain_vv = $&gain_vv"
echo "idd_ma = $&idd_ma"
.endc
.end
