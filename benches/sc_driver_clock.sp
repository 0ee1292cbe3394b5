SC driver alone on the forwarded clock wire at code 11
.include $ROOT/benches/channel_ladder.spice
.include $ROOT/circuits/tx_predriver.spice
.include $ROOT/circuits/pad_esd.spice
.include $ROOT/circuits/wire_hold.spice
.include $ROOT/circuits/rx_clock_receiver.spice
.include $ROOT/circuits/sc_driver_wires.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* WIRE LOADS
* The estimated wire loads belong to the schematic driver only, because the extracted one
* carries its own wiring. They are off by default; schematic runs set wire_loads=1.
.param wire_loads=0

* SUPPLIES
Vss vss 0 0
Vbench vdd_bench 0 {vdd}
Vpredriver vdd_pre 0 {vdd}
Vdriver vdd_drv 0 {vdd}
Vreceiver vdd_rx 0 {vdd}
Vmid mid 0 {vdd/2}

* CLOCK SOURCE
Vclock clock_src 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
Xclock_buffer clock_src vss vss vdd_bench vdd_bench clock sky130_fd_sc_hd__clkbuf_4

* DRIVER COPY
* The post switches are held static, as in the lane's clock copy.
Xpredriver clock up upb dn dnb vdd_pre vss tx_predriver
Xdriver up upb dn dnb vss vdd_drv vss vdd_drv vdd_drv vdd_drv vss vdd_drv vss tx_pad vdd_drv vss sc_driver
Xdriver_wires xdriver.up_plate xdriver.dn_plate xdriver.up_line xdriver.dn_line xdriver.upb_buf xdriver.dn_buf
+ xdriver.up_line_pcb xdriver.dn_line_pc tx_pad vss sc_driver_wires loads={wire_loads}

* CHANNEL
* Both neighbours quiet, each through 220 fF and 200 ohm to mid-rail as in the lane
Xchannel near_a tx_pad near_b far_a rx_pad far_b vss channel_ladder
Xesd_tx tx_pad vdd_bench vss pad_esd
Xesd_rx rx_pad vdd_bench vss pad_esd
Rquiet_a quiet_a mid 200
Cquiet_a quiet_a near_a 220f
Rbias_a near_a mid 100k
Xesd_far_a far_a vdd_bench vss pad_esd
Rquiet_b quiet_b mid 200
Cquiet_b quiet_b near_b 220f
Rbias_b near_b mid 100k
Xesd_far_b far_b vdd_bench vss pad_esd

* FAR END
* wire_hold released, receiver settled. The receiver is a load here, and its output is not judged.
Xhold rx_pad vss vdd_bench vss wire_hold
Xreceiver rx_pad vdd_rx vss rx_clock vdd_rx vss rx_clock_receiver

.ic v(tx_pad)={vdd/2} v(rx_pad)={vdd/2} v(near_a)={vdd/2} v(near_b)={vdd/2} v(far_a)={vdd/2} v(far_b)={vdd/2}

.tran 10p 40n 0 20p

.control
set num_threads=1
set noaskquit
let failures = 0

run
let vmid = v(mid)[0]

* FAR-END LEVELS OVER WHOLE PERIODS
* 24 to 40 ns holds 16 periods, and its two halves show whether the wire has settled.
let mean_all = -1e9
meas tran mean_all avg v(rx_pad) from=24n to=40n
if mean_all < -1e8
  echo error: mean_all found no event
  let failures = failures + 1
end
let mean_early = -1e9
meas tran mean_early avg v(rx_pad) from=24n to=32n
if mean_early < -1e8
  echo error: mean_early found no event
  let failures = failures + 1
end
let mean_late = -1e9
meas tran mean_late avg v(rx_pad) from=32n to=40n
if mean_late < -1e8
  echo error: mean_late found no event
  let failures = failures + 1
end
let far_max = -1e9
meas tran far_max max v(rx_pad) from=24n to=40n
if far_max < -1e8
  echo error: far_max found no event
  let failures = failures + 1
end
let far_min = -1e9
meas tran far_min min v(rx_pad) from=24n to=40n
if far_min < -1e8
  echo error: far_min found no event
  let failures = failures + 1
end

* SUPPLY CHARGE OVER THE SAME PERIODS
let charge_pre = -1e9
meas tran charge_pre integ i(vpredriver) from=24n to=40n
if charge_pre < -1e8
  echo error: charge_pre found no event
  let failures = failures + 1
end
let charge_drv = -1e9
meas tran charge_drv integ i(vdriver) from=24n to=40n
if charge_drv < -1e8
  echo error: charge_drv found no event
  let failures = failures + 1
end

let clock_mean_offset = 1000 * (mean_all - vmid)
let clock_mean_drift = 1000 * (mean_late - mean_early)
let clock_swing = 1000 * (far_max - far_min)
let clock_low_vdd = far_min / (2 * vmid)
let clock_predriver_power = -1e3 * 2 * vmid * charge_pre / 16e-9
let clock_driver_power = -1e3 * 2 * vmid * charge_drv / 16e-9
echo clock_mean_offset_mv = $&clock_mean_offset
echo clock_mean_drift_mv = $&clock_mean_drift
echo clock_low_v = $&far_min
echo clock_low_vdd = $&clock_low_vdd
echo clock_swing_mv = $&clock_swing
echo clock_predriver_mw = $&clock_predriver_power
echo clock_driver_mw = $&clock_driver_power
if failures > 0
  quit 1
end
.endc
.end
