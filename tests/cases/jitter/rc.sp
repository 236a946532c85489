rc: the known answer for model/jitter.py, 1 kohm across 1 pF at 27 C (kT/C = 64.37 uV rms)
* generates rc_noise.dat: cd tests/cases/jitter && ngspice -b rc.sp
.options sparse
.temp 27
vin nin 0 dc 0 ac 1
rin nin a 1e12 noisy=0
r1 a 0 1k
c1 a 0 1p
.control
noise v(a) vin dec 20 1e5 1e11
setplot previous
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata rc_noise.dat onoise_spectrum
.endc
.end
