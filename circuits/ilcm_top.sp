* ----------------------------------------------------------------------------
* ilcm_top.sp   Analog top of the x4 injection-locked multiplier
* ----------------------------------------------------------------------------

.include dcc.sp
.include ring.sp
.include bbpd.sp
.include div4.sp
.include doubler.sp
.include cml2cmos.sp

.subckt ilcm_top ck_in
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7 dcc8 dcc_chop
+ band0 band1 band2 band3 band4
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ ring_en inj_en bb_sel
+ ck0 ck90 ck180 ck270 ck_ref4 ck_ring4 dcc_cmp bb_cross bb_polarity
+ vdd vss

* corrector and reference divider
Xdcc ck_in dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7 dcc8 dcc_chop ck_ref4
+ ck_rx ck ckb dcc_cmp vdd vss dcc
Xdiv_ref ck_rx ck_ref4 vdd vss div4

* injection pulses
Xdoubler ck ckb inj_en pulse tap_mid vdd vss doubler

* oscillator
Xring pulse band0 band1 band2 band3 band4
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 ring_en
+ s0p s0n s1p s1n s2p s2n s3p s3n vdd vss ring

* output converters
Xout0   s0p s0n ck0   vdd vss cml2cmos
Xout180 s0n s0p ck180 vdd vss cml2cmos
Xout90  s2p s2n ck90  vdd vss cml2cmos
Xout270 s2n s2p ck270 vdd vss cml2cmos

* dummy converters on stages 1 and 3
* One dummy drives the ring divider, so every ring node sees one converter.
Xdum45  s1p s1n ck45  vdd vss cml2cmos
Xdum225 s1n s1p ck225 vdd vss cml2cmos
Xdum135 s3p s3n ck135 vdd vss cml2cmos
Xdum315 s3n s3p ck315 vdd vss cml2cmos
Xdiv_ring ck45 ck_ring4 vdd vss div4

* bang-bang detector
Xbbpd tap_mid bb_sel s1p s1n s3p s3n bb_cross bb_polarity vdd vss bbpd

* wires between blocks
* The ring nodes carry their wire loads inside ring.sp.
Cw_ck_rx    ck_rx    vss {0.5f*wire*cfac}
Cw_ck       ck       vss {0.5f*wire*cfac}
Cw_ckb      ckb      vss {0.5f*wire*cfac}
Cw_pulse    pulse    vss {0.5f*wire*cfac}
Cw_tap_mid  tap_mid  vss {0.5f*wire*cfac}
Cw_ck_ref4  ck_ref4  vss {0.5f*wire*cfac}
Cw_ck45     ck45     vss {0.5f*wire*cfac}
Cw_ck_ring4 ck_ring4 vss {0.5f*wire*cfac}
Cw_dcc_cmp  dcc_cmp  vss {0.5f*wire*cfac}
Cw_cross    bb_cross vss {0.5f*wire*cfac}
Cw_polarity bb_polarity vss {0.5f*wire*cfac}

.ends ilcm_top
