* ----------------------------------------------------------------------------
* ilcm_top.sp   Analog top of the x4 injection-locked multiplier
* ----------------------------------------------------------------------------

.include dcc.sp
.include div4.sp
.include doubler.sp
.include clock_core.sp

.subckt ilcm_top ck_in
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7 dcc8 dcc_chop
+ dcc_trim0 dcc_trim1 dcc_trim2 dcc_trim3 dcc_trim4
+ band0 band1 band2 band3 band4
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ ring_en inj_en bb_sel out_swap
+ ck0 ck90 ck180 ck270 ck_ref4 ck_ring4 dcc_cmp bb_cross bb_polarity
+ vdd vss

* corrector and reference divider
Xdcc ck_in dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7 dcc8 dcc_chop
+ dcc_trim0 dcc_trim1 dcc_trim2 dcc_trim3 dcc_trim4 ck_ref4
+ ck_rx ck ckb dcc_cmp vdd vss dcc
Xdiv_ref ck_rx ck_ref4 vdd vss div4

* injection pulses, with the detector's pulse skipped
Xdoubler ck ckb inj_en skip pulse tap_mid vdd vss doubler

* ring, converters, ring divider and detector
Xcore pulse tap_mid bb_sel band0 band1 band2 band3 band4
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 ring_en out_swap
+ ck0 ck90 ck180 ck270 ck_ring4 bb_cross bb_polarity skip vdd vss clock_core

* wires between blocks
Cw_ck_rx    ck_rx    vss {0.5f*wire*cfac}
Cw_ck       ck       vss {0.5f*wire*cfac}
Cw_ckb      ckb      vss {0.5f*wire*cfac}
Cw_pulse    pulse    vss {0.5f*wire*cfac}
Cw_tap_mid  tap_mid  vss {0.5f*wire*cfac}
Cw_skip     skip     vss {0.5f*wire*cfac}
Cw_ck_ref4  ck_ref4  vss {0.5f*wire*cfac}
Cw_dcc_cmp  dcc_cmp  vss {0.5f*wire*cfac}

.ends ilcm_top
