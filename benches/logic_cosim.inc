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
* d_cosim takes each vector MSB first and the outputs in Verilator's port
* order, narrow ports first: din[5] down to din[0], then dout_trim[4] down to
* dout_trim[0], then dout[31] down to dout[0].
Alogic [lg_bb_polarity lg_bb_cross lg_dcc_cmp lg_rst_n lg_ck_ring4 lg_ck_ref4]
+ [lg_dcc_trim4 lg_dcc_trim3 lg_dcc_trim2 lg_dcc_trim1 lg_dcc_trim0
+  lg_out_swap lg_cal_fail lg_lol lg_lock lg_bb_sel lg_ring_en lg_inj_en lg_dcc_chop
+  lg_dcc8 lg_dcc7 lg_dcc6 lg_dcc5 lg_dcc4 lg_dcc3 lg_dcc2 lg_dcc1 lg_dcc0
+  lg_band4 lg_band3 lg_band2 lg_band1 lg_band0
+  lg_dac9 lg_dac8 lg_dac7 lg_dac6 lg_dac5 lg_dac4 lg_dac3 lg_dac2 lg_dac1 lg_dac0]
+ ilcm_logic_model
.model ilcm_logic_model d_cosim simulation="@ILCM_COSIM_LIBRARY@" delay=5p

* logic to analog
* Each bridge drives its pin through 1 kohm, about the output resistance of a
* small logic driver. A bridge driving gate capacitance directly can stop the
* transient with a time step too small.
Alogic_out [lg_dac0 lg_dac1 lg_dac2 lg_dac3 lg_dac4 lg_dac5 lg_dac6 lg_dac7 lg_dac8 lg_dac9
+  lg_band0 lg_band1 lg_band2 lg_band3 lg_band4
+  lg_dcc0 lg_dcc1 lg_dcc2 lg_dcc3 lg_dcc4 lg_dcc5 lg_dcc6 lg_dcc7 lg_dcc8
+  lg_dcc_chop lg_inj_en lg_ring_en lg_bb_sel lg_out_swap lg_lock lg_lol lg_cal_fail
+  lg_dcc_trim0 lg_dcc_trim1 lg_dcc_trim2 lg_dcc_trim3 lg_dcc_trim4]
+ [dr_dac0 dr_dac1 dr_dac2 dr_dac3 dr_dac4 dr_dac5 dr_dac6 dr_dac7 dr_dac8 dr_dac9
+  dr_band0 dr_band1 dr_band2 dr_band3 dr_band4
+  dr_dcc0 dr_dcc1 dr_dcc2 dr_dcc3 dr_dcc4 dr_dcc5 dr_dcc6 dr_dcc7 dr_dcc8
+  dr_dcc_chop dr_inj_en dr_ring_en dr_bb_sel dr_out_swap lock lol cal_fail
+  dr_dcc_trim0 dr_dcc_trim1 dr_dcc_trim2 dr_dcc_trim3 dr_dcc_trim4] ilcm_logic_dac
.model ilcm_logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=10p t_fall=10p
Rdr_dac0 dr_dac0 dac0 1k
Rdr_dac1 dr_dac1 dac1 1k
Rdr_dac2 dr_dac2 dac2 1k
Rdr_dac3 dr_dac3 dac3 1k
Rdr_dac4 dr_dac4 dac4 1k
Rdr_dac5 dr_dac5 dac5 1k
Rdr_dac6 dr_dac6 dac6 1k
Rdr_dac7 dr_dac7 dac7 1k
Rdr_dac8 dr_dac8 dac8 1k
Rdr_dac9 dr_dac9 dac9 1k
Rdr_band0 dr_band0 band0 1k
Rdr_band1 dr_band1 band1 1k
Rdr_band2 dr_band2 band2 1k
Rdr_band3 dr_band3 band3 1k
Rdr_band4 dr_band4 band4 1k
Rdr_dcc0 dr_dcc0 dcc0 1k
Rdr_dcc1 dr_dcc1 dcc1 1k
Rdr_dcc2 dr_dcc2 dcc2 1k
Rdr_dcc3 dr_dcc3 dcc3 1k
Rdr_dcc4 dr_dcc4 dcc4 1k
Rdr_dcc5 dr_dcc5 dcc5 1k
Rdr_dcc6 dr_dcc6 dcc6 1k
Rdr_dcc7 dr_dcc7 dcc7 1k
Rdr_dcc8 dr_dcc8 dcc8 1k
Rdr_dcc_chop dr_dcc_chop dcc_chop 1k
Rdr_dcc_trim0 dr_dcc_trim0 dcc_trim0 1k
Rdr_dcc_trim1 dr_dcc_trim1 dcc_trim1 1k
Rdr_dcc_trim2 dr_dcc_trim2 dcc_trim2 1k
Rdr_dcc_trim3 dr_dcc_trim3 dcc_trim3 1k
Rdr_dcc_trim4 dr_dcc_trim4 dcc_trim4 1k
Rdr_inj_en dr_inj_en inj_en 1k
Rdr_ring_en dr_ring_en ring_en 1k
Rdr_bb_sel dr_bb_sel bb_sel 1k
Rdr_out_swap dr_out_swap out_swap 1k
