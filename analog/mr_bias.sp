* mr_bias: V0 reference, common-mode reference, nbias and preset ladder

.subckt mr_bias_inv vdd vss a y np=1 nn=1
Np y a vdd vdd pmos_slvt l=21n nfin={np} ; logic level only
Nn y a vss vss nmos_slvt l=21n nfin={nn} ; logic level only
.ends mr_bias_inv

.subckt mr_bias_nand vdd vss a b y
Npa y a vdd vdd pmos_slvt l=21n nfin=2 ; logic level only
Npb y b vdd vdd pmos_slvt l=21n nfin=2 ; logic level only
Nna y a mid vss nmos_slvt l=21n nfin=2 ; series pair, twice the inverter width
Nnb mid b vss vss nmos_slvt l=21n nfin=2 ; series pair, twice the inverter width
Cw1 mid vss {0.15f*wire}
.ends mr_bias_nand

.subckt mr_bias_nor3 vdd vss a b c y
Npa mid1 a vdd vdd pmos_slvt l=21n nfin=2 ; series stack
Npb mid2 b mid1 vdd pmos_slvt l=21n nfin=2 ; series stack
Npc y c mid2 vdd pmos_slvt l=21n nfin=2 ; series stack
Nna y a vss vss nmos_slvt l=21n nfin=1 ; logic level only
Nnb y b vss vss nmos_slvt l=21n nfin=1 ; logic level only
Nnc y c vss vss nmos_slvt l=21n nfin=1 ; logic level only
Cw1 mid1 vss {0.15f*wire}
Cw2 mid2 vss {0.15f*wire}
.ends mr_bias_nor3

* nbias is the gate of a diode-connected nmos_lvt l=42n nfin=4 (four units) carrying 5 uA at tt. The current is
* PTAT and scales with 1/rscale, about 3.2 uA at ss_cold and 8.1 uA at ff_hot.
.subckt mr_bias vdd vss en preset vcm vref0 nbias vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7

* enable
Xenb vdd vss en enb mr_bias_inv np=2 nn=2

* reference core
* Matched devices are split into unit instances so that each unit carries its own threshold
* offset, as a wider device would average it.
Npassa vout pg vdd vdd pmos_slvt l=42n nfin=1 ; 5 uA in eight units, twice the amplifier load so it balances at zero offset
Npassb vout pg vdd vdd pmos_slvt l=42n nfin=1 ; unit of Npass
Npassc vout pg vdd vdd pmos_slvt l=42n nfin=1 ; unit of Npass
Npassd vout pg vdd vdd pmos_slvt l=42n nfin=1 ; unit of Npass
Npasse vout pg vdd vdd pmos_slvt l=42n nfin=1 ; unit of Npass
Npassf vout pg vdd vdd pmos_slvt l=42n nfin=1 ; unit of Npass
Npassg vout pg vdd vdd pmos_slvt l=42n nfin=1 ; unit of Npass
Npassh vout pg vdd vdd pmos_slvt l=42n nfin=1 ; unit of Npass
Ra vout a {21k*rscale} ; PTAT share of V0 against R1, sets its temperature slope
Rb vout b {21k*rscale} ; equal to Ra for equal branch currents
R1 b c {43k*rscale} ; delta-Vgs of the 1:32 pair at 2.5 uA
Nd1a a a vss vss nmos_sram l=42n nfin=1 ; weak inversion at 0.6 uA a fin, Vgs near 0.4 V is the CTAT part
Nd1b a a vss vss nmos_sram l=42n nfin=1 ; unit of Nd1
Nd1c a a vss vss nmos_sram l=42n nfin=1 ; unit of Nd1
Nd1d a a vss vss nmos_sram l=42n nfin=1 ; unit of Nd1
Nd2a c c vss vss nmos_sram l=42n nfin=16 ; 32 times Nd1 for a 110 mV delta-Vgs, large against offsets
Nd2b c c vss vss nmos_sram l=42n nfin=16 ; unit of Nd2
Nd2c c c vss vss nmos_sram l=42n nfin=16 ; unit of Nd2
Nd2d c c vss vss nmos_sram l=42n nfin=16 ; unit of Nd2
Nd2e c c vss vss nmos_sram l=42n nfin=16 ; unit of Nd2
Nd2f c c vss vss nmos_sram l=42n nfin=16 ; unit of Nd2
Nd2g c c vss vss nmos_sram l=42n nfin=16 ; unit of Nd2
Nd2h c c vss vss nmos_sram l=42n nfin=16 ; unit of Nd2
Ccomp vout vss {1p*cscale} ; dominant pole once the bypass opens

* error amplifier
Nin1a o1 b tail vss nmos_slvt l=42n nfin=1 ; inputs near 0.4 V leave 0.18 V for the tail
Nin1b o1 b tail vss nmos_slvt l=42n nfin=1 ; unit of Nin1
Nin1c o1 b tail vss nmos_slvt l=42n nfin=1 ; unit of Nin1
Nin1d o1 b tail vss nmos_slvt l=42n nfin=1 ; unit of Nin1
Nin2a pg a tail vss nmos_slvt l=42n nfin=1 ; output side, V(a) rising pulls pg down
Nin2b pg a tail vss nmos_slvt l=42n nfin=1 ; unit of Nin2
Nin2c pg a tail vss nmos_slvt l=42n nfin=1 ; unit of Nin2
Nin2d pg a tail vss nmos_slvt l=42n nfin=1 ; unit of Nin2
Nld1a o1 o1 vdd vdd pmos_slvt l=42n nfin=1 ; 2.5 uA, same density as Npass
Nld1b o1 o1 vdd vdd pmos_slvt l=42n nfin=1 ; unit of Nld1
Nld1c o1 o1 vdd vdd pmos_slvt l=42n nfin=1 ; unit of Nld1
Nld1d o1 o1 vdd vdd pmos_slvt l=42n nfin=1 ; unit of Nld1
Nld2a pg o1 vdd vdd pmos_slvt l=42n nfin=1 ; mirror of Nld1
Nld2b pg o1 vdd vdd pmos_slvt l=42n nfin=1 ; unit of Nld2
Nld2c pg o1 vdd vdd pmos_slvt l=42n nfin=1 ; unit of Nld2
Nld2d pg o1 vdd vdd pmos_slvt l=42n nfin=1 ; unit of Nld2
Ntail tail nbias vss vss nmos_lvt l=42n nfin=4 ; copy of the nbias diode, 5 uA

* nbias
Npnba nbias pg vdd vdd pmos_slvt l=42n nfin=1 ; copy of Npass, 5 uA
Npnbb nbias pg vdd vdd pmos_slvt l=42n nfin=1 ; unit of Npnb
Npnbc nbias pg vdd vdd pmos_slvt l=42n nfin=1 ; unit of Npnb
Npnbd nbias pg vdd vdd pmos_slvt l=42n nfin=1 ; unit of Npnb
Npnbe nbias pg vdd vdd pmos_slvt l=42n nfin=1 ; unit of Npnb
Npnbf nbias pg vdd vdd pmos_slvt l=42n nfin=1 ; unit of Npnb
Npnbg nbias pg vdd vdd pmos_slvt l=42n nfin=1 ; unit of Npnb
Npnbh nbias pg vdd vdd pmos_slvt l=42n nfin=1 ; unit of Npnb
Nnba nbias nbias vss vss nmos_lvt l=42n nfin=1 ; the nbias reference device, nfin=4 in four units
Nnbb nbias nbias vss vss nmos_lvt l=42n nfin=1 ; unit of Nnb
Nnbc nbias nbias vss vss nmos_lvt l=42n nfin=1 ; unit of Nnb
Nnbd nbias nbias vss vss nmos_lvt l=42n nfin=1 ; unit of Nnb
Cnb nbias vss {0.2p*cscale} ; holds nbias against rail steps and tail kickback

* start-up
* su falls only when both the core branch and the pass device conduct. Either one alone can look alive,
* the pass device while it charges Cf at start and the core branch while Ccomp discharges after a short en pulse.
Npsu sut enb vdd vdd pmos_rvt l=42n nfin=1 ; enable switch for the pull-up
Rsu sut su {2Meg*rscale} ; 0.35 uA pull-up, a seventh of the running sense current
Nsm su a sm vss nmos_sram l=42n nfin=4 ; copy of Nd1
Nsm2 sm nbias vss vss nmos_lvt l=42n nfin=2 ; copy of the nbias diode at half width
Nsu pg su vss vss nmos_rvt l=42n nfin=2 ; kicks pg low until the core conducts, rvt for low leakage
Nsuoff su enb vss vss nmos_slvt l=21n nfin=1 ; holds su low while disabled

* power-down
Npgoff pg en vdd vdd pmos_rvt l=42n nfin=2 ; rvt so its leakage does not load pg
Nnboff nbias enb vss vss nmos_rvt l=42n nfin=1 ; releases the tails while disabled

* disabled-state ties
* Every node gets a DC path while en is low. Nodes held only by leakage make Newton diverge at -40 C.
Nvoutoff vout enb vss vss nmos_rvt l=42n nfin=1 ; also discharges the core and the filter
Ntailoff tail enb vss vss nmos_rvt l=42n nfin=1 ; tie
Nsmoff sm enb vss vss nmos_rvt l=42n nfin=1 ; tie
Nvtloff vtl enb vss vss nmos_rvt l=42n nfin=1 ; tie
No1off o1 en vdd vdd pmos_rvt l=42n nfin=1 ; tie
Nvd1off vd1 en vdd vdd pmos_rvt l=42n nfin=1 ; tie
Nvokoff vok en vdd vdd pmos_rvt l=42n nfin=1 ; tie
Nprmoff prm enb vss vss nmos_rvt l=21n nfin=1 ; tie

* output filter and start-up bypass
Rf vout vref0 {5Meg*rscale} ; 8 kHz with Cf, its noise is 2.3 nV/rtHz at 1 MHz
Cf vref0 vss {4p*cscale} ; filter, referred to vss like the regulator input
Nbypp vout gbyp vref0 vdd pmos_slvt l=21n nfin=10 ; about 1 kohm near V0
Nbypn vout gbypn vref0 vss nmos_slvt l=21n nfin=10 ; carries the first part of the ramp, where the PMOS is off
Xbypn vdd vss gbyp gbypn mr_bias_inv np=2 nn=2

* bypass timer
* The timer runs only once the core conducts (su low) and vdd is good (vlow low).
Xtgo vdd vss enb su vlow tgo mr_bias_nor3
Rdly tgo ed {820k*rscale} ; bypass held about 110 ns at tt after the core conducts, 70 ns with fast passives
Cdly ed vss {0.2p*cscale} ; timer capacitor
Ndlyoff ed enb vss vss nmos_slvt l=21n nfin=1 ; restarts the timer on every enable
Xedb vdd vss ed edb mr_bias_inv np=1 nn=1
Xbyp vdd vss en edb gbyp mr_bias_nand

* supply check
* The timer waits for vdd above V0/0.85, about 0.54 V. With en tied to a slow vdd ramp the bypass
* would otherwise open before the core regulates and leave V0 low for tens of microseconds. The
* threshold stays 80 mV under the lowest supply, so comparator offset cannot hold the bypass on.
Rvd1 cmt vdiv {150k*rscale} ; vdiv = 0.85 vdd
Rvd2 vdiv vss {850k*rscale} ; vdiv = 0.85 vdd
Nvc1 vd1 vdiv vtl vss nmos_slvt l=42n nfin=2 ; compares vdiv with the core output
Nvc2 vok vout vtl vss nmos_slvt l=42n nfin=2 ; compares vdiv with the core output
Nvl1 vd1 vd1 vdd vdd pmos_slvt l=42n nfin=1 ; mirror load
Nvl2 vok vd1 vdd vdd pmos_slvt l=42n nfin=1 ; mirror load, vok high when vdd is good
Nvt vtl nbias vss vss nmos_lvt l=42n nfin=1 ; 1.25 uA, off with the core
Nvip vlow vok vdd vdd pmos_slvt l=21n nfin=1 ; vlow high when vdd is low
Nvin vlow vok vss vss nmos_rvt l=21n nfin=1 ; rvt stays off at the comparator's 0.2 V low level

* common-mode reference
* Both dividers go straight to vss, so they sit at 0 V while disabled.
Npcm cmt enb vdd vdd pmos_slvt l=21n nfin=8 ; 0.8 kohm against 100 kohm
Rcm1 cmt vcm {100k*rscale} ; vdd/2 divider
Rcm2 vcm vss {100k*rscale} ; vdd/2 divider
Ccm1 vcm vss {0.5p*cscale} ; equal caps to both rails keep vcm at vdd/2 for ripple
Ccm2 vcm vdd {0.5p*cscale} ; equal caps to both rails keep vcm at vdd/2 for ripple

* preset ladder
* Only the top is switched, so the taps rest at 0 V through Rlb while preset is low.
Nprpa prb preset vdd vdd pmos_slvt l=21n nfin=2 ; logic level only
Nprpb prb en vdd vdd pmos_slvt l=21n nfin=2 ; logic level only
Nprna prb preset prm vss nmos_slvt l=21n nfin=2 ; series pair
Nprnb prm en vss vss nmos_slvt l=21n nfin=2 ; series pair
Xprd1 vdd vss prb pr1 mr_bias_inv np=4 nn=4
Xprd2 vdd vss pr1 prb2 mr_bias_inv np=12 nn=12
Nlt ltop prb2 vdd vdd pmos_slvt l=21n nfin=11 nf=30 ; about 20 ohm, counted in the top resistor
Rlt ltop vtap7 {188*rscale} ; 0.25 V of 0.7 V with the switch
Rl6 vtap7 vtap6 {23.8*rscale} ; one 28.6 mV step at tt
Rl5 vtap6 vtap5 {23.8*rscale} ; one step
Rl4 vtap5 vtap4 {23.8*rscale} ; one step
Rl3 vtap4 vtap3 {23.8*rscale} ; one step
Rl2 vtap3 vtap2 {23.8*rscale} ; one step
Rl1 vtap2 vtap1 {23.8*rscale} ; one step
Rl0 vtap1 vtap0 {23.8*rscale} ; one step
Rlb vtap0 vss {208*rscale} ; 0.25 V of 0.7 V, 1.2 mA through the ladder

* wire load
Cw1 enb vss {0.15f*wire}
Cw2 tgo vss {0.15f*wire}
Cw3 vout vss {0.15f*wire}
Cw4 a vss {0.15f*wire}
Cw5 b vss {0.15f*wire}
Cw6 c vss {0.15f*wire}
Cw7 pg vss {0.15f*wire}
Cw8 o1 vss {0.15f*wire}
Cw9 tail vss {0.15f*wire}
Cw10 nbias vss {0.15f*wire}
Cw11 su vss {0.15f*wire}
Cw12 sut vss {0.15f*wire}
Cw13 sm vss {0.15f*wire}
Cw14 vref0 vss {0.15f*wire}
Cw15 gbyp vss {0.15f*wire}
Cw16 gbypn vss {0.15f*wire}
Cw17 ed vss {0.15f*wire}
Cw18 edb vss {0.15f*wire}
Cw19 vdiv vss {0.15f*wire}
Cw20 vd1 vss {0.15f*wire}
Cw21 vok vss {0.15f*wire}
Cw22 vtl vss {0.15f*wire}
Cw23 vlow vss {0.15f*wire}
Cw24 cmt vss {0.15f*wire}
Cw25 vcm vss {0.15f*wire}
Cw26 prb vss {0.15f*wire}
Cw27 prm vss {0.15f*wire}
Cw28 pr1 vss {0.15f*wire}
Cw29 prb2 vss {0.15f*wire}
Cw30 ltop vss {0.15f*wire}
Cw31 vtap0 vss {0.15f*wire}
Cw32 vtap1 vss {0.15f*wire}
Cw33 vtap2 vss {0.15f*wire}
Cw34 vtap3 vss {0.15f*wire}
Cw35 vtap4 vss {0.15f*wire}
Cw36 vtap5 vss {0.15f*wire}
Cw37 vtap6 vss {0.15f*wire}
Cw38 vtap7 vss {0.15f*wire}

.ends mr_bias
