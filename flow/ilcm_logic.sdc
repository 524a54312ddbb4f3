# ----------------------------------------------------------------------------
# ilcm_logic.sdc   Clocks, crossings and port budgets of the logic
# ----------------------------------------------------------------------------
# Times in ps and loads in fF, as in the asap7 Liberty.

current_design ilcm_logic

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

set ref_period  [expr {1e6 / 300.0}]
set ring_period [expr {1e6 / 1200.0}]
set apb_period  [expr {1e6 / 100.0}]

create_clock -name ck_ref4  -period $ref_period  [get_ports ck_ref4]
create_clock -name ck_ring4 -period $ring_period [get_ports ck_ring4]
create_clock -name pclk     -period $apb_period  [get_ports pclk]

set_clock_uncertainty -setup 25 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]

# The ring, the reference and the register bus come from three sources with
# no fixed phase. Each transfer between them goes through a two-flop
# synchroniser or the request and acknowledge handshake.
set_clock_groups -asynchronous -group ck_ref4 -group ck_ring4 -group pclk

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Synchronisers
# ----------------------------------------------------------------------------
# First stages of the two-flop synchronisers: the Gray count into ck_ref4 and
# the two handshake toggles. Nothing is timed into their D pins, and the hop
# to the second stage is bound to 300 ps so that the pair stays side by side
# and keeps most of a period for settling.

set sync_first  [get_cells {gray_meta* request_sync[0]* acknowledge_sync[0]*}]
set sync_second [get_cells {gray_sync* request_sync[1]* acknowledge_sync[1]*}]

set_false_path -to [get_pins {gray_meta*/D request_sync[0]*/D acknowledge_sync[0]*/D}]
set_max_delay 300 -from $sync_first -to $sync_second

# rst_n asserts at once and is released through each domain's reset
# synchroniser, so it is no timed path.
set_false_path -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
# Delays count from the mean clock arrival once the tree is built. The
# analog ports and the register bus get a fifth of their clock's period at
# most and a twentieth at least.

source /opt/signoff/sdc.tcl

set analog_inputs  [get_ports {dcc_cmp bb_cross bb_polarity}]
set analog_outputs [get_ports {dcc_code* dcc_chop dcc_trim* bb_trim* band* dac* inj_en ring_en
                               bb_sel out_swap lock lol cal_fail}]
set bus_inputs     [get_ports {psel penable pwrite paddr* pwdata*}]
set bus_outputs    [get_ports {prdata*}]

set ref_outside [at_mean_arrival ck_ref4]
set_input_delay  {*}$ref_outside -max [expr {0.20 * $ref_period}] $analog_inputs
set_input_delay  {*}$ref_outside -min [expr {0.05 * $ref_period}] $analog_inputs
set_output_delay {*}$ref_outside -max [expr {0.20 * $ref_period}] $analog_outputs
set_output_delay {*}$ref_outside -min [expr {0.05 * $ref_period}] $analog_outputs

set apb_outside [at_mean_arrival pclk]
set_input_delay  {*}$apb_outside -max [expr {0.20 * $apb_period}] $bus_inputs
set_input_delay  {*}$apb_outside -min [expr {0.05 * $apb_period}] $bus_inputs
set_output_delay {*}$apb_outside -max [expr {0.20 * $apb_period}] $bus_outputs
set_output_delay {*}$apb_outside -min [expr {0.05 * $apb_period}] $bus_outputs
