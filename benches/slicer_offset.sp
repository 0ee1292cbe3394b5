Slicer input offset by bisection on a static input, one mismatch sample a run

* SETTINGS
.param offset=0
.param period=2n
.param source_edge=50p

* SUPPLIES
Vbench vdd_bench 0 {vdd}
Vslicer vdd_slicer 0 {vdd}
Vreference vdd_reference 0 {vdd}
Vdemux vdd_demux 0 {vdd}

* CLOCKS
Vclk clk_source 0 PULSE(0 {vdd} {period/2} {source_edge} {source_edge} {period/2-source_edge} {period})
Vclkb clkb_source 0 PULSE({vdd} 0 {period/2} {source_edge} {source_edge} {period/2-source_edge} {period})
Xclk_buffer clk_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4
Xclkb_buffer clkb_source 0 0 vdd_bench vdd_bench clkb sky130_fd_sc_hd__clkbuf_4

* INPUT
Vin in_source 0 {vdd/2+offset}
Rin in_source in 200
Xpad in vdd_bench 0 pad_esd

* SLICER AND ITS LOADS
Xreference ref vdd_reference 0 reference_divider
Xslicer in ref clk q qb vdd_slicer 0 slicer
Xdemux q 0 clk clkb 0 capture0 capture1 capture2 capture3 0 vdd_demux 0 rx_demux

.options klu

.control
* The first clock edge sets the output latch from its operating point and the
* second one decides. Each step is a fresh run of the same mismatch sample.
* Two runs check the ends of the range, then eleven halvings reach 0.1 mV.
let low = -0.1
let high = 0.1
let runs = 0
let found = 1
let trial = low
while runs < 13
  if runs = 1
    let trial = high
  end
  if runs > 1
    let trial = (low + high) / 2
  end
  alterparam offset = $&trial
  reset
  tran 5p 4.4n 0 20p
  meas tran q_end find v(q) at=4.3n
  meas tran qb_end find v(qb) at=4.3n
  meas tran in_end find v(in) at=3n
  meas tran ref_end find v(ref) at=3n
  let decision = q_end gt qb_end
  set decided = $&decision
  let difference = in_end - ref_end
  set difference = $&difference
  set last = $curplot
  setplot const
  destroy $last
  if runs = 0
    if $decided
      let found = 0
    end
  end
  if runs = 1
    if $decided = 0
      let found = 0
    end
  end
  if runs > 1
    if $decided
      let high = trial
    else
      let low = trial
    end
  end
  let runs = runs + 1
end
if found
  let offset_mv = 1000 * $difference
  print offset_mv
else
  echo slicer_offset: the output does not change sign between -100 and +100 mV
end
.endc
