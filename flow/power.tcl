# ----------------------------------------------------------------------------
# power.tcl   Power of the routed logic at the typical corner
# ----------------------------------------------------------------------------

# Typical Liberty only
foreach lib $::env(TC_NLDM_LIB_FILES) {
  read_liberty $lib
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Activity: every net but the clocks toggles in one cycle of ten of its own
# clock (ck_ref4 300 MHz, ck_ring4 1.2 GHz, pclk 100 MHz), and the clocks run
# at their own rates. Density propagated from the inputs instead reads several
# times higher through the adders' XOR trees, where no vector would go.
set_power_activity -global -activity 0.1
report_power -digits 4 > $::env(REPORTS_DIR)/ilcm_power_typical.rpt
