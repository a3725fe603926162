* Behavioural differential charge pump with common-mode feedback

.subckt mr_cp_beh vdd vss up upb dn dnb icp0 icp1 icp2 icp3 vcm en vcp vcn params: imin=12u ratio=1.06 gcm=20u

* pump current from the trim code
bcode code vss v={(v(icp0,vss)>0.5*vdd) + 2*(v(icp1,vss)>0.5*vdd) + 4*(v(icp2,vss)>0.5*vdd) + 8*(v(icp3,vss)>0.5*vdd)}
bcurrent current vss v={imin*pow(ratio, v(code,vss))*(v(en,vss)>0.5*vdd)}

* switched currents, smooth edges
bsteer steer vss v={0.5*tanh((v(up,vss)-0.5*vdd)/0.02) - 0.5*tanh((v(dn,vss)-0.5*vdd)/0.02)}
bpush vss vcp i={v(current,vss)*v(steer,vss)}
bpull vss vcn i={-v(current,vss)*v(steer,vss)}

* common-mode feedback
bcmp vss vcp i={gcm*(v(vcm,vss) - 0.5*(v(vcp,vss)+v(vcn,vss)))}
bcmn vss vcn i={gcm*(v(vcm,vss) - 0.5*(v(vcp,vss)+v(vcn,vss)))}
.ends
