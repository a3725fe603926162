* mallard-ring top level, connections only

.subckt mr_pll vdd vss ref en rstb band0 band1 band2 icp0 icp1 icp2 icp3 preset psel0 psel1 psel2
+ nsel0 nsel1 win clkp clkn fb cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9

* references
xbias vdd vss en preset vcm vref0 nbias vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7 mr_bias

* detector, pump and filter
xpfd vdd vss ref fb up upb dn dnb mr_pfd
xcp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 vcm en vcp vcn mr_cp
xlf vdd vss vcp vcn preset psel0 psel1 psel2 vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7 mr_lf

* regulated ring
xreg vdd vss vcp vcn vref0 vcm nbias en vp vn mr_reg
xring vdd vss vp vn band0 band1 band2 ph1 ph2 ph3 mr_ring

* clock chain
xbuf vdd vss ph1 vp vn clkp clkn mr_buf
xdiv vdd vss clkp nsel0 nsel1 rstb fb mr_div
xcnt vdd vss clkp win rstb cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 mr_cnt

.ends
