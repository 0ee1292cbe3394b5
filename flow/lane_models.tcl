# LANE TIMING MODEL AT ONE CORNER
# Written in a session with only this corner's Liberty, because write_timing_model -scene in a
# session with several corners writes the first corner's internal delays into every model.
read_liberty $::env(ARTICL_LIBERTY)
read_db $::env(ARTICL_RESULTS)/6_final.odb
read_sdc $::env(ARTICL_RESULTS)/6_final.sdc
source $::env(ARTICL_RC)
read_spef $::env(ARTICL_RESULTS)/6_final.spef

# The model carries the lane's own tree, and the top adds the latency up to the lane's pin.
set_propagated_clock [all_clocks]
set_clock_latency -source 0 [all_clocks]
write_timing_model -library_name $::env(ARTICL_LIBRARY) -cell_name articl_rx_lane $::env(ARTICL_MODEL)
