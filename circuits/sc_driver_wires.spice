.subckt sc_driver_wires up_plate dn_plate up_line dn_line upb_buf dn_buf up_line_pcb dn_line_pc pad vss

* ESTIMATED WIRE LOADS
* Schematic runs only. The extracted driver carries its own wiring.
Cw_up_plate up_plate vss 12f $ MIM bottom plate
Cw_dn_plate dn_plate vss 12f $ MIM bottom plate
Cw_up_line up_line vss 4f
Cw_dn_line dn_line vss 4f
Cw_upb_buf upb_buf vss 8f $ runs along the pass, plate drive and plate precharge
Cw_dn_buf dn_buf vss 8f
Cw_up_line_pcb up_line_pcb vss 3f
Cw_dn_line_pc dn_line_pc vss 3f
Cw_pad pad vss 8f $ to the bump

.ends sc_driver_wires
