* Behavioural level-restoring buffer

.subckt mr_buf_beh vdd vss ph1 vp vn clkp clkn params: rout=200
bp drivep vss v={0.5*v(vdd,vss)*(1 + tanh((v(ph1,vss) - 0.5*(v(vp,vss)+v(vn,vss)))/0.02))}
bn driven vss v={0.5*v(vdd,vss)*(1 - tanh((v(ph1,vss) - 0.5*(v(vp,vss)+v(vn,vss)))/0.02))}
rp drivep clkp {rout}
rn driven clkn {rout}
.ends
