* mr_buf: ring node to full-rail differential clock

.subckt mr_buf vdd vss ph1 vp vn clkp clkn

* ring mid-level
Rt vp vmid {50k*rscale} ; 4.5 uA from the rails, small against the ring current
Rb vmid vn {50k*rscale} ; equal to Rt so vmid sits at (vp+vn)/2
Cm vmid vss {20f*cscale} ; holds vmid against kickback from the tail gates, 0.5 ns with the divider

* tail bias
* The tail current is set by a resistor of the same kind as the loads, so the swing does
* not follow the passive spread.
Rbias vdd nb {30k*rscale} ; 15 uA at tt, a twelfth of each tail
Nbias0 nb nb vss vss nmos_slvt l=20n nfin=2 ; mirror reference, one of two
Nbias1 nb nb vss vss nmos_slvt l=20n nfin=2 ; one of two
Cbias nb vss {20f*cscale} ; holds nb against kickback from the tails

* input pair, ph1 against vmid
* Every device here is split into separate instances so that the threshold offsets
* average. The tails are split too, because the swing, and with it the duty cycle,
* follows their current.
Nt1a t1 nb vss vss nmos_slvt l=20n nfin=8 ; one of six, 48 fins carry the tail current at 70 mV when ph1 is low at ss and 125 C
Nt1b t1 nb vss vss nmos_slvt l=20n nfin=8 ; one of six
Nt1c t1 nb vss vss nmos_slvt l=20n nfin=8 ; one of six
Nt1d t1 nb vss vss nmos_slvt l=20n nfin=8 ; one of six
Nt1e t1 nb vss vss nmos_slvt l=20n nfin=8 ; one of six
Nt1f t1 nb vss vss nmos_slvt l=20n nfin=8 ; one of six
Rl1 vdd o1 {4k*rscale} ; 0.45 to 0.55 V of swing, no device mismatch in the load
Rl2 vdd o2 {4k*rscale} ; matches Rl1
Ni0 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24 single fins, 24 fins load the ring node with about 1 fF
Ni1 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni2 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni3 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni4 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni5 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni6 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni7 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni8 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni9 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni10 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni11 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni12 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni13 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni14 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni15 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni16 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni17 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni18 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni19 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni20 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni21 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni22 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Ni23 o1 ph1 t1 vss nmos_slvt l=20n nfin=1 ; one of 24
Nr0 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni0
Nr1 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni1
Nr2 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni2
Nr3 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni3
Nr4 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni4
Nr5 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni5
Nr6 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni6
Nr7 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni7
Nr8 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni8
Nr9 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni9
Nr10 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni10
Nr11 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni11
Nr12 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni12
Nr13 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni13
Nr14 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni14
Nr15 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni15
Nr16 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni16
Nr17 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni17
Nr18 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni18
Nr19 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni19
Nr20 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni20
Nr21 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni21
Nr22 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni22
Nr23 o2 vmid t1 vss nmos_slvt l=20n nfin=1 ; matches Ni23

* second pair
* The first stage swings further on the ph1 side than on the vmid side. A fully
* differential second stage restores equal swings before the inverters.
Nt2a t2 nb vss vss nmos_slvt l=20n nfin=8 ; as Nt1a
Nt2b t2 nb vss vss nmos_slvt l=20n nfin=8 ; as Nt1b
Nt2c t2 nb vss vss nmos_slvt l=20n nfin=8 ; as Nt1c
Nt2d t2 nb vss vss nmos_slvt l=20n nfin=8 ; as Nt1d
Nt2e t2 nb vss vss nmos_slvt l=20n nfin=8 ; as Nt1e
Nt2f t2 nb vss vss nmos_slvt l=20n nfin=8 ; as Nt1f
Rl3 vdd p1 {4k*rscale} ; same swing as the first stage
Rl4 vdd p2 {4k*rscale} ; matches Rl3
Nj0 p1 o2 t2 vss nmos_slvt l=20n nfin=1 ; one of 12 single fins
Nj1 p1 o2 t2 vss nmos_slvt l=20n nfin=1 ; one of 12
Nj2 p1 o2 t2 vss nmos_slvt l=20n nfin=1 ; one of 12
Nj3 p1 o2 t2 vss nmos_slvt l=20n nfin=1 ; one of 12
Nj4 p1 o2 t2 vss nmos_slvt l=20n nfin=1 ; one of 12
Nj5 p1 o2 t2 vss nmos_slvt l=20n nfin=1 ; one of 12
Nj6 p1 o2 t2 vss nmos_slvt l=20n nfin=1 ; one of 12
Nj7 p1 o2 t2 vss nmos_slvt l=20n nfin=1 ; one of 12
Nj8 p1 o2 t2 vss nmos_slvt l=20n nfin=1 ; one of 12
Nj9 p1 o2 t2 vss nmos_slvt l=20n nfin=1 ; one of 12
Nj10 p1 o2 t2 vss nmos_slvt l=20n nfin=1 ; one of 12
Nj11 p1 o2 t2 vss nmos_slvt l=20n nfin=1 ; one of 12
Nk0 p2 o1 t2 vss nmos_slvt l=20n nfin=1 ; matches Nj0
Nk1 p2 o1 t2 vss nmos_slvt l=20n nfin=1 ; matches Nj1
Nk2 p2 o1 t2 vss nmos_slvt l=20n nfin=1 ; matches Nj2
Nk3 p2 o1 t2 vss nmos_slvt l=20n nfin=1 ; matches Nj3
Nk4 p2 o1 t2 vss nmos_slvt l=20n nfin=1 ; matches Nj4
Nk5 p2 o1 t2 vss nmos_slvt l=20n nfin=1 ; matches Nj5
Nk6 p2 o1 t2 vss nmos_slvt l=20n nfin=1 ; matches Nj6
Nk7 p2 o1 t2 vss nmos_slvt l=20n nfin=1 ; matches Nj7
Nk8 p2 o1 t2 vss nmos_slvt l=20n nfin=1 ; matches Nj8
Nk9 p2 o1 t2 vss nmos_slvt l=20n nfin=1 ; matches Nj9
Nk10 p2 o1 t2 vss nmos_slvt l=20n nfin=1 ; matches Nj10
Nk11 p2 o1 t2 vss nmos_slvt l=20n nfin=1 ; matches Nj11

* first inverters, cross-coupled
Npa1 a1 p1 vdd vdd pmos_slvt l=20n nfin=2 ; small load on the resistive stage
Nna1 a1 p1 vss vss nmos_slvt l=20n nfin=2 ; matches the PMOS
Npa2 a2 p2 vdd vdd pmos_slvt l=20n nfin=2 ; matches Npa1
Nna2 a2 p2 vss vss nmos_slvt l=20n nfin=2 ; matches Nna1
Npka1 a2 a1 vdd vdd pmos_slvt l=20n nfin=1 ; half the driver, pulls the crossings together without latching
Nnka1 a2 a1 vss vss nmos_slvt l=20n nfin=1 ; half the driver
Npka2 a1 a2 vdd vdd pmos_slvt l=20n nfin=1 ; half the driver
Nnka2 a1 a2 vss vss nmos_slvt l=20n nfin=1 ; half the driver

* second inverters, cross-coupled
Npb1 b1 a1 vdd vdd pmos_slvt l=20n nfin=5 ; fan-out of about three to the output stage
Nnb1 b1 a1 vss vss nmos_slvt l=20n nfin=5 ; matches the PMOS
Npb2 b2 a2 vdd vdd pmos_slvt l=20n nfin=5 ; matches Npb1
Nnb2 b2 a2 vss vss nmos_slvt l=20n nfin=5 ; matches Nnb1
Npkb1 b2 b1 vdd vdd pmos_slvt l=20n nfin=1 ; a fifth of the driver
Nnkb1 b2 b1 vss vss nmos_slvt l=20n nfin=1 ; a fifth of the driver
Npkb2 b1 b2 vdd vdd pmos_slvt l=20n nfin=1 ; a fifth of the driver
Nnkb2 b1 b2 vss vss nmos_slvt l=20n nfin=1 ; a fifth of the driver

* output drivers, cross-coupled
Npc1 clkp b1 vdd vdd pmos_slvt l=20n nfin=15 ; edges of 13 ps (20 to 80%) at ss and 125 C into two INVx4 plus the divider and counter clocks
Nnc1 clkp b1 vss vss nmos_slvt l=20n nfin=12 ; PMOS is 25% wider so the output crosses vdd/2 at mid-edge
Npc2 clkn b2 vdd vdd pmos_slvt l=20n nfin=15 ; matches Npc1
Nnc2 clkn b2 vss vss nmos_slvt l=20n nfin=12 ; matches Nnc1
Npkc1 clkn clkp vdd vdd pmos_slvt l=20n nfin=2 ; about a seventh of the driver, aligns clkp and clkn crossings
Nnkc1 clkn clkp vss vss nmos_slvt l=20n nfin=2 ; about a seventh of the driver
Npkc2 clkp clkn vdd vdd pmos_slvt l=20n nfin=2 ; about a seventh of the driver
Nnkc2 clkp clkn vss vss nmos_slvt l=20n nfin=2 ; about a seventh of the driver

* wire
Cw1 vmid vss {0.15f*wire} ; local net
Cw2 t1 vss {0.15f*wire} ; local net
Cw14 nb vss {0.15f*wire} ; local net
Cw3 o1 vss {0.15f*wire} ; local net
Cw4 o2 vss {0.15f*wire} ; local net
Cw5 t2 vss {0.15f*wire} ; local net
Cw6 p1 vss {0.15f*wire} ; local net
Cw7 p2 vss {0.15f*wire} ; local net
Cw8 a1 vss {0.15f*wire} ; local net
Cw9 a2 vss {0.15f*wire} ; local net
Cw10 b1 vss {0.15f*wire} ; local net
Cw11 b2 vss {0.15f*wire} ; local net
Cw12 clkp vss {0.15f*wire} ; local net
Cw13 clkn vss {0.15f*wire} ; local net
.ends mr_buf
