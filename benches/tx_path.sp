TX digital path, 1 GHz clock to main and post serializer outputs

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
Vbench vdd_bench 0 {vdd}
Vgate vdd_gate 0 {vdd}
Vdivider vdd_divider 0 {vdd}
Vretimer vdd_retimer 0 {vdd}
Vmain vdd_main 0 {vdd}
Vpost vdd_post 0 {vdd}

* 1 GHZ CLOCK AND IDLE
Vclock clock_source 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
Xclock_buffer clock_source 0 0 vdd_bench vdd_bench clk_in sky130_fd_sc_hd__clkbuf_4
* idle rises 2 ns after the p0 edge that starts the second fill word
Vidle idle_source 0 pwl(0 0 63.2n 0 63.24n {vdd})
Xidle_buffer idle_source 0 0 vdd_bench vdd_bench idle sky130_fd_sc_hd__buf_2

Xgate clk_in idle clk_out vdd_gate 0 tx_clock_gate
* the synchroniser masters hold while clk_in is low, so they start as idle low leaves them
.ic v(xgate.sync1)={vdd} v(xgate.sync2)=0 v(xgate.sync3)={vdd} v(xgate.held)=0
Cclock_predriver clk_out 0 10f

* p0 rises on the first clk_out edge from A = B = 0
Xdivider clk_out p0 p1 p2 p3 vdd_divider 0 tx_clock_divider
.ic v(xdivider.state_a)=0 v(xdivider.state_an)={vdd} v(xdivider.state_b)=0 v(xdivider.state_bn)={vdd}

* RTL OUTPUT FLOPS
* 1010 opening, PRBS7 from seed 1111111 as in the checked bits below, then fill words of zeros.
* The bench places the stand-ins of the 8:4 stage here at each corner, clocked through the
* routed tree's insertion delay.

* RETIMER AND SERIALIZERS
Xretimer d0 d1 d2 d3 p0 p1 p2 p3 main0 main1 main2 main3 post0 post1 post2 post3 vdd_retimer 0 tx_retimer
Xmain main0 main1 main2 main3 p0 p1 p2 p3 main_out vdd_main 0 tx_serializer
Xpost post0 post1 post2 post3 p0 p1 p2 p3 post_out vdd_post 0 tx_serializer
* predriver input and wire
Cmain_load main_out 0 15f
Cpost_load post_out 0 15f

.control
tran 5p 72n 0 20p

meas tran supply find v(vdd_bench) at=1n
let half = supply / 2
compose bits values 1 0 1 0 1 0 1 0 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0
let nbits = 56

* Bit j opens at source edge 4 + j, which crosses half supply at 5 ns + j ns + 20 ps.

* LAUNCH DELAY
let rise_sum = 0
let rise_count = 0
let fall_sum = 0
let fall_count = 0
let missing = 0
let j = 1
while j < nbits
  if bits[j] ne bits[j - 1]
    let edge = 5e-9 + j * 1e-9 + 20e-12
    let stop = edge + 1e-9
    let crossing = -1
    meas tran crossing when v(main_out)=$&half cross=1 from=$&edge to=$&stop
    if crossing lt 0
      let missing = missing + 1
    else
      if bits[j] eq 1
        let rise_sum = rise_sum + crossing - edge
        let rise_count = rise_count + 1
      else
        let fall_sum = fall_sum + crossing - edge
        let fall_count = fall_count + 1
      end
    end
  end
  let j = j + 1
end
let launch_rise = rise_sum / rise_count
let launch_fall = fall_sum / fall_count
let launch = (launch_rise + launch_fall) / 2
let tx_launch_rise_ps = launch_rise * 1e12
let tx_launch_fall_ps = launch_fall * 1e12
echo tx_launch_rise_ps = $&tx_launch_rise_ps
echo tx_launch_fall_ps = $&tx_launch_fall_ps
echo tx_launch_missing = $&missing

* BIT CHECK AT MID UI
* post carries main bit j - 1 in UI j
* A level is preset far below ground so that a failed find, not a few nV of undershoot, counts as an error.
let main_errors = 0
let post_errors = 0
let j = 0
while j < nbits
  let at_main = 5e-9 + j * 1e-9 + 20e-12 + launch + 0.5e-9
  let at_post = at_main + 1e-9
  let level_main = -1e3
  let level_post = -1e3
  meas tran level_main find v(main_out) at=$&at_main
  meas tran level_post find v(post_out) at=$&at_post
  if level_main lt -1
    let main_errors = main_errors + 1
  else
    if (level_main gt half) ne bits[j]
      let main_errors = main_errors + 1
    end
  end
  if level_post lt -1
    let post_errors = post_errors + 1
  else
    if (level_post gt half) ne bits[j]
      let post_errors = post_errors + 1
    end
  end
  let j = j + 1
end
echo tx_bits_checked = $&nbits
echo tx_main_errors = $&main_errors
echo tx_post_errors = $&post_errors

* GLITCH AT WINDOW BOUNDARIES OF EQUAL BITS
let glitch = 0
let j = 1
while j < nbits
  if bits[j] eq bits[j - 1]
    let boundary = 5e-9 + j * 1e-9 + 20e-12 + launch
    let low = boundary - 0.2e-9
    let high = boundary + 0.2e-9
    let extreme = -1e3
    if bits[j] eq 1
      meas tran extreme min v(main_out) from=$&low to=$&high
      let depth = supply - extreme
    else
      meas tran extreme max v(main_out) from=$&low to=$&high
      let depth = extreme
    end
    if extreme lt -1
      let depth = supply
    end
    if depth gt glitch
      let glitch = depth
    end
  end
  let j = j + 1
end
let tx_main_glitch_mv = glitch * 1e3
echo tx_main_glitch_mv = $&tx_main_glitch_mv

* ENERGY PER BIT OVER THE CHECKED BITS
let first = 5e-9 + 20e-12
let last = first + nbits * 1e-9
meas tran charge_gate integ i(vgate) from=$&first to=$&last
meas tran charge_divider integ i(vdivider) from=$&first to=$&last
meas tran charge_retimer integ i(vretimer) from=$&first to=$&last
meas tran charge_main integ i(vmain) from=$&first to=$&last
meas tran charge_post integ i(vpost) from=$&first to=$&last
let scale = -supply * 1e15 / nbits
let tx_gate_fj_per_bit = charge_gate * scale
let tx_divider_fj_per_bit = charge_divider * scale
let tx_retimer_fj_per_bit = charge_retimer * scale
let tx_serializer_main_fj_per_bit = charge_main * scale
let tx_serializer_post_fj_per_bit = charge_post * scale
let tx_digital_fj_per_bit = tx_gate_fj_per_bit + tx_divider_fj_per_bit + tx_retimer_fj_per_bit + tx_serializer_main_fj_per_bit + tx_serializer_post_fj_per_bit
echo tx_gate_fj_per_bit = $&tx_gate_fj_per_bit
echo tx_divider_fj_per_bit = $&tx_divider_fj_per_bit
echo tx_retimer_fj_per_bit = $&tx_retimer_fj_per_bit
echo tx_serializer_main_fj_per_bit = $&tx_serializer_main_fj_per_bit
echo tx_serializer_post_fj_per_bit = $&tx_serializer_post_fj_per_bit
echo tx_digital_fj_per_bit = $&tx_digital_fj_per_bit

* IDLE STOP
* A runt is any clk_out pulse after idle that reaches 10% of the supply but not a full 90% pulse at least 400 ps wide.
let idle_seen = -1
meas tran idle_seen when v(idle)=$&half rise=1
let low_level = 0.1 * supply
let high_level = 0.9 * supply
let pulses_low = 0
let pulses_full = 0
let k = 1
while k le 4
  let rise_low = -1
  meas tran rise_low when v(clk_out)=$&low_level rise=$&k from=$&idle_seen
  if rise_low gt 0
    let pulses_low = pulses_low + 1
  end
  let rise_half = -1
  meas tran rise_half when v(clk_out)=$&half rise=$&k from=$&idle_seen
  if rise_half gt 0
    let fall_half = -1
    meas tran fall_half when v(clk_out)=$&half fall=1 from=$&rise_half
    let top = -1
    meas tran top max v(clk_out) from=$&rise_half to=$&fall_half
    if (fall_half - rise_half gt 0.4e-9) and (top gt high_level)
      let pulses_full = pulses_full + 1
    end
  end
  let k = k + 1
end
let idle_runt_pulses = pulses_low - pulses_full
echo idle_clock_pulses = $&pulses_full
echo idle_runt_pulses = $&idle_runt_pulses

let stopped = -1
meas tran stopped when v(clk_out)=$&half fall=last
let quiet = stopped + 1e-9
let moves = 0
meas tran clock_top max v(clk_out) from=$&quiet to=72n
if clock_top gt low_level
  let moves = moves + 1
end
foreach phase p0 p1 p2 p3
  meas tran phase_top max v($phase) from=$&quiet to=72n
  meas tran phase_bottom min v($phase) from=$&quiet to=72n
  if phase_top - phase_bottom gt low_level
    let moves = moves + 1
  end
  meas tran phase_end find v($phase) at=71.9n
  let held = phase_end gt half
  echo idle_held_$phase = $&held
end
let idle_stop_ns = stopped * 1e9
echo idle_stop_ns = $&idle_stop_ns
echo idle_phase_moves = $&moves
.endc

.end
