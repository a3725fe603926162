* mr_cnt: calibration counter, gated clk/2 and a 10-bit ripple counter

* TSPC flip-flop, rising edge, q follows d
.subckt mr_cnt_dff vdd vss d clk q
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
.ends mr_cnt_dff

* static toggle flip-flop, rising edge of c, cleared by rst
.subckt mr_cnt_tff vdd vss c rst q sb
Np1 cb c vdd vdd pmos_lvt l=20n nfin=1 ; clock inverter, minimum
Nn1 cb c vss vss nmos_lvt l=20n nfin=1 ; clock inverter, minimum

* master, open while c is low
Np2 n1 sb vdd vdd pmos_lvt l=20n nfin=1 ; minimum, low leakage
Np3 mb c n1 vdd pmos_lvt l=20n nfin=1 ; minimum, low leakage
Nn2 mb cb n2 vss nmos_lvt l=20n nfin=1 ; minimum, low leakage
Nn3 n2 sb vss vss nmos_lvt l=20n nfin=1 ; minimum, low leakage
Np4 n3 mb vdd vdd pmos_lvt l=20n nfin=1 ; minimum, low leakage
Np5 m rst n3 vdd pmos_lvt l=20n nfin=1 ; minimum, low leakage
Nn4 m mb vss vss nmos_lvt l=20n nfin=1 ; minimum, low leakage
Nn5 m rst vss vss nmos_lvt l=20n nfin=1 ; minimum, low leakage
Np6 n4 m vdd vdd pmos_lvt l=20n nfin=1 ; minimum, low leakage
Np7 mb cb n4 vdd pmos_lvt l=20n nfin=1 ; minimum, low leakage
Nn6 mb c n5 vss nmos_lvt l=20n nfin=1 ; minimum, low leakage
Nn7 n5 m vss vss nmos_lvt l=20n nfin=1 ; minimum, low leakage

* slave, open while c is high
Np8 n6 m vdd vdd pmos_lvt l=20n nfin=1 ; minimum, low leakage
Np9 sb cb n6 vdd pmos_lvt l=20n nfin=1 ; minimum, low leakage
Nn8 sb c n7 vss nmos_lvt l=20n nfin=1 ; minimum, low leakage
Nn9 n7 m vss vss nmos_lvt l=20n nfin=1 ; minimum, low leakage
Np10 n8 sb vdd vdd pmos_lvt l=20n nfin=1 ; minimum, low leakage
Np11 q rst n8 vdd pmos_lvt l=20n nfin=1 ; minimum, low leakage
Nn10 q sb vss vss nmos_lvt l=20n nfin=1 ; minimum, low leakage
Nn11 q rst vss vss nmos_lvt l=20n nfin=1 ; minimum, low leakage
Np12 n9 q vdd vdd pmos_lvt l=20n nfin=1 ; minimum, low leakage
Np13 sb c n9 vdd pmos_lvt l=20n nfin=1 ; minimum, low leakage
Nn12 sb cb n10 vss nmos_lvt l=20n nfin=1 ; minimum, low leakage
Nn13 n10 q vss vss nmos_lvt l=20n nfin=1 ; minimum, low leakage

* wire
Cw1 cb vss {0.15f*wire} ; local net
Cw2 mb vss {0.15f*wire} ; local net
Cw3 m vss {0.15f*wire} ; local net
Cw4 sb vss {0.15f*wire} ; local net
Cw5 q vss {0.15f*wire} ; local net
.ends mr_cnt_tff

.subckt mr_cnt vdd vss clk win rstb cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
* window sync, two flops on clk
* Every TSPC flop here idles with d high, which leaves its precharged node at rest, so
* the counter draws only leakage while win is low.
Np1 winb win vdd vdd pmos_lvt l=20n nfin=1 ; static, minimum
Nn1 winb win vss vss nmos_lvt l=20n nfin=1 ; static, minimum
Np2 rst rstb vdd vdd pmos_lvt l=20n nfin=1 ; static, minimum
Nn2 rst rstb vss vss nmos_lvt l=20n nfin=1 ; static, minimum
X1 vdd vss winb clk sync1b mr_cnt_dff
X2 vdd vss sync1b clk sync2b mr_cnt_dff
Np3 n1 sync2b vdd vdd pmos_lvt l=20n nfin=1 ; static, minimum
Np4 en rst n1 vdd pmos_lvt l=20n nfin=1 ; static, minimum
Nn3 en sync2b vss vss nmos_lvt l=20n nfin=1 ; static, minimum
Nn4 en rst vss vss nmos_lvt l=20n nfin=1 ; static, minimum

* gated divide by 2, parked high while en is low
* A window that closes on an odd clk count still finishes its last half cycle here.
Np5 half_d en vdd vdd pmos_slvt l=20n nfin=1 ; minimum, in the clk/2 loop
Np6 half_d half vdd vdd pmos_slvt l=20n nfin=1 ; minimum, in the clk/2 loop
Nn5 half_d en n2 vss nmos_slvt l=20n nfin=2 ; two in series, doubled
Nn6 n2 half vss vss nmos_slvt l=20n nfin=2 ; series with Nn5
X3 vdd vss half_d clk half mr_cnt_dff

* ripple counter
* Static flops hold the count after the clock stops. Each stage is clocked by the
* previous stage's sb, which rises when that bit falls.
X10 vdd vss half rst cnt0 c1 mr_cnt_tff
X11 vdd vss c1 rst cnt1 c2 mr_cnt_tff
X12 vdd vss c2 rst cnt2 c3 mr_cnt_tff
X13 vdd vss c3 rst cnt3 c4 mr_cnt_tff
X14 vdd vss c4 rst cnt4 c5 mr_cnt_tff
X15 vdd vss c5 rst cnt5 c6 mr_cnt_tff
X16 vdd vss c6 rst cnt6 c7 mr_cnt_tff
X17 vdd vss c7 rst cnt7 c8 mr_cnt_tff
X18 vdd vss c8 rst cnt8 c9 mr_cnt_tff
X19 vdd vss c9 rst cnt9 c10 mr_cnt_tff

* wire
Cw1 winb vss {0.15f*wire} ; local net
Cw2 rst vss {0.15f*wire} ; local net
Cw3 en vss {0.15f*wire} ; local net
Cw4 half_d vss {0.15f*wire} ; local net
Cw5 clk vss {0.15f*wire} ; local net
.ends mr_cnt
