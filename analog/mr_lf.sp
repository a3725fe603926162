* mr_lf: split differential loop filter with tap preset

.subckt mr_lf_inv vdd vss a y
Np1 y a vdd vdd pmos_lvt l=20n nfin=1 ; control path, speed is not needed
Nn1 y a vss vss nmos_lvt l=20n nfin=1 ; control path, speed is not needed
.ends

.subckt mr_lf_drv vdd vss a y
Np1 y a vdd vdd pmos_lvt l=20n nfin=4 ; 80 to 200 fins of switch gate, edges of a few ns are fine
Nn1 y a vss vss nmos_lvt l=20n nfin=4 ; 80 to 200 fins of switch gate, edges of a few ns are fine
.ends

* One branch of the select tree: out follows in while sel is high, else it is pulled low.
* Every node of the tree is driven in every state, so the operating point converges cold.
.subckt mr_lf_branch vdd vss in out sel selb
Nn1 in sel out vss nmos_lvt l=20n nfin=1 ; pass device
Np1 in selb out vdd pmos_lvt l=20n nfin=1 ; pass device
Nn2 out selb vss vss nmos_lvt l=20n nfin=1 ; pull-down when not selected
.ends

* One side of the preset. The selected tap reaches the control and C1 nodes through an n
* path and a p path in parallel. While preset is low the n path is parked at vdd and the p
* path at vss, so every output device has its gate off against a mid-rail node and a rail,
* and leaks at most about 2.3 nA (ff_hot) even when the taps float to a rail.
.subckt mr_lf_side vdd vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 on onb ctl c1
Nmn0 tap0 sel0 busn vss nmos_slvt l=20n nfin=96 ; a full move settles to 5 tau in about 41 ns at ss_cold, against 50 ns a move
Nmp0 tap0 selb0 busp vdd pmos_slvt l=20n nfin=96 ; a full move settles to 5 tau in about 41 ns at ss_cold, against 50 ns a move
Nmn1 tap1 sel1 busn vss nmos_slvt l=20n nfin=96 ; same as Nmn0
Nmp1 tap1 selb1 busp vdd pmos_slvt l=20n nfin=96 ; same as Nmp0
Nmn2 tap2 sel2 busn vss nmos_slvt l=20n nfin=96 ; same as Nmn0
Nmp2 tap2 selb2 busp vdd pmos_slvt l=20n nfin=96 ; same as Nmp0
Nmn3 tap3 sel3 busn vss nmos_slvt l=20n nfin=96 ; same as Nmn0
Nmp3 tap3 selb3 busp vdd pmos_slvt l=20n nfin=96 ; same as Nmp0
Nmn4 tap4 sel4 busn vss nmos_slvt l=20n nfin=96 ; same as Nmn0
Nmp4 tap4 selb4 busp vdd pmos_slvt l=20n nfin=96 ; same as Nmp0
Nmn5 tap5 sel5 busn vss nmos_slvt l=20n nfin=96 ; same as Nmn0
Nmp5 tap5 selb5 busp vdd pmos_slvt l=20n nfin=96 ; same as Nmp0
Nmn6 tap6 sel6 busn vss nmos_slvt l=20n nfin=96 ; same as Nmn0
Nmp6 tap6 selb6 busp vdd pmos_slvt l=20n nfin=96 ; same as Nmp0
Nmn7 tap7 sel7 busn vss nmos_slvt l=20n nfin=96 ; same as Nmn0
Nmp7 tap7 selb7 busp vdd pmos_slvt l=20n nfin=96 ; same as Nmp0
Ncn busn on vdd vdd pmos_lvt l=20n nfin=2 ; parks the n path at vdd, holds only leakage
Ncp busp onb vss vss nmos_lvt l=20n nfin=2 ; parks the p path at vss, holds only leakage
Non1 busn on c1 vss nmos_slvt l=20n nfin=64 ; C1 takes nearly all the charge, and wider leaks more into it
Nop1 busp onb c1 vdd pmos_slvt l=20n nfin=64 ; C1 takes nearly all the charge, and wider leaks more into it
Non2 busn on ctl vss nmos_slvt l=20n nfin=8 ; C2 is 1 pF and the filter resistor helps
Nop2 busp onb ctl vdd pmos_slvt l=20n nfin=8 ; C2 is 1 pF and the filter resistor helps
Cw1 busn vss {0.15f*wire}
Cw2 busp vss {0.15f*wire}
.ends

.subckt mr_lf vdd vss vcp vcn preset psel0 psel1 psel2 vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7

* Filter
Rp vcp zp {6.5k*rscale} ; zero at a fifth of the 5.3 MHz crossover with C1
C1p zp vss {23.1p*cscale} ; 24 pF in all, from Icp, Kvco, N and the crossover
C2p vcp vss {0.96p*cscale} ; a 25th of the total, third pole at five times the crossover
Rn vcn zn {6.5k*rscale} ; same as the vcp side
C1n zn vss {23.1p*cscale} ; same as the vcp side
C2n vcn vss {0.96p*cscale} ; same as the vcp side

* Control inputs
Xi0 vdd vss psel0 s0b mr_lf_inv
Xi1 vdd vss psel1 s1b mr_lf_inv
Xi2 vdd vss psel2 s2b mr_lf_inv
Xip vdd vss preset pb mr_lf_inv
Xipp vdd vss pb pd mr_lf_inv
Xdb vdd vss pd presetb mr_lf_drv
Xdd vdd vss presetb presetd mr_lf_drv

* Select tree, preset steered to the tap picked by psel
Xh0 vdd vss pd h0 s2b psel2 mr_lf_branch
Xh1 vdd vss pd h1 psel2 s2b mr_lf_branch
Xq0 vdd vss h0 q0 s1b psel1 mr_lf_branch
Xq1 vdd vss h0 q1 psel1 s1b mr_lf_branch
Xq2 vdd vss h1 q2 s1b psel1 mr_lf_branch
Xq3 vdd vss h1 q3 psel1 s1b mr_lf_branch
Xr0 vdd vss q0 r0 s0b psel0 mr_lf_branch
Xr1 vdd vss q0 r1 psel0 s0b mr_lf_branch
Xr2 vdd vss q1 r2 s0b psel0 mr_lf_branch
Xr3 vdd vss q1 r3 psel0 s0b mr_lf_branch
Xr4 vdd vss q2 r4 s0b psel0 mr_lf_branch
Xr5 vdd vss q2 r5 psel0 s0b mr_lf_branch
Xr6 vdd vss q3 r6 s0b psel0 mr_lf_branch
Xr7 vdd vss q3 r7 psel0 s0b mr_lf_branch
Xsb0 vdd vss r0 sb0 mr_lf_drv
Xs0 vdd vss sb0 s0 mr_lf_drv
Xsb1 vdd vss r1 sb1 mr_lf_drv
Xs1 vdd vss sb1 s1 mr_lf_drv
Xsb2 vdd vss r2 sb2 mr_lf_drv
Xs2 vdd vss sb2 s2 mr_lf_drv
Xsb3 vdd vss r3 sb3 mr_lf_drv
Xs3 vdd vss sb3 s3 mr_lf_drv
Xsb4 vdd vss r4 sb4 mr_lf_drv
Xs4 vdd vss sb4 s4 mr_lf_drv
Xsb5 vdd vss r5 sb5 mr_lf_drv
Xs5 vdd vss sb5 s5 mr_lf_drv
Xsb6 vdd vss r6 sb6 mr_lf_drv
Xs6 vdd vss sb6 s6 mr_lf_drv
Xsb7 vdd vss r7 sb7 mr_lf_drv
Xs7 vdd vss sb7 s7 mr_lf_drv

* Preset, vcp takes tap k and vcn tap 7-k
Xsp vdd vss vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7 s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 presetd presetb vcp zp mr_lf_side
Xsn vdd vss vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7 s7 s6 s5 s4 s3 s2 s1 s0 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 presetd presetb vcn zn mr_lf_side

* Wire load
Cw1 zp vss {0.15f*wire}
Cw2 zn vss {0.15f*wire}
Cw3 s0b vss {0.15f*wire}
Cw4 s1b vss {0.15f*wire}
Cw5 s2b vss {0.15f*wire}
Cw6 pb vss {0.15f*wire}
Cw7 pd vss {0.15f*wire}
Cw8 presetb vss {0.15f*wire}
Cw9 presetd vss {0.15f*wire}
Cw10 h0 vss {0.15f*wire}
Cw11 h1 vss {0.15f*wire}
Cw12 q0 vss {0.15f*wire}
Cw13 q1 vss {0.15f*wire}
Cw14 q2 vss {0.15f*wire}
Cw15 q3 vss {0.15f*wire}
Cw16 r0 vss {0.15f*wire}
Cw17 r1 vss {0.15f*wire}
Cw18 r2 vss {0.15f*wire}
Cw19 r3 vss {0.15f*wire}
Cw20 r4 vss {0.15f*wire}
Cw21 r5 vss {0.15f*wire}
Cw22 r6 vss {0.15f*wire}
Cw23 r7 vss {0.15f*wire}
Cw24 sb0 vss {0.15f*wire}
Cw25 sb1 vss {0.15f*wire}
Cw26 sb2 vss {0.15f*wire}
Cw27 sb3 vss {0.15f*wire}
Cw28 sb4 vss {0.15f*wire}
Cw29 sb5 vss {0.15f*wire}
Cw30 sb6 vss {0.15f*wire}
Cw31 sb7 vss {0.15f*wire}
Cw32 s0 vss {0.15f*wire}
Cw33 s1 vss {0.15f*wire}
Cw34 s2 vss {0.15f*wire}
Cw35 s3 vss {0.15f*wire}
Cw36 s4 vss {0.15f*wire}
Cw37 s5 vss {0.15f*wire}
Cw38 s6 vss {0.15f*wire}
Cw39 s7 vss {0.15f*wire}
Cw40 vcp vss {0.15f*wire}
Cw41 vcn vss {0.15f*wire}

.ends
