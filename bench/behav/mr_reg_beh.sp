* Behavioural fully differential regulator, one pole

.subckt mr_reg_beh vdd vss vcp vcn vref0 vcm nbias en vp vn params: gain=0.13 pole=300meg rout=0.5
etop top vss vol={v(vcm,vss) + 0.5*(v(vref0,vss) + gain*v(vcp,vcn))}
ebottom bottom vss vol={v(vcm,vss) - 0.5*(v(vref0,vss) + gain*v(vcp,vcn))}
rtop top topf 1k
ctop topf vss {1/(6.2832*pole*1k)}
rbottom bottom bottomf 1k
cbottom bottomf vss {1/(6.2832*pole*1k)}
ep vpx vss topf vss 1
rp vpx vp {rout}
en vnx vss bottomf vss 1
rn vnx vn {rout}
cdecap vp vn 1p
.ends
