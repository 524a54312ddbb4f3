* ----------------------------------------------------------------------------
* dcc.sp   Duty-cycle corrector with detector and comparator
* ----------------------------------------------------------------------------

.include dcc_skew.sp
.include duty_detect.sp
.include strongarm.sp
.include duty_trim.sp

.subckt dcc ck_in code0 code1 code2 code3 code4 code5 code6 code7 code8 chop
+ trim0 trim1 trim2 trim3 trim4 clk_cmp
+ ck_rx ck ckb dcc_cmp vdd vss

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
Xskew    ck_in code0 code1 code2 code3 code4 code5 code6 code7 code8 ck_rx ck ckb
+        vdd vss dcc_skew
Xdetect  ck ckb chop sense_p sense_n vdd vss duty_detect
* q is high when sense_p is above sense_n, so when ck duty is above 50% with chop low
Xcompare clk_cmp sense_p sense_n dcc_cmp compare_b compare_xp compare_xn vdd vss strongarm
* offset trim on the comparator's integrating nodes, code 16 balanced
Xtrim    compare_xp compare_xn trim0 trim1 trim2 trim3 trim4 vdd vss duty_trim

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
Cw_ck         ck         vss {0.5f*wire*cfac}
Cw_ckb        ckb        vss {0.5f*wire*cfac}
Cw_sense_p    sense_p    vss {0.5f*wire*cfac}
Cw_sense_n    sense_n    vss {0.5f*wire*cfac}
Cw_compare_b  compare_b  vss {0.5f*wire*cfac}
Cw_compare_xp compare_xp vss {0.5f*wire*cfac}
Cw_compare_xn compare_xn vss {0.5f*wire*cfac}

.ends dcc
