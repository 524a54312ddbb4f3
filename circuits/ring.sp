* ----------------------------------------------------------------------------
* ring.sp   Four-stage injection-locked ring oscillator
* ----------------------------------------------------------------------------

.include ring_stage.sp
.include band_bank.sp
.include ring_dac.sp
.include injector.sp
.include ring_start.sp

.subckt ring pulse band0 band1 band2 band3 band4 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ ring_en s0p s0n s1p s1n s2p s2n s3p s3n vdd vss

* stages, closed with one crossing
Xstage0 s3n s3p s0p s0n vtop vdd vss ring_stage
Xstage1 s0p s0n s1p s1n vtop vdd vss ring_stage
Xstage2 s1p s1n s2p s2n vtop vdd vss ring_stage
Xstage3 s2p s2n s3p s3n vtop vdd vss ring_stage

* start-up hold on stage 0; idle copies on stages 1 to 3 load their nodes alike
Xstart0 vtop ring_en s0p s0n vdd vss ring_start
Xstart1 vdd  vss     s1p s1n vdd vss ring_start
Xstart2 vdd  vss     s2p s2n vdd vss ring_start
Xstart3 vdd  vss     s3p s3n vdd vss ring_start

* band banks
Xbank0p s0p band0 band1 band2 band3 band4 vdd vss band_bank
Xbank0n s0n band0 band1 band2 band3 band4 vdd vss band_bank
Xbank1p s1p band0 band1 band2 band3 band4 vdd vss band_bank
Xbank1n s1n band0 band1 band2 band3 band4 vdd vss band_bank
Xbank2p s2p band0 band1 band2 band3 band4 vdd vss band_bank
Xbank2n s2n band0 band1 band2 band3 band4 vdd vss band_bank
Xbank3p s3p band0 band1 band2 band3 band4 vdd vss band_bank
Xbank3n s3n band0 band1 band2 band3 band4 vdd vss band_bank

* supply DAC
Xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 ring_en vtop vdd vss ring_dac

* injection on stage 1
Xinjector pulse s1p s1n vdd vss injector

* wire loads
Cw_s0p   s0p   vss {0.5f*wire*cfac}
Cw_s0n   s0n   vss {0.5f*wire*cfac}
Cw_s1p   s1p   vss {0.5f*wire*cfac}
Cw_s1n   s1n   vss {0.5f*wire*cfac}
Cw_s2p   s2p   vss {0.5f*wire*cfac}
Cw_s2n   s2n   vss {0.5f*wire*cfac}
Cw_s3p   s3p   vss {0.5f*wire*cfac}
Cw_s3n   s3n   vss {0.5f*wire*cfac}
Cw_vtop  vtop  vss {0.5f*wire*cfac}
Cw_band0 band0 vss {0.5f*wire*cfac}
Cw_band1 band1 vss {0.5f*wire*cfac}
Cw_band2 band2 vss {0.5f*wire*cfac}
Cw_band3 band3 vss {0.5f*wire*cfac}
Cw_band4 band4 vss {0.5f*wire*cfac}

.ends ring
