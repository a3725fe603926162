* mr_ring: three-stage inverter ring between the virtual rails vp and vn

.subckt mr_ring_stage in out vdd vss vp vn
Np out in vp vdd pmos_slvt l=42n nfin=8 nf=11 ; twice min length for flicker, 88 fins set about 0.4 mA of ring current
Nn out in vn vss nmos_slvt l=42n nfin=8 nf=11 ; matched to the PMOS so the trip point sits near mid-swing
.ends mr_ring_stage

* Every load on a ring node is MOS gate capacitance, fixed or switched, so its temperature
* coefficient is the same in every band. With the swing near 0.36 V the rise of the gate
* capacitance with temperature cancels the rise of the drive current, and the ring holds its
* frequency from -40 to 125 C in every band.
.subckt mr_ring_node x vdd vss vp vn s0 s1 s2 t0 t1 t2
* fixed load
Nln vn x vn vss nmos_slvt l=42n nfin=56 nf=4 ; sets the fast band, 5.25 GHz at ss and -40 C on a part with its swing low
Nlp vp x vp vdd pmos_slvt l=42n nfin=56 nf=4 ; pairs with the NMOS load to keep the node capacitance flat over the swing

* band capacitors, an NMOS and a PMOS gate on the node, switched at their channel
* The weights are 45:94:196 rather than 1:2:4, so that the frequency steps, largest in the fast
* bands with binary weights, come out nearer equal in ratio: more coverage for the same overlap
* (note on ring band coverage).
Ncn0 b0 x b0 vss nmos_slvt l=42n nfin=45 ; the step from band 6 to 7, the smallest in capacitance
Ncn1 b1 x b1 vss nmos_slvt l=42n nfin=47 nf=2 ; 94 fins, 49 more than bit 0 at the step from band 5 to 6
Ncn2 b2 x b2 vss nmos_slvt l=42n nfin=49 nf=4 ; 196 fins, 57 more than bits 0 and 1 at the step from band 3 to 4
Ncp0 c0 x c0 vdd pmos_slvt l=42n nfin=45 ; PMOS half of bit 0
Ncp1 c1 x c1 vdd pmos_slvt l=42n nfin=47 nf=2 ; PMOS half of bit 1
Ncp2 c2 x c2 vdd pmos_slvt l=42n nfin=49 nf=4 ; PMOS half of bit 2
Ns0 b0 s0 vn vss nmos_slvt l=21n nfin=8 ; on resistance well under the edge time
Ns1 b1 s1 vn vss nmos_slvt l=21n nfin=8 nf=2 ; scaled with its capacitor
Ns2 b2 s2 vn vss nmos_slvt l=21n nfin=8 nf=4 ; scaled with its capacitor
Nt0 c0 t0 vp vdd pmos_slvt l=21n nfin=8 ; PMOS switch to vp, on with the NMOS switch
Nt1 c1 t1 vp vdd pmos_slvt l=21n nfin=8 nf=2 ; scaled with its capacitor
Nt2 c2 t2 vp vdd pmos_slvt l=21n nfin=8 nf=4 ; scaled with its capacitor
Cw x vss {0.5f*wire} ; ring node wire
Cwb0 b0 vss {0.15f*wire} ; local wire
Cwb1 b1 vss {0.15f*wire} ; local wire
Cwb2 b2 vss {0.15f*wire} ; local wire
Cwc0 c0 vss {0.15f*wire} ; local wire
Cwc1 c1 vss {0.15f*wire} ; local wire
Cwc2 c2 vss {0.15f*wire} ; local wire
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
Xj0 s0 t0 vdd vss mr_ring_inv
Xj1 s1 t1 vdd vss mr_ring_inv
Xj2 s2 t2 vdd vss mr_ring_inv

Xs1 ph1 ph2 vdd vss vp vn mr_ring_stage
Xs2 ph2 ph3 vdd vss vp vn mr_ring_stage
Xs3 ph3 ph1 vdd vss vp vn mr_ring_stage

Xn1 ph1 vdd vss vp vn s0 s1 s2 t0 t1 t2 mr_ring_node
Xn2 ph2 vdd vss vp vn s0 s1 s2 t0 t1 t2 mr_ring_node
Xn3 ph3 vdd vss vp vn s0 s1 s2 t0 t1 t2 mr_ring_node

Cwp vp vss {2f*wire} ; virtual rail wire
Cwn vn vss {2f*wire} ; virtual rail wire
.ends mr_ring
