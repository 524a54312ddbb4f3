* ----------------------------------------------------------------------------
* clock_core.sp   Ring with every load that it drives
* ----------------------------------------------------------------------------

.include ring.sp
.include cml2cmos.sp
.include out_swap.sp
.include div4.sp
.include bbpd.sp

.subckt clock_core pulse tap_mid bb_sel
+ band0 band1 band2 band3 band4
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ ring_en out_swap
+ ck0 ck90 ck180 ck270 ck_ring4 bb_cross bb_polarity skip vdd vss

* oscillator
Xring pulse band0 band1 band2 band3 band4
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 ring_en
+ s0p s0n s1p s1n s2p s2n s3p s3n vdd vss ring

* output converters and polarity swap
Xout0   s0p s0n c0   vdd vss cml2cmos
Xout180 s0n s0p c180 vdd vss cml2cmos
Xout90  s2p s2n c90  vdd vss cml2cmos
Xout270 s2n s2p c270 vdd vss cml2cmos
Xswap c0 c90 c180 c270 out_swap ck0 ck90 ck180 ck270 vdd vss out_swap

* dummy converters on stages 1 and 3
* They give every ring node the same load and feed the detector, so no
* comparator sits on a ring node.
Xdum45  s1p s1n ck45  vdd vss cml2cmos
Xdum225 s1n s1p ck225 vdd vss cml2cmos
Xdum135 s3p s3n ck135 vdd vss cml2cmos
Xdum315 s3n s3p ck315 vdd vss cml2cmos

* ring divider on the polarity side, so the cross inputs stay balanced
Xdiv_ring ck135 ck_ring4 vdd vss div4

* bang-bang detector
Xbbpd tap_mid bb_sel skip ck45 ck225 ck135 ck315 bb_cross bb_polarity vdd vss bbpd

* wires between blocks
* The ring nodes carry their wire loads inside ring.sp.
Cw_c0       c0       vss {0.5f*wire*cfac}
Cw_c90      c90      vss {0.5f*wire*cfac}
Cw_c180     c180     vss {0.5f*wire*cfac}
Cw_c270     c270     vss {0.5f*wire*cfac}
Cw_ck45     ck45     vss {0.5f*wire*cfac}
Cw_ck225    ck225    vss {0.5f*wire*cfac}
Cw_ck135    ck135    vss {0.5f*wire*cfac}
Cw_ck315    ck315    vss {0.5f*wire*cfac}
Cw_ck_ring4 ck_ring4 vss {0.5f*wire*cfac}
Cw_cross    bb_cross vss {0.5f*wire*cfac}
Cw_polarity bb_polarity vss {0.5f*wire*cfac}

.ends clock_core
