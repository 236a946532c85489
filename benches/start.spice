* Defined start for the divider benches
* div45 in state Q1Q2Q3 = 000 with its masters loaded; the counter at A B C = 1 1 0, so OUT rises
* on the second Q2 fall. MCML low is taken 0.45 V under the rail.
.ic v(xdut.xdiv45.q1p)={vdd-0.45} v(xdut.xdiv45.q1n)={vdd}
+ v(xdut.q2p)={vdd-0.45} v(xdut.q2n)={vdd}
+ v(xdut.xdiv45.q3p)={vdd-0.45} v(xdut.xdiv45.q3n)={vdd}
+ v(xdut.xdiv45.m1p)={vdd} v(xdut.xdiv45.m1n)={vdd-0.45}
+ v(xdut.xdiv45.m2p)={vdd-0.45} v(xdut.xdiv45.m2n)={vdd}
+ v(xdut.xdiv45.m3p)={vdd-0.45} v(xdut.xdiv45.m3n)={vdd}
+ v(xdut.xdiv8.a)={vdd} v(xdut.xdiv8.ab)=0 v(xdut.xdiv8.xa.m)={vdd} v(xdut.xdiv8.xa.mb)=0
+ v(xdut.xdiv8.b)={vdd} v(xdut.xdiv8.bb)=0 v(xdut.xdiv8.xb.m)=0 v(xdut.xdiv8.xb.mb)={vdd}
+ v(xdut.xdiv8.c)=0 v(xdut.xdiv8.cb)={vdd} v(xdut.xdiv8.xc.m)={vdd} v(xdut.xdiv8.xc.mb)=0
+ v(xdut.xdiv8.r)=0 v(xdut.xdiv8.rb)={vdd} v(xdut.xdiv8.xr.m)=0 v(xdut.xdiv8.xr.mb)={vdd}
