* ----------------------------------------------------------------------------
* detector_load.sp   Stand-in of the detector's load on the ring
* ----------------------------------------------------------------------------
* Included by the tuning and carry decks, whose clock core is Xcore, so the ring
* nodes are reached by their flattened names.

* ----------------------------------------------------------------------------
* Replica and free copy of stage 1
* ----------------------------------------------------------------------------
* Both run on the ring's own vtop from stage 0's outputs.
Xcopy_r xcore.s0p xcore.s0n rep_p  rep_n  xcore.xring.vtop vdd 0 ring_stage
Xcopy_f xcore.s0p xcore.s0n free_p free_n xcore.xring.vtop vdd 0 ring_stage

* copy outputs loaded as stage 1's: a stage input, two converters, two banks
* A stage input is a ring_stage with its vtop and outputs on ground (gates only).
Xrep_next  rep_p  rep_n  rep_np  rep_nn  0 vdd 0 ring_stage
Xrep_c0    rep_p  rep_n  rep_c0  vdd 0 cml2cmos
Xrep_c1    rep_n  rep_p  rep_c1  vdd 0 cml2cmos
Xrep_bp    rep_p  band0 band1 band2 band3 band4 vdd 0 band_bank
Xrep_bn    rep_n  band0 band1 band2 band3 band4 vdd 0 band_bank
Xfree_next free_p free_n free_np free_nn 0 vdd 0 ring_stage
Xfree_c0   free_p free_n free_c0 vdd 0 cml2cmos
Xfree_c1   free_n free_p free_c1 vdd 0 cml2cmos
Xfree_bp   free_p band0 band1 band2 band3 band4 vdd 0 band_bank
Xfree_bn   free_n band0 band1 band2 band3 band4 vdd 0 band_bank

* ----------------------------------------------------------------------------
* Dummy stage inputs on the other ring nodes
* ----------------------------------------------------------------------------
Xdum1a xcore.s1p xcore.s1n dum1a_p dum1a_n 0 vdd 0 ring_stage
Xdum1b xcore.s1p xcore.s1n dum1b_p dum1b_n 0 vdd 0 ring_stage
Xdum2a xcore.s2p xcore.s2n dum2a_p dum2a_n 0 vdd 0 ring_stage
Xdum2b xcore.s2p xcore.s2n dum2b_p dum2b_n 0 vdd 0 ring_stage
Xdum3a xcore.s3p xcore.s3n dum3a_p dum3a_n 0 vdd 0 ring_stage
Xdum3b xcore.s3p xcore.s3n dum3b_p dum3b_n 0 vdd 0 ring_stage

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_rep_p   rep_p   0 {0.5f*wire*cfac}
Cw_rep_n   rep_n   0 {0.5f*wire*cfac}
Cw_free_p  free_p  0 {0.5f*wire*cfac}
Cw_free_n  free_n  0 {0.5f*wire*cfac}
Cw_rep_c0  rep_c0  0 {0.5f*wire*cfac}
Cw_rep_c1  rep_c1  0 {0.5f*wire*cfac}
Cw_free_c0 free_c0 0 {0.5f*wire*cfac}
Cw_free_c1 free_c1 0 {0.5f*wire*cfac}
