* Idle calibration counter

.subckt mr_cnt_beh vdd vss clk win rstb cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
r0 cnt0 vss 1meg
r1 cnt1 vss 1meg
r2 cnt2 vss 1meg
r3 cnt3 vss 1meg
r4 cnt4 vss 1meg
r5 cnt5 vss 1meg
r6 cnt6 vss 1meg
r7 cnt7 vss 1meg
r8 cnt8 vss 1meg
r9 cnt9 vss 1meg
.ends
