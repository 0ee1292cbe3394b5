Held wire levels in idle against leakage, data and clock wires with their pad loads
.include $ROOT/benches/channel_ladder.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
Vdd_logic vdd_logic 0 {vdd}
Vdd_pads vdd_pads 0 {vdd}
Vdd_pre vdd_pre 0 {vdd}
Vdd_driver vdd_driver 0 {vdd}
Vdd_hold vdd_hold 0 {vdd}
Vdd_rx vdd_rx 0 {vdd}
Vmid mid 0 {vdd/2}

* IDLE CONTROLS
* The clock stops low after three zero fill words, so every predriver input rests low. The
* receiver holds, settle is open and the slicer clocks rest low.
Vstopped stopped_src 0 0
Venable enable_src 0 {vdd}
Vhold hold_src 0 {vdd}
Xbuf_stopped stopped_src 0 0 vdd_logic vdd_logic stopped sky130_fd_sc_hd__buf_2
Xbuf_enable enable_src 0 0 vdd_logic vdd_logic enable sky130_fd_sc_hd__buf_2
Xbuf_hold hold_src 0 0 vdd_logic vdd_logic hold sky130_fd_sc_hd__buf_2
Rsettle settle 0 1k
Rslicer_clock slicer_clock 0 1k

* DATA WIRE
* The driver's estimated wire loads are capacitors, so this DC deck leaves them out and
* serves the schematic and the extracted driver alike.
Xpre_main stopped up upb dn dnb vdd_pre 0 tx_predriver
Xpre_post stopped pup pupb pdn pdnb vdd_pre 0 tx_predriver
Xdriver up upb dn dnb pup pupb pdn pdnb vdd_driver vdd_driver 0 vdd_driver 0 data_near vdd_driver 0 sc_driver
Xesd_data_near data_near vdd_pads 0 pad_esd
Xdata_wire data_a_near data_near data_b_near data_a_far data_far data_b_far 0 channel_ladder
Xesd_data_far data_far vdd_pads 0 pad_esd
Vsense_data data_far data_hold_pad 0 $ ammeter for the current the hold takes
Xhold_data data_hold_pad enable vdd_hold 0 wire_hold
Xref ref vdd_rx 0 reference_divider
Xslicer_de data_far ref slicer_clock de deb vdd_rx 0 slicer
Xslicer_do data_far ref slicer_clock do dob vdd_rx 0 slicer
Xslicer_ee data_far ref slicer_clock ee eeb vdd_rx 0 slicer
Xslicer_eo data_far ref slicer_clock eo eob vdd_rx 0 slicer

* CLOCK WIRE
Xpre_clock stopped cup cupb cdn cdnb vdd_pre 0 tx_predriver
Xdriver_clock cup cupb cdn cdnb 0 vdd_driver 0 vdd_driver vdd_driver vdd_driver 0 vdd_driver 0 clock_near vdd_driver 0 sc_driver
Xesd_clock_near clock_near vdd_pads 0 pad_esd
Xclock_wire clock_a_near clock_near clock_b_near clock_a_far clock_far clock_b_far 0 channel_ladder
Xesd_clock_far clock_far vdd_pads 0 pad_esd
Vsense_clock clock_far clock_hold_pad 0
Xhold_clock clock_hold_pad enable vdd_hold 0 wire_hold
Xreceiver clock_far settle hold rx_clock vdd_rx 0 rx_clock_receiver

* NEIGHBOURS
* Quiet neighbours as in the lane; at DC they only close their own pads.
Rdata_a data_a_near mid 100k
Rdata_b data_b_near mid 100k
Rclock_a clock_a_near mid 100k
Rclock_b clock_b_near mid 100k
Xesd_data_a data_a_far vdd_pads 0 pad_esd
Xesd_data_b data_b_far vdd_pads 0 pad_esd
Xesd_clock_a clock_a_far vdd_pads 0 pad_esd
Xesd_clock_b clock_b_far vdd_pads 0 pad_esd

* DIVIDER ALONE
Xhold_alone alone enable vdd_hold 0 wire_hold

.control
set noaskquit

* HELD
op
let supply = v(vdd_hold)
let divider_vdd = v(alone) / supply
let data_held_vdd = v(data_far) / supply
let clock_held_vdd = v(clock_far) / supply
let data_shift_mv = 1000 * (v(data_far) - v(alone))
let clock_shift_mv = 1000 * (v(clock_far) - v(alone))
let data_leak_na = 1e9 * i(vsense_data)
let clock_leak_na = 1e9 * i(vsense_clock)
let data_near_shift_mv = 1000 * (v(data_near) - v(data_far))
let clock_near_shift_mv = 1000 * (v(clock_near) - v(clock_far))
echo divider_vdd = $&divider_vdd
echo data_held_vdd = $&data_held_vdd
echo clock_held_vdd = $&clock_held_vdd
echo data_shift_mv = $&data_shift_mv
echo clock_shift_mv = $&clock_shift_mv
echo data_leak_na = $&data_leak_na
echo clock_leak_na = $&clock_leak_na
echo data_near_shift_mv = $&data_near_shift_mv
echo clock_near_shift_mv = $&clock_near_shift_mv

* FLOATING
* With the hold released the wires go where their leakages balance, which a long idle reaches.
alter venable dc = 0
op
let supply = v(vdd_hold)
let data_float_vdd = v(data_far) / supply
let clock_float_vdd = v(clock_far) / supply
echo data_float_vdd = $&data_float_vdd
echo clock_float_vdd = $&clock_float_vdd
.endc

.end
