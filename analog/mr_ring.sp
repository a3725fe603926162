* mr_ring: three-stage inverter ring between the virtual rails vp and vn

.subckt mr_ring_stage in out vdd vss vp vn
Np out in vp vdd pmos_slvt l=42n nfin=8 nf=11 ; twice min length for flicker, 88 fins set about 0.6 mA of ring current
Nn out in vn vss nmos_slvt l=42n nfin=8 nf=11 ; matched to the PMOS so the trip point sits near mid-swing
.ends mr_ring_stage

.subckt mr_ring_node x vdd vss vp vn s0 s1 s2
* fixed load
Nln vn x vn vss nmos_slvt l=42n nfin=49 nf=10 ; 490 fins of MOS load set the fast band, which then barely follows the passive spread
Nlp vp x vp vdd pmos_slvt l=42n nfin=49 nf=10 ; pairs with the NMOS load to keep the node capacitance flat over the swing

* band capacitors
C0 x b0 {6.5f*cscale} ; one band step, 6 to 9% at tt, largest at the fast end
C1 x b1 {13f*cscale} ; twice the unit
C2 x b2 {26f*cscale} ; four times the unit
Ns0 b0 s0 vn vss nmos_slvt l=21n nfin=8 ; on resistance well under the edge time, off capacitance small against the unit
Ns1 b1 s1 vn vss nmos_slvt l=21n nfin=8 nf=2 ; scaled with its capacitor
Ns2 b2 s2 vn vss nmos_slvt l=21n nfin=8 nf=4 ; scaled with its capacitor
Cw x vss {0.5f*wire} ; ring node wire
Cw0 b0 vss {0.15f*wire} ; local wire
Cw1 b1 vss {0.15f*wire} ; local wire
Cw2 b2 vss {0.15f*wire} ; local wire
.ends mr_ring_node

.subckt mr_ring_inv in out vdd vss
Np out in vdd vdd pmos_slvt l=21n nfin=3 ; static switch driver
Nn out in vss vss nmos_slvt l=21n nfin=3 ; static switch driver
Cw out vss {0.15f*wire} ; local wire
.ends mr_ring_inv

.subckt mr_ring vdd vss vp vn band0 band1 band2 ph1 ph2 ph3
* A band bit at 1 opens its switches, so the frequency rises with the code.
Xi0 band0 s0 vdd vss mr_ring_inv
Xi1 band1 s1 vdd vss mr_ring_inv
Xi2 band2 s2 vdd vss mr_ring_inv

Xs1 ph1 ph2 vdd vss vp vn mr_ring_stage
Xs2 ph2 ph3 vdd vss vp vn mr_ring_stage
Xs3 ph3 ph1 vdd vss vp vn mr_ring_stage

Xn1 ph1 vdd vss vp vn s0 s1 s2 mr_ring_node
Xn2 ph2 vdd vss vp vn s0 s1 s2 mr_ring_node
Xn3 ph3 vdd vss vp vn s0 s1 s2 mr_ring_node

Cwp vp vss {2f*wire} ; virtual rail wire
Cwn vn vss {2f*wire} ; virtual rail wire
.ends mr_ring
