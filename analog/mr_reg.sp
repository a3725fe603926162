* mr_reg: fully differential regulator for the ring rails vp and vn

.subckt mr_reg_inv a y vdd vss
Np y a vdd vdd pmos_slvt l=21n nfin=2 ; static enable
Nn y a vss vss nmos_slvt l=21n nfin=2 ; static enable
.ends mr_reg_inv

.subckt mr_reg vdd vss vcp vcn vref0 vcm nbias en vp vn params: vosp=0 vosn=0
* vcm is not used. Both rails are set from V0 by the divider below, so the vdd/2 ripple that vcm
* carries stays off the rails. VP - VN is 0.79 V0 (0.36 V at tt), where the ring's frequency does
* not move with temperature, and VN is 0.27 VP, so each pass device keeps 80 mV at 0.665 V.
* vosp and vosn are offsets in series with the two references, zero in the product. They move VP
* and VN by their own value, so a bench can set a part whose rails sit off by a stated allowance.
Xen en enb vdd vss mr_reg_inv

* sense divider
* The divider is capacitively compensated, so the loops see a flat ratio and its resistor noise is filtered.
Rd1 vp k {17.54k*rscale} ; k = 0.9217 vp, so vp = vref0/0.9217
Rd2 k m {146k*rscale} ; m = 0.27 vp, the vn target, so vp - vn = 0.792 vref0
Rd3 m vss {60.4k*rscale} ; 2.2 uA from vp, its noise above the corner falls as 1/(R C^2)
Cd1 vp k {22.8p*cscale} ; equal time constants on every section, corner near 0.4 MHz
Cd2 k m {2.74p*cscale} ; equal time constants on every section
Cd3 m vss {6.62p*cscale} ; equal time constants on every section

* reference offsets
Vosp vrefp vref0 {vosp*0.9217} ; scaled by the divider's k/vp, so VP moves by vosp
Vosn mref m {vosn} ; VN follows mref one to one

* nbias of the vd tails
* The tails carry the V0 core's noise into the control gain, so their gate is filtered. The filter
* would hold G low for a few hundred ns after enable, so it is bypassed until a timer on en runs out.
Rnbf nbias nbf {100k*rscale} ; 3 MHz corner with Cnbf
Cnbf nbf vss {0.5p*cscale} ; filter
Rtm en tm {2Meg*rscale} ; bypass held about 140 ns at tt, past nbias's own settling
Ctm tm vss {0.1p*cscale} ; timer
Xtm tm byp vdd vss mr_reg_inv
Ntmoff tm enb vss vss nmos_rvt l=42n nfin=1 ; empties the timer on every disable, so a short enable-low pulse re-arms it; rvt and long so its leakage leaves tm high through Rtm when hot
Nbyp nbias byp nbf vss nmos_slvt l=21n nfin=4 ; about 10 kohm near nbias, 5 ns with Cnbf

* pair currents from V0
* The input pairs run in weak inversion on a current set by V0 over a resistor, so their gm falls
* as 1/T and the control gain rises with temperature. This offsets the ring's own gain, which falls
* when hot, and keeps Kvco inside 1.4 to 2.8 GHz/V at every corner.
Nvi1 vid1 vis vit vss nmos_slvt l=42n nfin=4 ; V-to-I amplifier, vis rising lifts vig
Nvi2 vig vref0 vit vss nmos_slvt l=42n nfin=4 ; matched to Nvi1
Nvit vit nbias vss vss nmos_lvt l=42n nfin=4 ; 5 uA
Nvil1 vid1 vid1 vdd vdd pmos_slvt l=42n nfin=2 ; amplifier load
Nvil2 vig vid1 vdd vdd pmos_slvt l=42n nfin=2 ; amplifier load
Cvi vig vdd {0.1p*cscale} ; dominant pole, tied to vdd so the PMOS sources ignore vdd ripple
Nvis vis vig vdd vdd pmos_slvt l=84n nfin=8 ; sets vis = vref0
Rvi vis vss {45.6k*rscale} ; 10 uA at V0
Nvic nv vig vdd vdd pmos_slvt l=84n nfin=8 ; 10 uA copy into the NMOS reference
Nvnd nv nv vss vss nmos_slvt l=84n nfin=8 ; NMOS reference for the tails

* positive rail amplifier
* Every device of this amplifier is twice its first size, which halves its noise power at the same G.
* Each unit of a split device draws its own threshold offset, so the pair's four units halve its
* offset on VP and the load's two units cut it by 1.4.
Npa1a pd1 k pta vss nmos_slvt l=42n nfin=16 nf=6 ; weak inversion, gm sets the control gain and the noise
Npa1b pd1 k pta vss nmos_slvt l=42n nfin=16 nf=6 ; unit of four
Npa1c pd1 k pta vss nmos_slvt l=42n nfin=16 nf=6 ; unit of four
Npa1d pd1 k pta vss nmos_slvt l=42n nfin=16 nf=6 ; unit of four
Npa2a po vrefp pta vss nmos_slvt l=42n nfin=16 nf=6 ; matched to Npa1
Npa2b po vrefp pta vss nmos_slvt l=42n nfin=16 nf=6 ; unit of four
Npa2c po vrefp pta vss nmos_slvt l=42n nfin=16 nf=6 ; unit of four
Npa2d po vrefp pta vss nmos_slvt l=42n nfin=16 nf=6 ; unit of four
Npta pta nv vss vss nmos_slvt l=84n nfin=16 nf=6 ; 120 uA, twelve times the V0 reference, for noise
Npb1 pd1 vcn pbs1 vss nmos_slvt l=42n nfin=8 nf=2 ; vd pair, drains summed into the same load
Npb2 po vcp pbs2 vss nmos_slvt l=42n nfin=8 nf=2 ; vd pair
Rpb pbs1 pbs2 {20.5k*rscale} ; degeneration sets the control gain, G near 0.08 at tt
Npt1 pbs1 nbf vss vss nmos_lvt l=42n nfin=8 nf=2 ; 20 uA, above the 12 uA swing at vd = 0.2 V
Npt2 pbs2 nbf vss vss nmos_lvt l=42n nfin=8 nf=2 ; 20 uA
Npl1a pd1 pd1 vdd vdd pmos_slvt l=42n nfin=16 nf=6 ; load, short and wide for a low Vsg: at ss, 0.665 V and 125 C the pair keeps 135 mV of Vds, where l=84n nf=3 on the same gate area left it 34 mV
Npl1b pd1 pd1 vdd vdd pmos_slvt l=42n nfin=16 nf=6 ; unit of two, no source resistor, the pair needs the room
Npl2a po pd1 vdd vdd pmos_slvt l=42n nfin=16 nf=6 ; matched to Npl1
Npl2b po pd1 vdd vdd pmos_slvt l=42n nfin=16 nf=6 ; unit of two
Cpc po vdd {2.4p*cscale} ; dominant pole, tied to vdd so po follows vdd ripple

* positive pass device drive
Npcs pm po vdd vdd pmos_slvt l=84n nfin=16 nf=7 ; 2.3 times the 40 uA load, so po stays clear of the pair at ss_cold
Npmd pm pm vss vss nmos_slvt l=42n nfin=8 ; turns the drive back toward vdd
Npmc gp pm vss vss nmos_slvt l=42n nfin=8 ; copy of Npmd
Npgd gp gp vdd vdd pmos_slvt l=21n nfin=30 ; gp is a diode to vdd, so the pass gate follows vdd
Npass vp gp vdd vdd pmos_slvt l=21n nfin=10 nf=40 ; 13 times the diode, weak inversion at 90 mV headroom

* negative rail amplifier
* Every device of this amplifier is three times its first size. Its PMOS pair and NMOS loads gave
* most of the regulator's noise near 10 MHz. The pair and the loads are split into three units each
* for offset, and the loads also carry source resistors, which turn their threshold offsets into
* smaller current errors.
Nna1a nd1 vn nta vdd pmos_slvt l=42n nfin=16 nf=6 ; inputs near 0.1 V need a PMOS pair, near weak inversion
Nna1b nd1 vn nta vdd pmos_slvt l=42n nfin=16 nf=6 ; unit of three
Nna1c nd1 vn nta vdd pmos_slvt l=42n nfin=16 nf=6 ; unit of three
Nna2a no mref nta vdd pmos_slvt l=42n nfin=16 nf=6 ; matched to Nna1
Nna2b no mref nta vdd pmos_slvt l=42n nfin=16 nf=6 ; unit of three
Nna2c no mref nta vdd pmos_slvt l=42n nfin=16 nf=6 ; unit of three
Nnta nta vig vdd vdd pmos_slvt l=84n nfin=16 nf=9 ; 180 uA, eighteen times the V0 reference, for noise
Nnl1a nd1 nd1 nls1 vss nmos_slvt l=42n nfin=16 nf=12 ; load, referred to vss, twice as wide again so nd1 sits where it did without Rnl1
Nnl1b nd1 nd1 nls1 vss nmos_slvt l=42n nfin=16 nf=12 ; unit of three
Nnl1c nd1 nd1 nls1 vss nmos_slvt l=42n nfin=16 nf=12 ; unit of three
Nnl2a no nd1 nls2 vss nmos_slvt l=42n nfin=16 nf=12 ; load, referred to vss
Nnl2b no nd1 nls2 vss nmos_slvt l=42n nfin=16 nf=12 ; unit of three
Nnl2c no nd1 nls2 vss nmos_slvt l=42n nfin=16 nf=12 ; unit of three
Rnl1 nls1 vss {250*rscale} ; 30 mV at 120 uA, about as much as the PMOS pair can give up at ff_hot
Rnl2 nls2 vss {250*rscale} ; matched to Rnl1
Cnc no vss {3.6p*cscale} ; dominant pole, tied to vss so no follows ground ripple

* The vd pair cannot share the NMOS load, its sources sit too high, so it is folded in through PMOS mirrors.
Nnb1 nf1 vcn nbs1 vss nmos_slvt l=42n nfin=8 nf=3 ; vd pair
Nnb2 nf2 vcp nbs2 vss nmos_slvt l=42n nfin=8 nf=3 ; vd pair
Rnb nbs1 nbs2 {13.67k*rscale} ; degeneration sets the control gain, as on the vp side
Nnt1 nbs1 nbf vss vss nmos_lvt l=42n nfin=8 nf=3 ; 30 uA
Nnt2 nbs2 nbf vss vss nmos_lvt l=42n nfin=8 nf=3 ; 30 uA
Nnf1 nf1 nf1 fs1 vdd pmos_slvt l=84n nfin=8 nf=3 ; fold
Nnf2 nf2 nf2 fs2 vdd pmos_slvt l=84n nfin=8 nf=3 ; fold
Nnc1 nd1 nf1 fs3 vdd pmos_slvt l=84n nfin=8 nf=3 ; folded vd current into the diode side
Nnc2 no nf2 fs4 vdd pmos_slvt l=84n nfin=8 nf=3 ; folded vd current into the output side
Rnf1 vdd fs1 {2k*rscale} ; 60 mV at 30 uA, halves the folds' offset, the vd pair has the room
Rnf2 vdd fs2 {2k*rscale} ; matched to Rnf1
Rnf3 vdd fs3 {2k*rscale} ; matched to Rnf1
Rnf4 vdd fs4 {2k*rscale} ; matched to Rnf1

* negative pass device drive
Nncs nm no vss vss nmos_slvt l=42n nfin=16 nf=10 ; 1.7 times the 40 uA load, balanced between ss_cold and ff_hot
Nnmd nm nm vdd vdd pmos_slvt l=42n nfin=8 ; turns the drive back toward vss
Nnmc gn nm vdd vdd pmos_slvt l=42n nfin=8 ; copy of Nnmd
Nngd gn gn vss vss nmos_slvt l=21n nfin=30 ; gn is a diode to vss, so the pass gate follows ground
Nnpass vn gn vss vss nmos_slvt l=21n nfin=10 nf=40 ; 13 times the diode

* rail decoupling
Cdec vp vn {2p*cscale} ; holds the ring's switching current

* disable
Noff1 po en vdd vdd pmos_slvt l=21n nfin=2 ; drive off while disabled
Noff2 no enb vss vss nmos_slvt l=21n nfin=2 ; drive off while disabled
Noff3 gp en vdd vdd pmos_slvt l=21n nfin=4 ; pass gate off while disabled
Noff4 gn enb vss vss nmos_slvt l=21n nfin=4 ; pass gate off while disabled

* wire load
Cw1 k vss {0.15f*wire}
Cw2 m vss {0.15f*wire}
Cw3 pd1 vss {0.15f*wire}
Cw4 po vss {0.15f*wire}
Cw5 pta vss {0.15f*wire}
Cw6 pbs1 vss {0.15f*wire}
Cw7 pbs2 vss {0.15f*wire}
Cw8 pm vss {0.15f*wire}
Cw9 gp vss {0.15f*wire}
Cw10 nd1 vss {0.15f*wire}
Cw11 no vss {0.15f*wire}
Cw12 nta vss {0.15f*wire}
Cw13 nbs1 vss {0.15f*wire}
Cw14 nbs2 vss {0.15f*wire}
Cw24 nf1 vss {0.15f*wire}
Cw25 nf2 vss {0.15f*wire}
Cw15 gn vss {0.15f*wire}
Cw16 enb vss {0.15f*wire}
Cw17 nm vss {0.15f*wire}
Cw18 vid1 vss {0.15f*wire}
Cw19 vig vss {0.15f*wire}
Cw20 vis vss {0.15f*wire}
Cw21 vit vss {0.15f*wire}
Cw23 nv vss {0.15f*wire}
Cw26 nbf vss {0.15f*wire}
Cw27 tm vss {0.15f*wire}
Cw28 byp vss {0.15f*wire}
Cw29 nls1 vss {0.15f*wire}
Cw30 nls2 vss {0.15f*wire}
Cw31 fs1 vss {0.15f*wire}
Cw32 fs2 vss {0.15f*wire}
Cw33 fs3 vss {0.15f*wire}
Cw34 fs4 vss {0.15f*wire}
.ends mr_reg
