Design notes
============

Each design failure met while building the slice is kept here with its cause
and fix. Figures come from schematic simulations in ngspice at the corner
named, on the block testbench named.

Transmitter
-----------

- **TX divider too slow.** ``clk_out`` to p0 was 335 ps at typical, as two
  local clock inverters took 121 ps and the phase buffers were minimum size.
  The transmission gates now take ``clk`` and one inverted copy, which is safe
  because each flop input moves only a clock-to-output delay after the other
  flop. Larger master inverters and phase drivers give 215 ps
  (``benches/tx_path.sp``).
- **Serializer slow and lopsided.** Phase to ``out`` was 250 ps with a 178 ps
  rising edge, and the fall came 61 ps after the rise, because the NAND4
  pull-up and the NAND3 pull-ups were too small. Wider pull-downs and
  pull-ups give 176 ps and 191 ps, with a window that opens before the
  previous one closes.
- **Clock gate stretched the high phase.** ``clk_out`` was 42 ps wider high
  than ``clk_in``, as the NAND2 fell faster than it rose. A wider NAND2 pull-up
  and output inverter bring it to 3.6 ps.
- **Pass switch of the up half.** A PMOS-only pass switch stops conducting
  near 0.9 V, so the up transfer stayed incomplete and the wire settled at
  0.64 V. A transmission gate with an LVT NMOS fixed typical, but the up and
  down halves then had different overdrive, and the far-end mean moved from
  +30 mV at typical to -150 mV at slow. The halves are now mirror images:
  only PMOS touch the up line plate and only NMOS the down one, C_UP and C_DN
  are equal with no trim, and the far-end mean stays within +7 to +29 mV at
  every corner (``benches/sc_driver_check.sp``).
- **Pre-charge array on the line-side plates.** The line-side plate dips about
  0.7 V below ground after the pass switch opens, so the array's NMOS
  conducted backwards and pulled the mean down. The array sits on the
  driver-side plates, behind strong line switches.
- **Forwarded-clock copy at 1 GHz.** The pre-charge arrays were gated by the
  opposite phase one or two stages late, and a seven-stage predriver left
  about 300 ps of each 500 ps half period, so at code 11 C_UP pre-charged to
  1.1 V and the clock wire's mean fell 310 mV. Each plate is now an inverter
  whose other leg is the code array, so pre-charge starts as the pass switch
  opens, and the predriver has five stages. The clock wire's mean is -38 mV
  at typical and -80 mV at slow.
- **Down window short at slow.** The predriver NOR's series PMOS made ``dn``
  rise late, and the down transfer did not finish at slow (+384 mV on the
  clock wire). A wider NOR pull-up and down pass switch fixed it.

Pads and channel
----------------

- **Kit ESD diode models stop the solver.** With the kit's pw2nd and pd2nw
  diodes on a pad driven 0.4 V past a rail through 200 ohm, ngspice stops with
  "timestep too small" (a 6 ns deck at typical). ``pad_esd`` uses gate-off
  MOS clamps, whose drain junctions clamp in the same way and simulate.
- **Loss definition.** A first channel bench folded the 150 fF at the far end
  into the loss and gave 4.6 dB at 155 ohm/mm, and the wire resistance was
  cut to 113 ohm/mm to compensate. The loss is defined from an ideal source
  into the open end of the wire, as in the switched-capacitor paper, so the
  far bump and pad are left off in ``channel`` and the wire keeps 155 ohm/mm
  (3.18 dB at typical with the neighbours in place). In the lane every end
  carries its bump and pad, and the wire with its end capacitance loses about
  4.4 dB at 500 MHz.

Receiver
--------

- **Clock receiver trip point.** A plain inverter's trip point moved +47 mV
  at slow and -40 mV at fast, mostly with temperature, and no choice of
  sizes, lengths or threshold flavour cancelled it. The receiver now compares
  the pad with its own res_high_po VDD/2 tap in a self-biased complementary
  amplifier, still DC coupled, and its duty cycle is 50.0 to 50.7% at every
  corner (``benches/rx_clock_path.sp``).
- **Quadrature error in the divider.** The true clock lagged its complement
  by one stage (40 ps), so i to q was 450 ps. A cross-coupled pair on the two
  clock phases gives 495 to 501 ps.
- **Phase interpolator too large and too weak at slow.** The first PI had
  630 transistors, half of all transistors in the lane and half its
  simulation time, and at slow its minimum pre-buffers could not swing their
  6x6 um base load in half a period, so the clock lost edges. The present PI
  mixes on one node with a 4.5x4.5 um MIM, has binary groups of identical
  enable devices that make 16 equal units with no thermometer decode, six
  ratioed latches for code retiming and an SR latch at the output, in 182
  instances. It is monotonic at typical with steps of 17 to 52 ps.
- **Latch loop in the code retiming.** The storage nodes of two code latches
  were also driven by their buffers, which made a loop the pass gate could
  not write, and the code sweep ran backwards. Each latch has its own storage
  node now.
- **PI linearity over corners.** The mix node's time constant against the
  500 ps phase spacing changes about 1.6 times from fast to slow, so steps
  reach 74 ps at slow next to each single-phase code and 84 ps at fast. Both
  are over the specification's 62.5 ps. Unit currents that track the corner
  are the next step, and the ``pi`` bench is not built yet.
- **PI output disturbed after a code step.** In the lane's code sweep at
  typical, a single-step code change moved one or two clock edges by up to
  150 ps for up to three PI periods (for example 6 to 7: periods of 1974,
  2152 and 1900 ps before 2 ns again). A static code is unaffected, but the
  bang-bang loop steps the code by one, so the code retiming of the PI must
  be fixed before the loop is closed. The sweep now holds each code for five
  periods and keeps the last two.
- **Slicer hysteresis.** A NAND set-reset latch loaded the two StrongARM
  outputs differently depending on its state, which gave about 20 mV of
  hysteresis at typical. Equal inverters now buffer both outputs. A later
  output stage gated its pull-ups straight from the latch nodes and brought
  back 2 to 5 mV for the same reason, so the pull-ups are driven through a
  second inverter stage now, and the hysteresis is under 0.2 mV.
- **Slicer slow at the slow corner.** With the NAND latch and a 2/0.25 um
  input pair, a 20 mV input took 510 ps to a full output at slow. A 3/0.18 um
  pair, a 3 um tail and a one-stage latch gave 365 ps. The extra inverter
  stage above first cost 41 ps (406 ps), and resizing it gives 348 ps
  (``benches/demux.py``).
- **Slicer offset from uneven kickback.** Every slicer input takes 2.6 fC
  as the tail turns on, which moves ``in`` (200 ohm and 150 fF, like the pad)
  about eight times more than ``ref`` on its 1.8 pF, so the slicers showed up
  to +4.4 mV of offset at fast and failed the 5 mV case of ``demux``. A pair
  of half-width LVT dummies, switched by a delayed copy of the clock, returns
  about 70% of the charge to both inputs. The offset is +0.4 mV at typical,
  -1.3 mV at slow and +2.0 mV at fast.

Forwarded clock at slow
-----------------------

The lane fails at the slow corner. The clock copy of the driver settles the
clock wire's far end 87 mV under VDD/2 with 224 mVpp of swing, and the clock
receiver stops toggling about 25 ns into the run, so the code sweep finds no
steady slicer clock. Typical and fast are not affected.

- **Cause in the driver.** Each line pre-charge is on only while the other
  half transfers, about 275 to 300 ps of the 500 ps half period at slow, and
  the line and plate paths form one RC of about 140 ps. The up cap holds
  about 1.47 V and the down cap about 1.60 V of the ideal 1.71 V when its pass
  switch opens, and the charge-sharing recursion then predicts about -100 mV
  of mean, close to what is measured.
- **Cause in the receiver.** The self-biased complementary amplifier has
  high gain at DC and too little at 1 GHz at slow. With the wire's mean off
  VDD/2 its output sits near a rail, and a 40 to 60 mV crossing of about
  300 ps does not bring it back to the next stage's trip point.

Three attempts are recorded, each with the lane's clock path at slow:

1. Line pre-charge widths. The mean follows the ratio of the two line
   pre-charge devices (16/7 um: -87 mV, 32/14: +38, 32/16: +51, 40/16: +53,
   48/20: +77, 32/7: +71, 16/14: -149 mV), and the pre-charge code (11 or 31)
   makes no difference. No ratio holds at every corner, and at +38 to +53 mV
   the receiver still loses the clock.
2. Pre-charge timing in the driver. Doubling the plate pre-charge devices
   loaded the predriver and moved the transfer windows, giving +210 and
   +652 mV. A predriver that orders its four outputs gave full line
   pre-charge but shortened each transfer to about 250 ps, and the mean then
   swung from +370 to -431 mV with the plate drive widths.
3. Receiver variants. An NMOS pair with mirrored output, the same with a
   resistor-load preamplifier, two cascaded self-biased stages and a
   feedback-biased inverter were tried on 200 mVpp inputs and on replays of
   the recorded pad waveforms. None toggles reliably at slow with the mean
   60 mV off VDD/2, and none restores the lane's clock from the replays.

The next step is a driver whose mean does not depend on the pre-charge
widths (a faster final predriver stage with shorter dead times, or a clock
variant of the predriver), together with a receiver of two wide-band
limiting stages. Note also that res_high_po_0p35 measures about 320 ohm a
square here, so the receiver's reference pair draws about 25 uA.

Simulation
----------

- **Nested sub-cells share one name space.** ``tx_retimer`` and ``rx_demux``
  both defined a nested ``flop`` with other port meanings, and ngspice kept
  the first and ignored the second with only a warning. Nested sub-cells now
  carry their block's name.
- **Maximum time step.** A ``.tran`` step of 1 ps sets ngspice's maximum step
  to 1 ps as well, which made the channel ladder alone take 40,000 points
  for 40 ns. The benches give a 5 ps step and a 20 ps maximum step, which
  moved the TX launch delay by 2 ps and ran 3.3 times faster, and they use
  the KLU solver, which ran the whole lane about 1.3 times faster than the
  default one.
- **Coincident clock corners.** With trapezoidal integration ngspice stopped
  with "timestep too small" where corners of two clock sources met, with PWL
  or PULSE sources alike. A minimum break of 0.1 fs (``minbreak=1e-13``)
  avoids it without moving the margins, where Gear integration moved the
  setup margin by 8 ps.
- **Code sweep one window late.** The lane's code sweep started each code's
  source one hold period early, so the phase kept for code c was that of
  code c+1, and the prediction of the sampling offset was off by one step
  (about 0.03 UI) at typical and fast. The sources now start at the settling
  time, and a unit test checks the code held in every window.
- **Near-end swing sampled in the wrong bit.** The first lane script took
  the near-end levels at a fixed point of the far-end bit timing, which the
  near end leads by about half a UI, so it printed -284 mV. The swing then
  became the mean settled high minus low, each taken 30 ps ahead of the next
  crossing at the near end. The near-end edge starts about 80 ps before it
  crosses VDD/2, so that read the edge and gave 284 mV at typical in CI. The
  levels are now read 0.1 UI ahead of the crossing, which gives 506 mV at
  typical and 467 mV at fast in the next CI run, and a test
  with slow edges holds the function to it.
- **Failed measures read as levels.** The TX path bench took a level below
  0 V as the sign of a failed measure, and 31 nV of undershoot at fast
  counted as two errors. Levels are preset to -1000 V and tested against
  -1 V.
- **Mismatch seeds.** The corner header's own ``.option seed`` wins over a
  second one, so every mismatch sample was equal until the copied header
  lost that line.
