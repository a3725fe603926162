* Loop filter with ideal preset switches

.subckt mr_lf_beh vdd vss vcp vcn preset psel0 psel1 psel2 vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7
+ params: r=6.5k c1=23p c2=1p gon=10m

* split filter
rp vcp zp {r*rscale}
c1p zp vss {c1*cscale}
c2p vcp vss {c2*cscale}
rn vcn zn {r*rscale}
c1n zn vss {c1*cscale}
c2n vcn vss {c2*cscale}

* preset to the selected taps
bcode code vss v={(v(psel0,vss)>0.5*vdd) + 2*(v(psel1,vss)>0.5*vdd) + 4*(v(psel2,vss)>0.5*vdd)}
bpick tapp vss v={v(code,vss)<0.5 ? v(vtap0,vss) : v(code,vss)<1.5 ? v(vtap1,vss) : v(code,vss)<2.5 ? v(vtap2,vss) :
+ v(code,vss)<3.5 ? v(vtap3,vss) : v(code,vss)<4.5 ? v(vtap4,vss) : v(code,vss)<5.5 ? v(vtap5,vss) :
+ v(code,vss)<6.5 ? v(vtap6,vss) : v(vtap7,vss)}
bmirror tapn vss v={v(code,vss)<0.5 ? v(vtap7,vss) : v(code,vss)<1.5 ? v(vtap6,vss) : v(code,vss)<2.5 ? v(vtap5,vss) :
+ v(code,vss)<3.5 ? v(vtap4,vss) : v(code,vss)<4.5 ? v(vtap3,vss) : v(code,vss)<5.5 ? v(vtap2,vss) :
+ v(code,vss)<6.5 ? v(vtap1,vss) : v(vtap0,vss)}
bon on vss v={gon*(v(preset,vss)>0.5*vdd)}
bsetp vcp vss i={v(on,vss)*(v(vcp,vss)-v(tapp,vss))}
bsetzp zp vss i={v(on,vss)*(v(zp,vss)-v(tapp,vss))}
bsetn vcn vss i={v(on,vss)*(v(vcn,vss)-v(tapn,vss))}
bsetzn zn vss i={v(on,vss)*(v(zn,vss)-v(tapn,vss))}
.ends
