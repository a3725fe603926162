* mr_cp: differential current-steering charge pump with common-mode feedback

.subckt mr_cp_inv vdd vss a y
Np1 y a vdd vdd pmos_lvt l=20n nfin=1 ; static control line, minimum size
Nn1 y a vss vss nmos_lvt l=20n nfin=1 ; static control line, minimum size
.ends

.subckt mr_cp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 vcm en vcp vcn

* Control inverters
Xen vdd vss en enb mr_cp_inv
Xic0 vdd vss icp0 icp0b mr_cp_inv
Xic1 vdd vss icp1 icp1b mr_cp_inv
Xic2 vdd vss icp2 icp2b mr_cp_inv
Xic3 vdd vss icp3 icp3b mr_cp_inv

* Trim ladder
* Taps are fractions of vdd measured down from vdd, in equal steps of 5.965% at the pump output.
* The steps widen slightly with the code to undo the n mirror's compression at high current.
* The enable switch sits at the bottom, where its drop only scales the taps.
Rl0 vdd tap0 {97189.94*rscale} ; code 0 puts 97 mV on the trim resistor
Rl1 tap0 tap1 {5903.81*rscale} ; code 1
Rl2 tap1 tap2 {6263.55*rscale} ; code 2
Rl3 tap2 tap3 {6646.26*rscale} ; code 3
Rl4 tap3 tap4 {7055.75*rscale} ; code 4
Rl5 tap4 tap5 {7492.07*rscale} ; code 5
Rl6 tap5 tap6 {7954.48*rscale} ; code 6
Rl7 tap6 tap7 {8446.30*rscale} ; code 7
Rl8 tap7 tap8 {8970.46*rscale} ; code 8
Rl9 tap8 tap9 {9525.19*rscale} ; code 9
Rl10 tap9 tap10 {10117.20*rscale} ; code 10
Rl11 tap10 tap11 {10745.89*rscale} ; code 11
Rl12 tap11 tap12 {11416.26*rscale} ; code 12
Rl13 tap12 tap13 {12128.39*rscale} ; code 13
Rl14 tap13 tap14 {12887.12*rscale} ; code 14
Rl15 tap14 tap15 {13696.33*rscale} ; code 15
Rl16 tap15 lbot {463560.96*rscale} ; ladder carries 1 uA at 0.7 V
Nlen lbot en vss vss nmos_lvt l=20n nfin=2 ; drop of a few millivolts at 1 uA is a pure scale

* Tap selection tree
Nm0_0a sel0_0 icp0 tap0 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm0_0b sel0_0 icp0b tap1 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm0_1a sel0_1 icp0 tap2 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm0_1b sel0_1 icp0b tap3 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm0_2a sel0_2 icp0 tap4 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm0_2b sel0_2 icp0b tap5 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm0_3a sel0_3 icp0 tap6 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm0_3b sel0_3 icp0b tap7 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm0_4a sel0_4 icp0 tap8 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm0_4b sel0_4 icp0b tap9 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm0_5a sel0_5 icp0 tap10 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm0_5b sel0_5 icp0b tap11 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm0_6a sel0_6 icp0 tap12 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm0_6b sel0_6 icp0b tap13 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm0_7a sel0_7 icp0 tap14 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm0_7b sel0_7 icp0b tap15 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm1_0a sel1_0 icp1 sel0_0 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm1_0b sel1_0 icp1b sel0_1 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm1_1a sel1_1 icp1 sel0_2 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm1_1b sel1_1 icp1b sel0_3 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm1_2a sel1_2 icp1 sel0_4 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm1_2b sel1_2 icp1b sel0_5 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm1_3a sel1_3 icp1 sel0_6 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm1_3b sel1_3 icp1b sel0_7 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm2_0a sel2_0 icp2 sel1_0 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm2_0b sel2_0 icp2b sel1_1 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm2_1a sel2_1 icp2 sel1_2 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm2_1b sel2_1 icp2b sel1_3 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm3_0a vset icp3 sel2_0 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free
Nm3_0b vset icp3b sel2_1 vdd pmos_lvt l=20n nfin=1 ; no current flows, size is free

* Reference amplifier bias
Nabe abr enb vdd vdd pmos_lvt l=20n nfin=1 ; bias off while disabled
Rab abr namp {450k*rscale} ; sets about 1 uA
Nab namp namp vss vss nmos_slvt l=84n nfin=1 ; 1 uA reference for both amplifier stages
Nabo namp enb vss vss nmos_lvt l=20n nfin=1 ; holds the amplifier off while disabled

* Reference amplifier, first stage
Nat atail namp vss vss nmos_slvt l=84n nfin=1 ; same as the bias device, 1 uA tail
Na1 ad vres atail vss nmos_slvt l=84n nfin=2 ; input pair near vdd minus 0.1 to 0.24 V
Na2 amp1 vset atail vss nmos_slvt l=84n nfin=2 ; input pair near vdd minus 0.1 to 0.24 V
Na3 ad ad vdd vdd pmos_slvt l=84n nfin=1 ; mirror load at the density of the second stage
Na4 amp1 ad vdd vdd pmos_slvt l=84n nfin=1 ; mirror load

* Reference amplifier, second stage
Na5 gref amp1 vdd vdd pmos_slvt l=84n nfin=2 ; twice the load at twice the current, no systematic offset
Na6 gref namp vss vss nmos_slvt l=84n nfin=1 ; 1 uA load
Rz amp1 zc {60k*rscale} ; nulls the right-half-plane zero
Cc zc gref {60f*cscale} ; Miller compensation
Ngro gref en vdd vdd pmos_lvt l=20n nfin=1 ; reference off while disabled

* Trim resistor and reference device
Rvi vdd vres {31k*rscale} ; same kind as the filter resistor, so Icp*R holds
Npvi nbias gref vres vdd pmos_slvt l=42n nfin=8 ; runs in triode at code 15 and ss, the loop absorbs it

* Bias for the sources
Nnref nbias nbias vss vss nmos_slvt l=84n nfin=4 ; a quarter of each n source
Nnbo nbias enb vss vss nmos_lvt l=20n nfin=1 ; every n source off while disabled

* Sources
* The p sources take their gate from the common-mode loop, which matches them to the n sources.
* Each source is four 4-fin units, as it would be placed in a common-centroid array, so the
* threshold offset of one unit moves the up and down currents by a quarter as much.
Npm1a srcp1 pbias vdd vdd pmos_slvt l=84n nfin=4 ; 16 fins a source, the density of the mirror load
Npm1b srcp1 pbias vdd vdd pmos_slvt l=84n nfin=4 ; 16 fins a source, the density of the mirror load
Npm1c srcp1 pbias vdd vdd pmos_slvt l=84n nfin=4 ; 16 fins a source, the density of the mirror load
Npm1d srcp1 pbias vdd vdd pmos_slvt l=84n nfin=4 ; 16 fins a source, the density of the mirror load
Npm2a srcp2 pbias vdd vdd pmos_slvt l=84n nfin=4 ; 16 fins a source, the density of the mirror load
Npm2b srcp2 pbias vdd vdd pmos_slvt l=84n nfin=4 ; 16 fins a source, the density of the mirror load
Npm2c srcp2 pbias vdd vdd pmos_slvt l=84n nfin=4 ; 16 fins a source, the density of the mirror load
Npm2d srcp2 pbias vdd vdd pmos_slvt l=84n nfin=4 ; 16 fins a source, the density of the mirror load
Nnm1a srcn1 nbias vss vss nmos_slvt l=84n nfin=4 ; 16 fins a source, four times the reference
Nnm1b srcn1 nbias vss vss nmos_slvt l=84n nfin=4 ; 16 fins a source, four times the reference
Nnm1c srcn1 nbias vss vss nmos_slvt l=84n nfin=4 ; 16 fins a source, four times the reference
Nnm1d srcn1 nbias vss vss nmos_slvt l=84n nfin=4 ; 16 fins a source, four times the reference
Nnm2a srcn2 nbias vss vss nmos_slvt l=84n nfin=4 ; 16 fins a source, four times the reference
Nnm2b srcn2 nbias vss vss nmos_slvt l=84n nfin=4 ; 16 fins a source, four times the reference
Nnm2c srcn2 nbias vss vss nmos_slvt l=84n nfin=4 ; 16 fins a source, four times the reference
Nnm2d srcn2 nbias vss vss nmos_slvt l=84n nfin=4 ; 16 fins a source, four times the reference

* Steering switches
Nsp1o vcp upb srcp1 vdd pmos_slvt l=20n nfin=8 ; up pushes into vcp
Nsp1d dumpp up srcp1 vdd pmos_slvt l=20n nfin=8 ; dump side, same size
Nsn1o vcp dn srcn1 vss nmos_slvt l=20n nfin=8 ; dn pulls from vcp
Nsn1d dumpp dnb srcn1 vss nmos_slvt l=20n nfin=8 ; dump side, same size
Nsp2o vcn dnb srcp2 vdd pmos_slvt l=20n nfin=8 ; dn pushes into vcn
Nsp2d dumpn dn srcp2 vdd pmos_slvt l=20n nfin=8 ; dump side, same size
Nsn2o vcn up srcn2 vss nmos_slvt l=20n nfin=8 ; up pulls from vcn
Nsn2d dumpn upb srcn2 vss nmos_slvt l=20n nfin=8 ; dump side, same size

* Dump followers
* Each side dumps into its own node, which a unity-gain amplifier holds at that side's output.
* A steered source then keeps its node voltage, so it carries no charge across the edge.
Nfpt ftp nbias vss vss nmos_slvt l=84n nfin=8 ; tail of half the pump current, settles within a reference cycle
Nfp1 fdp vcp ftp vss nmos_slvt l=42n nfin=16 ; low Vgs leaves the tail room at vcp of 0.23 V, ss_cold
Nfp2 dumpp dumpp ftp vss nmos_slvt l=42n nfin=16 ; same as the input
Nfp3 fdp fdp vdd vdd pmos_slvt l=84n nfin=8 ; mirror load
Nfp4 dumpp fdp vdd vdd pmos_slvt l=84n nfin=8 ; mirror load
Cdp dumpp vss {50f*cscale} ; takes the switch charge at the edges
Nfnt ftn nbias vss vss nmos_slvt l=84n nfin=8 ; same as the vcp side
Nfn1 fdn vcn ftn vss nmos_slvt l=42n nfin=16 ; same as the vcp side
Nfn2 dumpn dumpn ftn vss nmos_slvt l=42n nfin=16 ; same as the vcp side
Nfn3 fdn fdn vdd vdd pmos_slvt l=84n nfin=8 ; same as the vcp side
Nfn4 dumpn fdn vdd vdd pmos_slvt l=84n nfin=8 ; same as the vcp side
Cdn dumpn vss {50f*cscale} ; same as the vcp side

* Common-mode feedback
Nca1 cmx vcp cma1 vss nmos_slvt l=84n nfin=4 ; senses vcp
Nca2 pbias vcm cma2 vss nmos_slvt l=84n nfin=4 ; reference side
Rca cma1 cma2 {50k*rscale} ; degeneration keeps the pair linear over vd of 0.2 V
Ncta1 cma1 nbias vss vss nmos_slvt l=84n nfin=2 ; half the reference current
Ncta2 cma2 nbias vss vss nmos_slvt l=84n nfin=2 ; half the reference current
Ncb1 cmx vcn cmb1 vss nmos_slvt l=84n nfin=4 ; senses vcn
Ncb2 pbias vcm cmb2 vss nmos_slvt l=84n nfin=4 ; reference side
Rcb cmb1 cmb2 {50k*rscale} ; degeneration keeps the pair linear over vd of 0.2 V
Nctb1 cmb1 nbias vss vss nmos_slvt l=84n nfin=2 ; half the reference current
Nctb2 cmb2 nbias vss vss nmos_slvt l=84n nfin=2 ; half the reference current
Ncx cmx cmx vdd vdd pmos_slvt l=84n nfin=4 ; mirror load, same density as the p sources
Ncy pbias cmx vdd vdd pmos_slvt l=84n nfin=4 ; mirror load, output at pbias
Cpbias pz vdd {1p*cscale} ; dominant pole, the loop sees the filter resistor above 1 MHz
Rpz pbias pz {6k*rscale} ; zero on the filter's C2 pole (6 ns), tracks it over corners
Ncyo pbias en vdd vdd pmos_lvt l=20n nfin=1 ; p sources off while disabled

* Wire load
Cw1 enb vss {0.15f*wire}
Cw2 icp0b vss {0.15f*wire}
Cw3 icp1b vss {0.15f*wire}
Cw4 icp2b vss {0.15f*wire}
Cw5 icp3b vss {0.15f*wire}
Cw6 lbot vss {0.15f*wire}
Cw7 tap0 vss {0.15f*wire}
Cw8 tap1 vss {0.15f*wire}
Cw9 tap2 vss {0.15f*wire}
Cw10 tap3 vss {0.15f*wire}
Cw11 tap4 vss {0.15f*wire}
Cw12 tap5 vss {0.15f*wire}
Cw13 tap6 vss {0.15f*wire}
Cw14 tap7 vss {0.15f*wire}
Cw15 tap8 vss {0.15f*wire}
Cw16 tap9 vss {0.15f*wire}
Cw17 tap10 vss {0.15f*wire}
Cw18 tap11 vss {0.15f*wire}
Cw19 tap12 vss {0.15f*wire}
Cw20 tap13 vss {0.15f*wire}
Cw21 tap14 vss {0.15f*wire}
Cw22 tap15 vss {0.15f*wire}
Cw23 sel0_0 vss {0.15f*wire}
Cw24 sel0_1 vss {0.15f*wire}
Cw25 sel0_2 vss {0.15f*wire}
Cw26 sel0_3 vss {0.15f*wire}
Cw27 sel0_4 vss {0.15f*wire}
Cw28 sel0_5 vss {0.15f*wire}
Cw29 sel0_6 vss {0.15f*wire}
Cw30 sel0_7 vss {0.15f*wire}
Cw31 sel1_0 vss {0.15f*wire}
Cw32 sel1_1 vss {0.15f*wire}
Cw33 sel1_2 vss {0.15f*wire}
Cw34 sel1_3 vss {0.15f*wire}
Cw35 sel2_0 vss {0.15f*wire}
Cw36 sel2_1 vss {0.15f*wire}
Cw37 vset vss {0.15f*wire}
Cw38 abr vss {0.15f*wire}
Cw39 namp vss {0.15f*wire}
Cw40 atail vss {0.15f*wire}
Cw41 ad vss {0.15f*wire}
Cw42 amp1 vss {0.15f*wire}
Cw43 zc vss {0.15f*wire}
Cw44 gref vss {0.15f*wire}
Cw45 vres vss {0.15f*wire}
Cw46 nbias vss {0.15f*wire}
Cw47 srcp1 vss {0.15f*wire}
Cw48 srcp2 vss {0.15f*wire}
Cw49 srcn1 vss {0.15f*wire}
Cw50 srcn2 vss {0.15f*wire}
Cw51 dumpp vss {0.15f*wire}
Cw52 dumpn vss {0.15f*wire}
Cw53 ftp vss {0.15f*wire}
Cw54 cma1 vss {0.15f*wire}
Cw55 cma2 vss {0.15f*wire}
Cw56 cmb1 vss {0.15f*wire}
Cw57 cmb2 vss {0.15f*wire}
Cw58 cmx vss {0.15f*wire}
Cw59 pbias vss {0.15f*wire}
Cw60 vcp vss {0.15f*wire}
Cw61 vcn vss {0.15f*wire}
Cw62 ftn vss {0.15f*wire}
Cw63 fdp vss {0.15f*wire}
Cw64 fdn vss {0.15f*wire}
Cw65 pz vss {0.15f*wire}

.ends
