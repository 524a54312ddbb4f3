* ----------------------------------------------------------------------------
* logic_cosim.inc   ilcm_logic in d_cosim with its bridges
* ----------------------------------------------------------------------------

* The including deck defines vdd. ilcm.cosim.logic_include() writes a copy
* with the library path in place of @ILCM_COSIM_LIBRARY@.

* analog to logic
Alogic_in [ck_ref4 ck_ring4 rst_n dcc_cmp bb_cross bb_polarity]
+ [lg_ck_ref4 lg_ck_ring4 lg_rst_n lg_dcc_cmp lg_bb_cross lg_bb_polarity] ilcm_logic_adc
.model ilcm_logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p

* logic
* d_cosim takes each vector MSB first: din[5] down to din[0], then dout[31]
* down to dout[0].
Alogic [lg_bb_polarity lg_bb_cross lg_dcc_cmp lg_rst_n lg_ck_ring4 lg_ck_ref4]
+ [lg_out_swap lg_cal_fail lg_lol lg_lock lg_bb_sel lg_ring_en lg_inj_en lg_dcc_chop
+  lg_dcc8 lg_dcc7 lg_dcc6 lg_dcc5 lg_dcc4 lg_dcc3 lg_dcc2 lg_dcc1 lg_dcc0
+  lg_band4 lg_band3 lg_band2 lg_band1 lg_band0
+  lg_dac9 lg_dac8 lg_dac7 lg_dac6 lg_dac5 lg_dac4 lg_dac3 lg_dac2 lg_dac1 lg_dac0]
+ ilcm_logic_model
.model ilcm_logic_model d_cosim simulation="@ILCM_COSIM_LIBRARY@" delay=5p

* logic to analog
Alogic_out [lg_dac0 lg_dac1 lg_dac2 lg_dac3 lg_dac4 lg_dac5 lg_dac6 lg_dac7 lg_dac8 lg_dac9
+  lg_band0 lg_band1 lg_band2 lg_band3 lg_band4
+  lg_dcc0 lg_dcc1 lg_dcc2 lg_dcc3 lg_dcc4 lg_dcc5 lg_dcc6 lg_dcc7 lg_dcc8
+  lg_dcc_chop lg_inj_en lg_ring_en lg_bb_sel lg_out_swap lg_lock lg_lol lg_cal_fail]
+ [dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+  band0 band1 band2 band3 band4
+  dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dcc7 dcc8
+  dcc_chop inj_en ring_en bb_sel out_swap lock lol cal_fail] ilcm_logic_dac
.model ilcm_logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=10p t_fall=10p
