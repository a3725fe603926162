* mr_div: self-correcting TSPC Johnson divider, ratio 14, 15 or 16

* TSPC flip-flop, rising edge, q follows d
.subckt mr_div_dff vdd vss d clk q
Np1 n1 d vdd vdd pmos_slvt l=20n nfin=2 ; two PMOS in series, doubled to match the NMOS
Np2 x clk n1 vdd pmos_slvt l=20n nfin=2 ; series with Np1
Nn1 x d vss vss nmos_slvt l=20n nfin=1 ; minimum
Np3 y clk vdd vdd pmos_slvt l=20n nfin=1 ; precharge, minimum
Nn2 y x n2 vss nmos_slvt l=20n nfin=2 ; fast discharge of y keeps the stage-3 glitch short
Nn3 n2 clk vss vss nmos_slvt l=20n nfin=2 ; series with Nn2
Np4 qb y vdd vdd pmos_slvt l=20n nfin=1 ; minimum
Nn4 qb clk n3 vss nmos_slvt l=20n nfin=1 ; minimum, weak against stage 2 on purpose
Nn5 n3 y vss vss nmos_slvt l=20n nfin=1 ; minimum
Np5 q qb vdd vdd pmos_slvt l=20n nfin=1 ; output buffer keeps the load off the dynamic node
Nn6 q qb vss vss nmos_slvt l=20n nfin=1 ; output buffer
Cw1 x vss {0.15f*wire} ; local net
Cw2 y vss {0.15f*wire} ; local net
Cw3 qb vss {0.15f*wire} ; local net
Cw4 q vss {0.15f*wire} ; local net
.ends mr_div_dff

* output flip-flop, same core with a stronger buffer for the PFD input
.subckt mr_div_out vdd vss d clk q
Np1 n1 d vdd vdd pmos_slvt l=20n nfin=2 ; as in mr_div_dff
Np2 x clk n1 vdd pmos_slvt l=20n nfin=2 ; as in mr_div_dff
Nn1 x d vss vss nmos_slvt l=20n nfin=1 ; as in mr_div_dff
Np3 y clk vdd vdd pmos_slvt l=20n nfin=1 ; as in mr_div_dff
Nn2 y x n2 vss nmos_slvt l=20n nfin=2 ; as in mr_div_dff
Nn3 n2 clk vss vss nmos_slvt l=20n nfin=2 ; as in mr_div_dff
Np4 qb y vdd vdd pmos_slvt l=20n nfin=2 ; doubled to drive the wider buffer
Nn4 qb clk n3 vss nmos_slvt l=20n nfin=2 ; doubled with Np4
Nn5 n3 y vss vss nmos_slvt l=20n nfin=2 ; doubled with Np4
Np5 q qb vdd vdd pmos_slvt l=20n nfin=3 ; drives two INVx1 inputs and wire with an edge near 12 ps
Nn6 q qb vss vss nmos_slvt l=20n nfin=3 ; matches the PMOS
Cw1 x vss {0.15f*wire} ; local net
Cw2 y vss {0.15f*wire} ; local net
Cw3 qb vss {0.15f*wire} ; local net
.ends mr_div_out

.subckt mr_div vdd vss clk nsel0 nsel1 rstb fb

* ratio and reset decode
* s16 drops q7 from the feedback and s14 drops q8. Both are forced high while rstb is
* low, so d1 stays low and eight clock cycles flush the chain to all zeros.
Np1 nsel1b nsel1 vdd vdd pmos_lvt l=20n nfin=1 ; static, minimum
Nn1 nsel1b nsel1 vss vss nmos_lvt l=20n nfin=1 ; static, minimum
Np2 s16 nsel1b vdd vdd pmos_lvt l=20n nfin=1 ; static, minimum
Np3 s16 rstb vdd vdd pmos_lvt l=20n nfin=1 ; static, minimum
Nn2 s16 nsel1b n1 vss nmos_lvt l=20n nfin=1 ; static, minimum
Nn3 n1 rstb vss vss nmos_lvt l=20n nfin=1 ; static, minimum
Np4 n2 nsel0 vdd vdd pmos_lvt l=20n nfin=1 ; static, minimum
Np5 s14 nsel1 n2 vdd pmos_lvt l=20n nfin=1 ; static, minimum
Np6 s14 rstb vdd vdd pmos_lvt l=20n nfin=1 ; static, minimum
Nn4 s14 rstb n3 vss nmos_lvt l=20n nfin=1 ; static, minimum
Nn5 n3 nsel0 vss vss nmos_lvt l=20n nfin=1 ; static, minimum
Nn6 n3 nsel1 vss vss nmos_lvt l=20n nfin=1 ; static, minimum

* feedback, d1 = not((q7 or s16) and (q8 or s14)) and (q1 or not (q4 or q5 or q6 or (q7 and s16)))
* The second factor holds a new run of ones out of q1 until the last run has left q4 to q7,
* so a state with two runs dies out. q7 is gated by s16 because at 14 and 15 it falls in the
* same cycle as d1 rises, and gated this way clear and block settle a clock before d1 needs them.
Np7 n4 q7 n7 vdd pmos_slvt l=20n nfin=2 ; three in series with Np11, doubled
Np8 d1 s16 n4 vdd pmos_slvt l=20n nfin=2 ; series with Np7
Np9 n5 q8 n7 vdd pmos_slvt l=20n nfin=2 ; three in series with Np11, doubled
Np10 d1 s14 n5 vdd pmos_slvt l=20n nfin=2 ; series with Np9
Np11 n7 block vdd vdd pmos_slvt l=20n nfin=3 ; already on when d1 rises, tripled so the third in series costs little
Nn7 d1 q7 n6 vss nmos_slvt l=20n nfin=1 ; minimum
Nn8 d1 s16 n6 vss nmos_slvt l=20n nfin=1 ; minimum
Nn9 n6 q8 vss vss nmos_slvt l=20n nfin=1 ; minimum
Nn10 n6 s14 vss vss nmos_slvt l=20n nfin=1 ; minimum
Nn11 d1 block vss vss nmos_slvt l=20n nfin=1 ; minimum

* clear = not (q4 or q5 or q6 or (q7 and s16))
Np12 n8 q4 vdd vdd pmos_slvt l=20n nfin=1 ; minimum, a clock of slack
Np13 n9 q5 n8 vdd pmos_slvt l=20n nfin=1 ; minimum, a clock of slack
Np14 n10 q6 n9 vdd pmos_slvt l=20n nfin=1 ; minimum, a clock of slack
Np15 clear q7 n10 vdd pmos_slvt l=20n nfin=1 ; minimum, a clock of slack
Np16 clear s16 n10 vdd pmos_slvt l=20n nfin=1 ; minimum, a clock of slack
Nn12 clear q4 vss vss nmos_slvt l=20n nfin=1 ; minimum
Nn13 clear q5 vss vss nmos_slvt l=20n nfin=1 ; minimum
Nn14 clear q6 vss vss nmos_slvt l=20n nfin=1 ; minimum
Nn15 clear q7 n11 vss nmos_slvt l=20n nfin=1 ; minimum
Nn16 n11 s16 vss vss nmos_slvt l=20n nfin=1 ; minimum

* block = not (q1 or clear)
Np17 n12 q1 vdd vdd pmos_slvt l=20n nfin=1 ; minimum, a clock of slack
Np18 block clear n12 vdd pmos_slvt l=20n nfin=1 ; minimum, a clock of slack
Nn17 block q1 vss vss nmos_slvt l=20n nfin=1 ; minimum
Nn18 block clear vss vss nmos_slvt l=20n nfin=1 ; minimum

* Johnson chain
X1 vdd vss d1 clk q1 mr_div_dff
X2 vdd vss q1 clk q2 mr_div_dff
X3 vdd vss q2 clk q3 mr_div_dff
X4 vdd vss q3 clk q4 mr_div_dff
X5 vdd vss q4 clk q5 mr_div_dff
X6 vdd vss q5 clk q6 mr_div_dff
X7 vdd vss q6 clk q7 mr_div_dff
X8 vdd vss q7 clk q8 mr_div_dff

* output retiming, a copy of q2 that carries only the fb load
X9 vdd vss q1 clk fb mr_div_out

* wire
Cw1 nsel1b vss {0.15f*wire} ; local net
Cw2 s16 vss {0.15f*wire} ; local net
Cw3 s14 vss {0.15f*wire} ; local net
Cw4 d1 vss {0.15f*wire} ; local net
Cw5 clk vss {0.15f*wire} ; local net
Cw6 fb vss {0.15f*wire} ; local net
Cw7 clear vss {0.15f*wire} ; local net
Cw8 block vss {0.15f*wire} ; local net
.ends mr_div
