* Behavioural references

.subckt mr_bias_beh vdd vss en preset vcm vref0 nbias vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7
+ params: v0=0.45 vnbias=0.3 span=0.2
ecm vcm vss vdd vss 0.5
ev0 vref0 vss vol={v0*(v(en,vss)>0.5*vdd)}
enb nbias vss vol={vnbias*(v(en,vss)>0.5*vdd)}
et0 vtap0 vss vol={0.5*v(vdd,vss) - 0.5*span}
et1 vtap1 vss vol={0.5*v(vdd,vss) - 0.5*span + span/7}
et2 vtap2 vss vol={0.5*v(vdd,vss) - 0.5*span + 2*span/7}
et3 vtap3 vss vol={0.5*v(vdd,vss) - 0.5*span + 3*span/7}
et4 vtap4 vss vol={0.5*v(vdd,vss) - 0.5*span + 4*span/7}
et5 vtap5 vss vol={0.5*v(vdd,vss) - 0.5*span + 5*span/7}
et6 vtap6 vss vol={0.5*v(vdd,vss) - 0.5*span + 6*span/7}
et7 vtap7 vss vol={0.5*v(vdd,vss) + 0.5*span}
.ends
