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

- **Up line pre-charged in the other half's window.** ``line_pc_up`` was
  gated by ``dnb``, whose low window at ss, 1.71 V and -40 C is 267 ps a
  period against 430 ps for the up transfer. The up line reached 1.05 V of
  1.71 V and the clock wire's far end sat 582 mV under VDD/2, its low level
  (0.11 V) under the level that ``wire_hold`` holds. The same testbench showed
  the sign-off slow corner 80 mV under as well. Each half now runs its pass
  switch, plate drive and plate pre-charge from a local inverter on the
  predriver's inverted output (``up``, ``dnb``), two stages behind its own
  gate, and its line pre-charge from a NAND (up) or NOR (down) of the gate and
  that copy. Each line then pre-charges for its own idle phase less the lag
  (479 and 534 ps a period at ``slow_cold``), with 31 to 162 ps between any
  two switches that must not overlap (``sc_driver_check``, schematic,
  commit 7ca4bc6).
- **Equal windows alone left the up transfer short at ss and -40 C.** With
  the first sizes the clock wire still sat 278 mV low at ``slow_cold``, and the
  up line ended each transfer 0.7 V over the pad. Doubling the up plate drive
  gave -36 mV there but +68 mV at slow, because the PMOS transfer loses much
  more from 125 C to -40 C than the NMOS one. By charge balance the far-end
  mean moves about 23 mV for 10 fC of imbalance against some 500 fC moved by
  each half a period, so a few per cent between the halves shows. Wider pass
  switches and plate drives shrank that spread, and the down line's
  pre-charge width then centred every corner. The clock wire's mean now lies
  between -18.6 and +16.1 mV over the three corners and four crossings, and
  the data wire's PRBS7 mean between +1.8 and +26.8 mV. The cost is about
  1 mW on the clock copy at typical and 26 to 102 ps more from the predriver
  input to the pad.

Transmit interface on transistors
---------------------------------

- **Stand-in flops clocked straight from p0.** The lane, ``lane_half``, the
  model's launch run and ``tx_path`` clocked their four kit flops straight
  from p0 and launched every word on its rise, while the chip's 8:4 flops sit
  behind the routed ``tx_clk`` tree and now launch on its fall at full speed.
  The benches therefore showed a capture that the chip never makes. Each
  stand-in is now clocked through a chain of kit cells that gives the tree's
  insertion delay at the corner and speed, with an inverter for the falling
  launch, and each bit is driven through a chain that gives its own port
  path. The table is typed in from the flow run of the flow at d8b86bd
  (before it, from the run at 086465c), with chains picked again for it, and
  every run that carries the stand-ins measures both chains and fails
  outside 20 ps of it. p0 carries one ``clkbuf_1`` input, as the chip's tree root is one
  buffer.
- **One port path for both speeds.** The first table carried one port path a
  bit for both speeds. In the routed logic the full-speed bank's d1 and d3
  are padded for hold and the half-speed bank's are not (3.0 against 1.9 ns
  for d1 at slow), so each speed has its own port chains.
- **d0 is held for p3.** The post tap's flop takes d0 on p3, one UI after the
  main tap takes it on p2. The first sweep at fast gave hold limits of
  1048 ps for d0 and 48 ps for d2 after the falling edge, so d0's hold is
  set by p3 like d1 and d3, and ``flow/tx_bits.sdc`` holds it there.
- **Limits of rising and falling bits.** The first search found pass and fail
  interleaved near some limits, because the kit buffer and the retimer flop
  are about 10 ps faster for one edge direction. Every probe is now made
  once rising and once falling, and a pin's limit is the worse of the two.
- **Start of the run timed as a launch.** In the lane and the model's launch
  run of the CI run at 64b2abb the check gave an insertion delay of 1058 ps
  at slow against 1081 ps, and a d1 port path of 1002 ps at fast against
  1034 ps and 941 ps at typical half speed against 976 ps, so it stopped
  ``lane`` at slow and fast, ``lane_half`` and ``model`` at fast, and their
  rows gave no value. The chains were not at fault: at the start of a run p0
  crosses VDD/2 once from its operating point, the stand-in clock follows
  56 ps later, and the flops and port chains settle with crossings 0.1 to
  2.2 ns in, before any launch. The check took that crossing as a launch with
  a 36 ps insertion delay, and the settling as port delays of 60 to 2200 ps,
  and averaged them in with 40 true launches. The check now times only p0
  edges that come a period after the one before them, and port crossings from
  the stand-in clock edges so timed. Timed so from the same runs, every
  insertion delay and port path of the lane, ``lane_half`` and ``model`` at
  every corner was within 10 ps of the table, and the 20 ps tolerance stays.
- **Cost.** ``tx_path``'s nominal run went from 2 and 5 ps steps to 5 and
  20 ps steps, as the lane runs, which took it from 126 to 43 CPU s and moved
  its figures by at most 1.5 ps. The whole bench takes 320 to 370 CPU s a
  corner with its sweeps.

Driver layout
-------------

The driver is drawn by ``layout/sc_driver.py``: an NMOS row on the ``vss``
tap rail, a PMOS row in an n-well above it, a met2 track channel between
them and the four MIMs above the PMOS row. The pass switches meet in the
middle under a 1.6 um met3 pad strap.

- **Contact enclosures.** The first DRC run found li and met1 enclosures of
  0.02 to 0.06 um at the ends of contact columns. The strips now reach
  0.08 um past the last licon and 0.06 um past the last mcon.
- **Implant spacing.** Implants of neighbouring devices were 0.35 um apart
  against 0.38 um. One implant now covers each row.
- **Short met3 stubs** were under the minimum area. The met3 of every via2
  and via3 is 0.6 um tall, and a second stub of a net reuses the first one's
  column or keeps the full spacing.
- **Wide drain plate too close to a gate stack.** The pass switch's drain
  plate was 0.235 um from the gate stack's met2, where metal over 3 um wide
  needs 0.28 um. The plate stops 0.05 um short of the diffusion edge.
- **Post switches off the pad.** The first LVS found no via between the pad
  strap and the pad track. The track now lands on the strap with a via2 row.
- **Layout lifts the clock wire's mean.** The extracted driver puts the clock
  wire's far end 13.6 to 16.5 mV higher than the schematic with its
  estimated loads (``clock``, ``signoff/sc_driver.toml``, 13.6, 7.0 and
  35.5 mV at typical, slow and fast). Runs on edited copies of the extracted
  netlist at fast traced about half of it to the coupling between line and
  pad across the pass switches' interleaved source and drain strips, which
  grows with the finger count. The estimated loads (4 fF on each line, 8 fF
  on the pad) are a quarter to a fifth of the extracted totals, because every
  terminal reaches its track through a met3 stub across the channel. The row
  keeps 4.5 mV of margin at fast, and the data wire's PRBS7 mean at fast is
  +29.2 mV on the extracted driver (a copy of ``sc_driver_check`` with its
  estimated loads set to zero, at commit 9bb0169).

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
  were the next step (see Phase interpolator below).
- **PI output disturbed after a code step.** In the lane's code sweep at
  typical, a single-step code change moved one or two clock edges by up to
  150 ps for up to three PI periods (for example 6 to 7: periods of 1974,
  2152 and 1900 ps before 2 ns again). A static code is unaffected, but the
  bang-bang loop steps the code by one, so the code retiming of the PI must
  be fixed before the loop is closed. The sweep now holds each code for five
  periods and keeps the last two.
- **PI comparators at low supply and cold.** The ``pi`` bench at typical
  transistors, 1.71 V and -40 C gave a smallest step of -0.67 ps and a
  largest of 54.0 ps at 500 MHz on the interpolator of f8305cc, and the same
  comparators had stopped the interpolator at slow transistors there. Cause:
  the filtered mix nodes still cross monotonically, but each self-biased
  output comparator stacks an NMOS and a PMOS threshold with their tails,
  and at 1.71 V and -40 C its output rose only to 1.10 to 1.40 V, by an
  amount that grows with the mix amplitude towards a quadrant's end, so the
  next inverter switched at a point that moved with the code (scratch deck
  of the interpolator alone at fixed codes with 20 fF loads). Fix:
  low-threshold devices in both comparators, the PMOS at the kit's shortest
  0.35 um. In the same deck the output now reaches 1.63 to 1.66 V over the
  codes, and the ``pi`` bench meets its step rows at the twelve crossings of
  tt, ss and ff with 1.71 and 1.89 V and -40 and 125 C (crossed-corners
  note); at typical, 1.71 V and -40 C its smallest and largest steps at
  500 MHz are 19.6 and 39.4 ps.
- **PI bench lost a settling edge.** With the new comparators the ``pi``
  bench stopped at slow. It read each code's settled edge as the one edge
  in the last period before the next change. After a half-speed step an
  edge still settled by about 20 ps a period, and one ``clkb`` fall lay
  17 ps before that period and the next 5 ps after the change, so the
  period held none; with the period moved 50 ps later, four other runs
  found none or two, with an edge a picosecond from an end. The bench now
  takes the last edge at
  most 50 ps after the change, which no code change can reach through the
  buffer, decode, latch and mixer, and fails only if that edge lies more
  than 1.1 periods before it or within half a period of the edge before.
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

The first lane failed at the slow corner. The clock copy of the driver settled
the clock wire's far end 87 mV under VDD/2 with 224 mVpp of swing, and the
DC-coupled clock receiver stopped toggling about 25 ns into the run.

- **Cause in the driver.** Each line pre-charge is on only while the other
  half transfers, about 275 to 300 ps of the 500 ps half period at slow, so
  the caps are not fully charged when the pass switch opens, and the
  charge-sharing recursion predicts about -100 mV of mean.
- **Cause in the receiver.** The self-biased amplifier had high gain at DC
  and too little at 1 GHz at slow, so with the mean off VDD/2 its output sat
  near a rail.
- **Attempts.** Line pre-charge ratios (the mean moved from -149 to +77 mV
  and no ratio held at every corner), pre-charge timing in the driver and
  predriver (the mean swung by hundreds of millivolts with the drive widths),
  and four DC-coupled receiver variants. None restored the clock at slow.
- **Fix.** The receiver is AC coupled now. A 160 fF MIM couples the pad into
  an inverter biased at its trip point, so the wire's mean drops out. The
  lane carries PRBS7 error-free at slow with it (``lane``, schematic).

AC-coupled clock receiver
-------------------------

- **Duty cycle pulled by self-bias.** Biasing the inverter from its own
  output averaged a rail-to-rail wave and pulled the duty cycle towards the
  trip point over VDD. The bias now comes through 150 kohm of res_high_po
  from a shorted replica of the inverter.
- **Bare settle switch rectified.** A bare transmission gate for ``settle``
  rectified the coupling current and gave 34% duty cycle with settle closed.
  It is a wide gate in series with poly now (3 kohm, then 23 kohm, below).
- **Hold switch at the bias node.** A long, narrow ``hold`` switch next to the
  bias node rectified the clock swing and set a time constant near 80 ns. The
  switch is w=1/2 l=0.15 at the replica end now.
- **Duty cycle read too early.** Opening ``settle`` leaves the bias node up
  to 27 mV off its trip point, which decays with the feedback time constant.
  First readings fell inside that decay, and the gain stage was retuned for
  nothing. The receiver bench reads the duty cycle 195 ns after settle opens,
  and the gain stage is back at its first ratio.
- **Receive clock lost when settle opened early.** In a block run that started
  the clock wire at mid-rail, the wire was still falling to its level (85 mV
  under mid-rail at slow) when settle opened at 4 to 14 ns, and the receiver
  stopped. The lane starts with ``wire_hold`` holding the wires at their low
  level and opens settle at 12 ns (40 ns now, below), and the energy runs
  keep settle closed.
- **Larger time step.** A 50 ps maximum step in place of 20 ps moved the PI
  edges by about 30 ps, so the lane keeps 20 ps.

- **Receiver leaves settle off its trip point.** With ``settle`` closed the
  coupling current ran through the 3 kohm settle path into the replica, and
  the nonlinear switch and replica held the coupling node 10 to 25 mV off
  the trip point. The lane also opened settle at 12 ns, while the clock
  wire's mean was still rising (it reaches its level by 34 ns at slow).
  After settle opened, the node took about 250 ns at slow to centre, the PI
  phases moved by up to 90 ps, and the model's sweep waited 200 ns. Wider,
  low-threshold and re-ratioed switches were run in the model's clock-path
  deck at the three corners: the charge left by the opening switch changed
  sign between corners, and none moved the PI phases by less than 13 ps
  everywhere. The series poly resistor is 23 kohm now, which cuts the
  coupling current through the switch, and the lane and model decks open
  settle at 40 ns. In runs of that deck made for this on 2026-12-20, with a
  single code held, the PI phases were 1, 6 and 8 ps (typical, slow, fast)
  from their final place just after settle opened and within 2 ps 24 ns
  later, so the model's sweep waits 56 ns. The lane's eye drift of the first
  against the last 64 bits stayed as it was (22.5 and 45.5 mV at typical
  and slow), so it does not come from the receiver's settling. The receiver bench,
  which opens settle at 5 ns on a wire still falling from VDD, now reaches
  50 +/- 5 % duty 43, 53 and 35 ns after power-on (it was 26, 35 and 20 ns).
- **Receiver at slow process and -40 C.** At ss, 1.71 V and -40 C the
  first inverter, biased at its own trip point, had too little overdrive,
  so with 150 mVpp at the pad the receiver gave no edges. Eight variants
  with low-threshold devices and other ratios, all with one stage, were
  tried and none held the duty cycle at the sign-off corners as well as the
  design did (crossed-corners note). The receiver now has two AC-coupled
  stages of low-threshold devices (commit f2c367a). The runs on the way,
  each the ``clock_receiver`` bench at the sign-off corners and the four
  crossings:

  - A half-width replica, meant to save current, left the unloaded first
    amplifier's output mean 0.4 V under its trip point at slow and cold,
    and the duty cycle read 68.9% at 150 mVpp. The replica is a full copy.
  - The standard hold and settle switches barely conduct at the replica's
    level at ss and -40 C, so the coupling node centred with a time
    constant near 100 ns instead of 30 ns, and the bench read the duty
    cycle before the second node had settled. The switches are
    low-threshold devices now; at ss, -40 C the low-threshold nmos passes
    the replica's level with about 6 kohm against 53 kohm.
  - With an unloaded first stage the second coupling node parked at 1.99 V
    on a 1.71 V supply in hold, and the first clock edge after the rest was
    lost (a first-edge shift of 1.1 ns). A shorted load of half the width
    and twice the length gives the first stage a gain near 2, so its output
    parks a few hundred mV off its trip point, and the first edge after the
    rest now moves by at most 24 ps.
  - A loaded second stage followed by a restoring inverter, a buffer and the
    driver (five inversions) gave up to 62.7% at slow and cold, as the
    second stage's output centred 100 to 170 mV under the restoring
    inverter's trip point; unit-sized stages and low-threshold output
    stages each left 55.7 to 58.8% there.
  - Equal widths in the two amplifiers gave 49.6 to 54.5% over the seven
    corners, worst at slow with 150 mVpp, where the second stage's output
    does not reach the rails and the standard output inverter trips off its
    centre. The second amplifier's pmos 6% wider gives 48.1 to 51.8%; 50%
    wider gave 30.5 to 38.8%, so the row is sensitive to that ratio.

- **Driver leakage holds idle wires (observation).** At fast process and
  125 C the stopped ``sc_driver`` leaks about 1.2 uA through its up pass
  switch, whose line is pre-charged to VDD, against the 1 nA that the plan
  assumed. In a DC run with that one switch taken out the leakage fell to
  8 nA. With ``wire_hold`` at 0.30 VDD the wires sat at 0.345 to 0.365 VDD,
  and with the divider at 0.40 VDD (below) they sit at 0.436 to 0.438 VDD
  at fast and 125 C, 23 to 27 mV under the clock wire's running low level
  (``held_levels``, extracted driver). A released wire rises towards VDD at
  about 0.6 mV/ns.

Idle
----

- **Runts from an idle edge just after clk_in rose.** The clock gate took
  ``idle`` straight into its enable latch, which is open while ``clk_in`` is
  low and closes two inverter delays after ``clk_in`` rises. ``idle`` comes
  from the ``cfg_clk`` domain at any phase of the 1 GHz clock, and an edge
  inside that window moved the enable while ``clk_in`` was high. The
  ``clock_gate`` bench, which moves idle entry and exit through the whole
  period in 10 ps steps, found 2, 3 and 1 runts at typical, slow and fast and
  pulses down to 0.145, 0.299 and 0.125 ns (schematic, ``signoff sim`` on the
  gate at a1f568a). Its first 50 ps grid caught only slow, where a runt also
  cost the TX divider a step, because the runt window is 15 to 35 ps of idle
  phase wide. The ``idle`` bench had always moved idle in the low half of
  the period. The gate now takes ``idle`` up in two flops on the falling edge
  of ``clk_in``, the enable latch being the second flop's slave, so the
  enable moves only while ``clk_in`` is low. The enable latch closes as the
  second master opens, and with the master's output straight on the latch
  that left 25 ps of margin at ff, 1.89 V and 125 C in a draft without the
  clock wire estimates. Two minimum inverters between them give 72 ps or
  more at tt, ss and ff with 1.71 and 1.89 V and -40 and 125 C, with the
  estimates (single-copy deck on the kit's ``.lib`` corners). The clock stops two periods later than before, so the
  ``idle`` bench moves idle three periods ahead of the first pulse held back.
  The mended gate leaves no runt and no pulse under 0.511 ns at the three
  sign-off corners and at tt, ss and ff with 1.71 and 1.89 V and -40 and
  125 C (``clock_gate``, schematic, ``signoff sim``). The synchroniser's
  clocks raise the gate's energy to 0.160 pJ a clock cycle at typical
  (``energy_blocks``), where the lane at c4386ad gave the old gate
  0.126 pJ/b.
- **Model relock at slow (count's tail).** The CI run at 4433961 gave 130
  words at slow against the row's 100, where the model of a1f568a gave 25.
  Both are the model's first return of the worst lane into its locked 5 to
  95 % band with seed 1, and the slow PI table had moved by 2.0 to 3.2 ps,
  within 0.6 ps of a common shift. With the interpolator's low-threshold
  comparators (CI run at ba5dd84) seed 1 gives 25 words at slow and the row
  is met; over seeds 1 to 100 the slow model gives a median of 34 words with
  12 draws over 100 (201 at most), and the typical model 6 draws over 100
  (202 at most). Those draws are the count's, not the loop's: the locked
  band can be narrower than one PI step, and after the idle drift it lies
  between two code levels, so the count waits for the drift while the lane
  already dithers about the eye centre. With the band widened by one step
  on each side the same draws give at most 36 words at slow and 14 at
  typical and fast.
- **First clock edges lost after idle.** ``wire_hold`` first held the wires
  at 0.30 VDD, about 210 mV under the clock wire's running low level, on the
  rule that a lower held level could only grow the receiver's parked margin.
  The coupling node then parked about 300 mV under its trip point, and the
  first pulses after the restart did not lift it over. The ``idle`` bench
  lost the first two divider edges at typical and four at slow. The losses
  were even, so the divider came back in phase and the phase step of the
  first word read only 4.6 ps, and only the edge count showed them. The
  divider now holds 0.40 VDD with the same 70 kohm seen from the wire, and
  no edge is lost at any corner. Held levels of 0.30, 0.40, 0.41 and
  0.42 VDD were run.
- **Duty cycle after idle (open).** ``hold`` keeps the coupling node's charge
  through the idle, so for about 10 ns after the restart the receiver sees
  any difference between the clock wire's mean then and before the stop. At
  slow the near end restarts from the held level instead of its running low
  level, and the far-end mean runs a few mV high. At fast the held level is
  0.022 VDD under the running low level, and the mean starts 45 to 50 mV low.
  The single-stage receiver turns each millivolt into about 0.8 points of
  duty cycle at slow, so slow wants the held level at or under 0.40 VDD and
  fast at or over 0.41 VDD, and no one level meets both. The worst of the
  first eight cycles read 43.7 % at slow and 57.3 % at fast (``idle`` at
  commit ad4d7d5). The second receiver stage of the plan did not mend it,
  as the plan expected: both stages hold their charge through the idle and
  pass the wire's mean excursion alike. With it the worst of the first
  eight cycles reads 53.0, 57.9 and 57.1 % at typical, slow and fast
  (``idle``, extracted driver, CI run at fc1d3a2); at slow only the first cycle
  is off (57.9, then 52.5 and 51.0 %), and at fast the cycles decay from
  57.1 to 51.8 % over the eight. The excursion's cause in the driver copy
  comes first.
- **Held level against the crossings.** With the divider at 0.40 VDD and the
  driver's leakage, the wires at ff, 1.89 V, 125 C with resistors and
  capacitors high sit 27 to 31 mV over the clock wire's running low level
  there (0.432 VDD), and both held-level rows miss at that crossing.
- **Parked node over a long idle (observation).** At fast process and 125 C
  the coupling node takes about 16 pA, mostly through the junctions of the
  PMOS halves of the hold and settle switches. It keeps its margin through
  10 us easily, and left alone it would settle 440 to 540 mV over its trip
  point after a few milliseconds. The requirements set no longest idle.
- **Long steps through the idle.** ngspice has one step limit for a whole
  run, and 20 ps would take 500,000 steps through 10 us. The idle deck pauses
  its 1 GHz source through the idle and runs with a 20 ns limit and
  ``trtol=1``. In 60 ns runs at typical the PI edges lay within 0.5 ps of
  their places with the lane's 20 ps limit.

Logic and loop
--------------

- **Scan counts leaked from the previous offset.** Words in flight when the
  data-code offset changed were counted at the new point, so the early side
  always measured zero. The counters are cleared 16 words after the new
  offset has landed.
- **Loop wandered at offsets beyond the eye.** The phase detector voted on
  wrong bits. Loops are frozen while an offset is applied and relock at
  offset 0 for 32 words between points, and a lane is frozen only for a
  pre-charge code where it shows errors at offset 0.
- **Integral truncated.** ``integral >>> 6`` dropped six bits, so a small
  negative integral stepped the code down every word while a positive one
  did nothing. The phase accumulator is 20 bits (6 code bits over 14
  fraction bits), the integral is added whole, and the loop model uses the
  same arithmetic, checked word by word in the logic bench.
- **Scan words reached the user.** ``rx_word_valid`` was high in PRBS mode and
  during the margin scan. Delivery now starts and stops at a word mark 64
  words ahead, in user mode only.
- **Dither against relock (open).** In the model, the peak dither falls with
  the proportional step and the relock time rises with it. Peak dither and
  worst relock over the test parameters (slow, typical, fast) and the
  characterised slow model:

  - gains 6/2: 0.100 to 0.126 UI, 50 to 198 words
  - gains 5/2: 0.071 to 0.090 UI, 84 to 426 words
  - gains 4/2 with a boost of 3 for 64 votes after idle: 0.059 to 0.072 UI,
    57 to 326 words (kept)
  - gains 3/1 with a boost of 4: 0.047 to 0.054 UI, 80 to 512 words
  - a vote dead zone at gains 6 and 5: no better

  The logic bench relocks in 19 words on the characterised corners. The next
  step is a relock boost tied to the phase error rather than a fixed count
  of votes.
- **Relock definition.** "Within 1.5 codes" never held, because the locked
  loop itself wanders about 2 codes. A lane counts as relocked at its first
  word back inside its own 5 to 95% band from before idle.
- **Scoreboard on PRBS words.** The bench first lined up against PRBS words
  delivered during training. It compares from the switch to user words.
- **Bench time.** Icarus runs the 16-lane logic at about 1.3 CPU s a
  simulated us. The fill-pair keystream is now a register advanced only with
  the keystream, and the bench runs its cases on three workers, which
  brought it from 1588 to 898 CPU s. The word-rate logic simulates about a
  fifth slower, and the characterised corners lengthen training.
- **Logic missed timing at 250 MHz.** The first logic worked a word every
  two clock cycles, but its paths were one-cycle paths at 250 MHz, and
  before placement at ss_100C_1v60 with the 5% derate the lanes missed by
  4.8 to 5.4 ns and ``tx_clk`` by 3.9 ns. The word logic now loads on a word
  enable with true two-cycle paths, constrained by a multicycle of 2 on the
  6,329 word-rate flops in ``flow/word_paths.sdc``. We chose an enable over a
  divided word clock so that each 250 MHz domain keeps one clock tree and the
  flow sees no generated clocks. Before placement every register path then
  meets (lanes +0.04 to +0.47 ns, ``tx_clk`` +0.66 ns, ``cfg_clk``
  +1.38 ns), at 57,388 cells and 11,070 flops against 43,737 and 9,820.
- **Adders rippled by the flow's adder map.** The platform's default adder
  map extracts full and half adders after the fast adder mapping and chains
  them into ``fa_1`` and ``ha_1`` cells, so a 20-bit sum took 9.5 ns at
  ss_100C_1v60 and even the word-rate loop missed by 5.6 ns. The flow clears
  ``ADDER_MAP_FILE``.
- **Word enable folded into carry chains.** ABC merged the word enable into
  the next-state logic of counters (relock boost, TX word count, RX word
  index), so a one-cycle path from the enable flop ran through the borrow
  chain and missed by 0.9 to 1.2 ns. These sums go through
  ``articl_add``, a Kogge-Stone adder kept as its own hierarchy.
- **Enable fanout.** One word-enable flop a lane fed about 350 enables, and
  the FIFO's write decode sat behind it (-1.6 ns). Four equal enable flops
  now share the load, and the slot and pointer loads are flops set a cycle
  ahead.
- **Duplicated votes merged.** Yosys merged equal vote flops despite
  ``keep``, so the copies now register different functions of the vote.
- **16-way merge decision.** The all-filled test of the word FIFOs fed 260
  flops in one 4 ns cycle (-1.5 ns). The decision is registered, and reads
  are taken at most every second cycle.
- **Bit-level adder in simulation.** A Kogge-Stone adder written with a
  generate loop of per-bit assigns ran Icarus ten to twenty times slower.
  The prefix levels are whole-vector operations now.
- **Loop latency.** The word-rate pipeline brings a word's first sample to
  the code that it steers in 7 words instead of 4, and the loop model's
  latency follows. At slow the model's relock moved from 30 to 33 words and
  its eye width from 0.205 to 0.209 UI (``model``, slow, at commit
  17248dd).
- **Placeholder corners.** The logic bench first trained on three model
  files typed in from the plan's budgets. ``tb/corner_cases.py`` now writes
  them from the ``model`` bench of a sign-off run, and training on them takes
  longer (216 us of simulated time for the failing case against 185 us).
- **Timers counted configuration cycles.** The sequencer's waits counted
  ``cfg_clk`` cycles, which are words only at full speed, so at half speed a
  scan point checked 256 bits instead of 512, and ``half_speed`` was taken at
  any write. The timers now count on a word tick, which is high every second
  cycle at half speed, and the mode is taken only in idle. A change clears
  ``train_done``, and training starts again after the exit. Three cocotb
  cases in ``tb/sequencer.py`` check these rules, and each fails on a planted
  copy of the RTL that undoes its rule.
- **Register read behind the port budget.** The read mux of two mux4 levels
  sat behind the 3.2 ns input budget of ``reg_addr`` (-1.10 ns before
  placement at ss_100C_1v60). The address is registered, and ``reg_rdata``
  comes a cycle later.
- **Word edge spread through next-state logic.** Yosys pulls a register's hold
  conditions into its flop enable, and with no enable flop with reset in
  sky130hd that enable became a mux that ABC merged into the cone, so the word
  edge reached data inputs through several gates in one 4 ns cycle. Each word
  register now loads through a mux kept as its own hierarchy
  (``articl_load``), and the word edge drives only its select.
- **Slower state machine once the edge was out.** ABC then mapped the receive
  word state machine with slow ``or4`` and ``or3b`` cells (-1.18 ns before
  placement). The slip count moved a word later, the alignment compares are
  made at all eight offsets, the fill words are marked from registered marks
  instead of a subtraction, and the word state reaches the exchange as a
  register.
- **Identical release flops merged.** The sixteen FIFO read-side release flops
  and the merge's were one flop to Yosys, which merged them into one driving
  516 reset pins. They sit in a kept module (``articl_release``). The lane's
  word blocks leave reset from their own flops on a word edge, so a lane's
  reset flop drives 147 pins instead of 459.
- **FIFO slots without reset became enable flops.** Yosys mapped them to
  ``edfxtp``, which ``flow/word_paths.sdc`` does not select, and the SDC
  stopped synthesis. The slots load through kept muxes into plain flops.

Before placement at ss_100C_1v60 with the 5% derate, ideal clocks and
``repair_design`` on the logic at bf3e22c, every register group meets with at
least +0.36 ns (``cfg_clk`` +0.78 ns, ``tx_clk`` +0.66 ns). Synthesis gives
60,563 cells and 11,979 flops, against 57,388 and 11,070 before.

Logic to its budget
-------------------

A synthesis with the hierarchy kept (``make cells``, Yosys with
``read_slang``, sky130hd at tt_025C_1v80) gave 59,227 cells and 12,027 flops
at 9d075bd, against a budget of about 44,000 and 8,600. The logic at bf3a891
gives 51,489 cells and 9,707 flops, so the budget is still missed by about
7,500 cells and 1,100 flops. The word logic (1,257 cells a lane) is the next
place to cut: its eight alignment compares are formed twice, and every word
register is a reset flop behind a load mux, two cells a bit.

- **Loop larger than its function.** The loop held its proportional step in
  a 20-bit register, the integral unit in 17 bits and two 5-bit shifts, and
  formed the up and down integral sums in two adders (1,098 cells and
  141 flops a lane). The step is now kept as its sign and shift, one 16-bit
  adder takes the integral unit or its complement, saturation is read from
  the signs, and the lock counts stop where the decision reads them (779
  cells and 98 flops). The arithmetic is unchanged, so ``model/loop.py``
  stays as it was, and ``loop_matches_model`` saw no phase or code mismatch
  over 998 words.
- **Adders.** Every adder user is an 8 ns path, so ``articl_add`` is now a
  Brent-Kung adder with about half the prefix cells of Kogge-Stone. A first
  version that looped over single bits in ``always_comb`` made Icarus about
  seven times slower, and the masks are now constants set at elaboration.
- **Copies in the exchanges.** Each lane exchange kept a home copy of its
  status, which the control block copied again into its mirrors, and a home
  copy of the 34 control bits that every lane shares. The control block now
  takes the far side's status on the done pulse, and the shared controls are
  held once. The lane exchanges leave together in rounds and the shared hold
  changes only between rounds. A lane still out after 127 ``cfg_clk`` cycles
  is sent no more until it returns, so a dead lane clock holds up no other
  lane. Training takes about 3 % longer (190.9 against 181.0 us at typical in
  the logic bench), because a round waits for its slowest lane.
- **Lane reset removal.** The lane's reset came from a synchroniser at the
  top, so its removal was timed against a 0 ns budget at the lane's port
  (-0.44 ns at slow in the flow run at 9d075bd). Each receive lane now holds
  its own ``reset_sync`` on its lane clock. ``tb/reset/lane_reset_tb.sv``
  sees the lane released three lane edges after the port with the four
  word-phase flops equal on every edge.
- **Register write decode.** A write from ``reg_addr`` reached a far
  ``clear_toggle`` flop in one cycle (-1.43 ns at slow at 9d075bd). Writes
  are now registered for one ``cfg_clk`` cycle before they are decoded.
- **Launch edge of the 8:4 stage.** Each transmit lane holds its bits in a
  rising and a falling bank, and ``half_speed`` picks the falling bank at
  full speed and the rising bank at half speed. It changes only in idle with
  ``tx_clk`` stopped, so it selects without a synchroniser, and
  ``flow/tx_bits.sdc`` times each mode with a case on its flop. The post
  tap's flop takes d0 on p3, one UI after the main tap takes it on p2, so d0
  is set up for p2 and held past p3. The retimer's setup and hold (30 ps)
  come from runs of the transistor retimer alone, whose worst figures were
  23 ps of setup at slow and 22 ps of hold at fast.

With the logic bench at bf3a891 every logic row is met: 15 cases without a
failure, relock in 23 words (20 before), no first-word error and no unknown
after reset. The relock moved with the half-cycle earlier launch and the
timing of the landed controls.

Flow
----

``flow/run.sh`` runs the stock OpenROAD flow on ``articl_logic`` with both
Liberty corners, and ``flow/bench.py`` times the routed design one corner at
a time. The first four runs, on 3 cores, took the logic flat, and none of
them finished detailed routing:

.. list-table::
   :header-rows: 1

   * - Run
     - Logic
     - Cells after synthesis
     - Reached
     - Worst setup at ss_100C_1v60
   * - first
     - one-cycle word paths
     - 43,591
     - clock tree, then stopped for the new logic
     - -7.85 ns after the tree
   * - second
     - word rate, first SDC
     - 56,864
     - clock tree, then stopped for the SDC fixes below
     - not kept
   * - third
     - word rate
     - 56,864
     - detailed route stopped after three iterations (30,471, 12,790 and
       11,343 violations, mostly met1 shorts)
     - -1.25 ns after global routing, 1,838 end points; hold met
   * - fourth
     - word rate with the enable and FIFO fixes
     - 57,388
     - clock tree
     - -0.98 ns, 82 end points; hold met

The flat runs spent their time in pin access and in detailed routing of
about 63,000 cells, so the receive lane, repeated 16 times, is now hardened
once with ORFS's ``BLOCKS`` rule and placed 16 times. Runs on 4 cores, logic
at aa248cd:

.. list-table::
   :header-rows: 1

   * - Run
     - Floorplan
     - Reached
     - Worst setup at ss_100C_1v60
   * - first hierarchical
     - 4 x 4 grid, die 1260 um square
     - global routing, stopped with overflow over the lanes
     - -1.32 ns after the tree
   * - second
     - 4 x 4 grid, die 1420 um square
     - global routing, stopped with about 2,400 gcells overflowing
     - -1.40 ns after the tree
   * - third
     - two rows of eight facing the shared logic, ports on the side edges
     - global routing, stopped with 92 gcells overflowing beside the corner
       lanes
     - -1.94 ns after the tree
   * - fourth
     - as the third, no ports beside the lane rows
     - routed, 0 violations, 1 antenna net, 52 minutes of steps
     - -1.79 ns routed, hold -0.37 ns (lane)
   * - fifth, logic at 707fbd0
     - as the fourth, die 2200 um wide for the larger lane
     - routed, 0 violations, 1 antenna net, 56 minutes of steps
     - -1.36 ns routed (``tx_bits``), hold -0.36 ns (lane)

- **Larger lane after the timing fixes.** The load muxes and release flops
  grew the lane from 2,523 to 2,863 cells, and at the same utilisation it
  came out 259 um square, so eight lanes no longer fitted the 1980 um core
  and the lane placement stopped. The die is 2200 um wide.
- **What the fifth run still misses.** The register read is gone from the
  worst paths. At slow the ``tx_bits`` outputs miss the retimer's p2 by
  1.36 ns (the ``tx_clk`` tree spans the 2.2 mm die), a register write from
  ``reg_addr`` to a far ``clear_toggle`` flop by 0.51 ns, and the lanes'
  demux inputs and PI code outputs by 0.10 to 0.50 ns over the long port
  wires. Inside the lane, setup meets (+0.28 ns at slow) and the reset
  removal misses as before.
- **Lane's fast view carried slow delays.** ORFS writes a block's Liberty
  views in one session with every corner loaded, and the lane's fast view
  gave ``clk`` to ``edge_code[0]`` 1.96 ns, the slow figure, against 0.71 ns
  with only ff_n40C_1v95 loaded. ``flow/lane_models.tcl`` writes each view
  in a session of its own corner, with its own library name.
- **No typical view for synthesis.** With ``CORNERS`` set, the stock abstract
  writes only the corners' views, while the ``BLOCKS`` rule hands Yosys the
  typical one. ``flow/lane_models.tcl`` writes that view too.
- **Grid of lanes would not route.** The lane's abstract blocks met1 to met4
  over the whole lane, so every net across a 4 x 4 grid went through 62 to
  95 um channels. The lanes now sit in two rows along the bottom and top
  edges, with every pin on the edge that faces the shared logic.
- **Ports beside the corner lanes.** The IO placer put ports beside the
  corner lanes, where only an 11 um gap leads out. No port is placed beside
  the lane rows.
- **Antenna repair rounds (open).** With ``ANTENNAGATEAREA 0.06`` on the lane
  inputs, 161 nets broke the antenna rule after the first clean detailed
  route, and five rounds of diode insertion and routing took about
  25 minutes and left one net (``tx_lane[6].lane.bits[0]``). Diodes placed
  beside each lane input before global routing should remove the rounds.
- **Lane boundary wiring (open).** The top's ports sit on the side edges, up
  to 1 mm from the middle lanes, and the lane's own 0 ns minimum on the
  demux inputs put a hold delay cell behind each of those pins, so
  ``rx_edge[45]`` into lane 11 missed by 0.60 ns and ``pi_data_code[18]`` by
  0.41 ns at slow. Each lane's ports must sit at its own outer edge, and the
  lane's demux minimum must be the top's 0.1 ns at the port.
- **Lane reset removal (open).** In the lane's own design ``rst_n`` reaches
  every flop through one buffer, and against the 0 ns minimum from the
  lane's first register the removal misses by 0.37 ns at slow and 0.09 ns at
  fast. The top, which sees the real path from the lane's reset
  synchroniser, meets hold (+0.16 and +0.06 ns).

- **Run time (open).** The flat steps before detailed routing took
  38 minutes on 3 cores in the third run, 19 of them in global routing,
  whose pin access alone took 10 minutes and runs again in detailed routing.
  The hierarchical run takes 52 minutes on 4 cores (lane 4, top 48, of which
  detailed routing 35, with the antenna rounds 25 of those). The aim of about
  30 minutes is not met, so the flow stays out of the sign-off run.
- **Port budgets counted from the port.** Inputs counted from the clock at the
  port got hold-fix delay cells of up to 1.9 ns, because our own tree (1.7 to
  1.9 ns at slow) counted against their 0.1 ns minimum delay, and those cells
  then broke setup (-0.85 ns). User-port budgets now count from our tree
  once it is built.
- **PI code budget.** The PI code pins were first held to settle 2 ns after
  the lane clock, a misreading of the PI bench's sweep, and every lane
  missed by 0.8 to 1.4 ns. A Gray code moved once a word only needs the pins
  settled within the first lane period of the word, which is now the budget.
- **Paths missed in the flat runs.** After global routing in the third run,
  at slow: the register read from ``reg_addr`` through two levels of mux4 to
  ``reg_rdata`` (-1.25 ns), the word-enable flops into next-state logic in
  one 4 ns cycle (-0.30 to -0.45 ns), word paths a little over their 8 ns
  (-0.30 to -0.33 ns), and a lane's reset release into every flop of the
  lane in one cycle (recovery -0.52 ns). The logic at f4263a8 fixes each of
  them (section Logic and loop), and inside the hardened lane the word paths
  and rhythm flops met (+0.25 ns at slow) already on the older logic. The
  fixed logic has not yet been through the flow.
- **Retimer capture of the TX bits (open).** ``tx_retimer`` takes d0 and d2
  on p2, 2 ns after p0, while the logic launches all four bits on p0 through
  its own clock tree. At slow the tree, the launching flop and the port
  buffer put the bits 2.5 ns after p0 after the tree, and 0.34 ns late after
  global routing, while at fast the same bits land about 1 ns after p0, so
  no later window in the logic fits every corner. We tried giving the logic
  p3 as ``tx_clk``, one UI before p0, so that d0 and d2 get three UI to p2
  and d1 and d3 four UI to p3 (``signoff sim`` runs of the lane and the
  model at the three corners on 2026-12-21, benches of 896530a with the
  launch moved, not committed). The lane stayed error-free, but the four kit
  flop clock pins then loaded p3, which widened the spread of the
  serializer's bit boundaries from 43 to 52 ps at typical. The model's pulse
  fit has no term for that, and its eye width at fast fell from 0.540 to
  0.249 UI and its relock at slow grew from 25 to 82 words. The first word
  also needed a preset inside the kit flop, because p3 starts high. That
  change is not taken. A buffer from the launch phase, or an equal load on
  the other three phases, comes first, and then the lane and model at every
  corner again.

Flow inside the sign-off run
----------------------------

The flow now runs as the ``flow`` command bench of the sign-off run. Its
OpenROAD sessions hold as many run slots as they have threads, from the
lane's first step to the last timing session, and it times the top at slow,
fast and typical in both speed modes and the lane at slow and fast, one
Liberty corner and mode a session.

- **Lane pins on two edges.** The lane's 21 analog pins sit on its outer
  edge and its other pins on the inner edge, and the top places each analog
  port on the die edge straight across from its lane pin
  (``flow/lane_ports.tcl``), so those wires are a few microns of met2.
- **Stock port buffers in the gaps.** ``buffer_ports`` gave each of those
  ports a buffer, which could only sit in the 13 um gaps between lanes, up
  to 130 um away. ``flow/analog_ports.tcl`` takes them off again in a
  session of its own before resizing. A first version passed the 320
  buffers to ``remove_buffers`` as one Tcl list, which matched no instance,
  and with nothing named the command removed all 6,071 buffers of the top.
  Inside the placement session a later version still removed 3,901, so the
  script runs alone and stops the run unless exactly the listed buffers go.
- **Demux bits timed from the wrong edge.** ``rx_demux`` retimes its outputs
  on the lane clock's fall, while both SDC files counted them from the rise,
  which gave the bits 1.2 ns of setup that they do not have and put a hold
  delay cell behind every demux pin of the lane. A run of ``rx_demux`` alone
  gave 0.23 to 0.27 ns from the fall to the outputs at fast and 0.37 to
  0.49 ns at slow, and the inputs now carry 0.14 ns minimum and 0.6 ns
  maximum after the fall.
- **Antenna values of the lane.** ``flow/lef_antenna.py`` reads the lane's
  routed DEF with the kit's cell and technology LEF. Each input gets the gate
  area of the cells on its net, and each output a drain area only where its
  net joins one driving cell to the pin with no wire above the pin's layer.
  The lane places its port buffers beside their pins, and the top puts a
  diode beside every lane input that it drives before global routing and
  allows one antenna round after detailed routing. In the run at 086465c
  global routing's repair cleared 357 nets to none, and the round after
  detailed routing put in 158 diodes for 83 nets and left 16.
- **Fixed port buffers overlapped.** The lane's port buffers were first
  fixed beside their pins. With the leaner logic, repair after the tree
  resized one of them, and the grown buffer overlapped its neighbour and
  stopped the clock tree step. They are now placed there and left movable.
- **Run time.** The run at 086465c took 50.8 minutes on 6 threads, with
  detailed routing (24.4 minutes with its antenna round) and global routing
  (6.0 minutes) the largest steps, against the plan's 30 minutes on 4 cores.
  The lanes do sit on the top's met2 pitch (lane 0 at x = 36.34 um, 79
  pitches), and pin access of that run's placed top took 80 s on 4 threads
  alone on the machine (90 s after global routing), so pin access was not the
  cause. Global routing had put 735 mm of the 1.53 m of wire on met1, where
  detailed routing's first pass found 8,426 of its 15,577 violations as met1
  shorts, while met4 and met5 held 3 % of their tracks.
- **met1 kept for the cells' hops.** ``flow/fastroute.tcl`` cuts met1's
  capacity for global routing by 60 % instead of the platform's 20 %. In
  two flow bench runs side by side on the same machine on 2026-12-22,
  outside the sign-off run (the logic at bf3a891, routed with extracted
  parasitics), detailed routing's first pass
  took 1.5 minutes and 5.7 CPU minutes against 3.4 minutes and 11.9 CPU
  minutes, its second pass left 2,299 violations against 7,303, and the whole
  detailed routing took 10.3 minutes with its antenna round against 15.7
  minutes without one. The antenna round left 3 nets. The setup slack at
  slow fell from -0.43 to -0.72 ns in that run, on lane 0's ``errors[15]``,
  whose lane pin drove 86 fF with a 1.18 ns slew. Inside the CI run at
  f45196b the whole flow bench took 29.9 minutes on 4 threads.
- **Lane outputs sized for 10 fF.** The lane's SDC loaded every output with
  10 fF, while its status and code pins cross to the exchange and the word
  FIFO on the top's wires, up to 335 um of them. Those pins are now sized for
  80 fF. With that, the repair of the speed net below and met1 kept, the run
  of the flow at d8b86bd gave -0.23 ns of setup at slow, 25 slew and 6
  capacitance violators and 11 antenna nets.
- **half_speed unbuffered.** The transmit speed register drives 68 bank
  selects and the analog port. The SDC holds its output constant by case
  analysis, and repair passes a constant driver over, so the net kept one
  ``dfrtp_1`` and a 7.1 ns slew. After the tree the top's wires are repaired
  once with that case analysis lifted (``flow/post_cts.tcl``), which put 3
  buffers on the net.
- **Antenna margin before detailed routing (tried).** A second repair after
  global routing with a 30 % ratio margin, and no round after detailed
  routing, left 65 nets after detailed routing, against 3 with the round, so
  it was not kept.
- **Transmit bits beside each lane (tried).** With the four ``tx_bits`` of
  each lane placed in the gap beside it on the die edge, the setup after the
  tree at slow went from -0.24 to -0.38 ns, now on the transmit word logic
  pulled towards the edge, so it was not kept (run stopped after the tree).

Lane training
-------------

- **Trained code carries the model's drift.** The logic trains on a model
  whose clock drifts by 1 UI in 100 us, and training takes 130 to 190 us, so
  the code at the end of training follows the drift. The transistor lane has
  no drift, and with the code as trained it sampled 0.24 UI after the pad-eye
  centre at typical, 0.12 UI before it at slow and 0.31 UI after it at fast,
  where it made 10 errors in 127 bits. The model's bus also gives each lane a
  random skew (0.45 UI on lane 7), which the code carries as well. Training
  now writes each lane's skew less drift at its last word, and the lane moves
  both codes by that phase through the PI table.
- **Pad-eye fold cut a wide eye.** ``pad_eye`` folded the eye around the
  phase of best height. The top of a wide eye is flat, so that phase can sit
  near one end of the open region, and the fold then cut the region. At fast
  the launch run's eye read 0.63 UI wide with its centre 0.12 UI late, against
  0.87 UI traced in full, and this was the 0.12 UI "model centre error" at
  fast. The eye is now folded on the middle of the open region, traced over a
  UI either side of the best phase.
- **Statistical-eye centre is not the lane's reference.** The centre of the
  statistical eye at 1e-12 differed from the pad eye on the lane's bits by up
  to 0.023 UI, partly because its aggressors launch with the victim. The
  model now takes the pad eye of its own waveform over the lane's bits.

Half speed
----------

- **Half-speed PI table read a period late.** The first half-speed sweep
  held each code for two PI periods (8 ns) and read the last rise. At code 1
  the data PI then read 0.996 UI, the phase of code 0, against 0.019 UI when
  held for three periods. At 250 MHz with the load switched in, a new code
  reaches the output edges about one PI period late. The half-speed sweep
  holds three periods, and no code comes out late. The latency is half a
  word at 0.5 Gb/s, inside the loop's own latency.
- **Run time.** With the 1010 tail of the first run the three half-speed
  lane runs added up to about 22 minutes on three cores. The tail only gives
  the 1010 mean, which the full-speed lane covers, so the half-speed runs
  leave it out and take about 19 minutes.
- **Out of memory in sign-off.** Every lane run holds about 2.3 GB. In the
  first sign-off runs with the half-speed lane, its three runs went side by
  side with the six runs of the lane at three corners and the other benches,
  and the kernel stopped two of the three half-speed runs for lack of
  memory, the second after only two were left. The half-speed lane runs then
  went one at a time, and in the landing run at 896530a that tail made the
  half-speed lane the longest bench, with CI at 94 minutes of its 100.
- **Where a lane run's memory goes.** A 20 ps transient of the lane deck
  (2,274 transistors) peaks at 2.29 GB, the same as the full run, and
  without KLU too, so the memory is not the stored waveforms. The kit's
  continuous models sit inside each device's subcircuit with parameters
  that depend on the instance, so ngspice copies every bin's model card for
  every transistor, about 1 MB each. Fix: every run of ``lane.run_deck``
  (lane, half-speed lane and model characterisation) starts through a
  machine-wide memory gate in ``benches/kit.py``. It waits until 2.5 GB is
  free, and while less than four runs' worth is free it holds the next start
  until this run has loaded. The half-speed block is split over two runs
  that go side by side again. The gate did not hold (Simulation), and run
  slots replace it.
- **Static power doubles a bit.** At 0.5 Gb/s the switched energy a bit stays
  about the same, because every clock halves with the bit rate, but the PIs'
  self-biased comparators, the clock receiver's self-biased stage and the
  reference divider cost twice as much a bit.

Energy model
------------

- **PI start-up in the window.** The data PI's first edges came at 4.0, 5.2
  and 8.9 ns at typical, and a window from 6 ns read 1.04 pJ a cycle against
  a steady 0.93 pJ. The window starts at 12 ns (26 ns now, below), and every receive clock must
  keep its period through it or the run fails.
- **Run time.** The first block runs took 348 CPU s at fast. Moving the clock
  copy into the receive run, three transmit segments instead of four and a
  12 ns receive window brought them to about 200 CPU s.
- **Receive run started at mid-rail.** The receive run started the clock
  wire at mid-rail with ``settle`` closed. With the 23 kohm settle path the
  coupling node could no longer follow the wire's fall to its own level, and
  at slow ``rx_clk`` stopped in the window. The run now starts the wire as
  the lane does, held at its low level by ``wire_hold`` until the clock
  starts. The receiver then follows the wire's rise from 15 ns at slow and
  the PIs run from 20 ns, so the window starts at 26 ns.

Simulation
----------

- **The model's block runs made twice.** The lane bench builds the model of
  its corner from the same launch, clock-path and driver decks as the
  ``model`` bench, so each corner's three decks ran twice, about 560 CPU s a
  corner at typical. A deck is now keyed by its text with each included
  file's content and the simulator's file, and a deck whose key has run is
  read from that run (``lane.run_deck``). A second ``model`` run at fast
  (``signoff sim``, schematic with the extracted driver) read all three and
  took 7.7 CPU s against 259, with every figure the same.
- **Netlists that name their bench.** In the CI run at f45196b the ``model``
  bench still ran its own three decks a corner, 298 to 384 CPU s, because
  the netlist that signoff gives each bench names the bench in its first
  comment line, so the same circuit hashed apart. The key now leaves comment
  lines of included files out, and in the CI run at 021291b the ``model``
  bench read its block runs from the lane's and took 12 to 16 CPU s.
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
- **Solver settings of the lane decks.** A 40 ns lane deck at typical took
  about 180 CPU s, 78% of it in evaluating 1,852 transistors over 3,271
  points and 13,821 iterations. Saving only the written vectors changed
  nothing but memory. Reltol 2e-3, trtol 10 and device bypass together cut
  the points by 27% and the CPU time by a factor of about 1.5, with clock
  crossings moved by at most 1.7 ps and pad crossings by at most 2.6 ps,
  and the lane and model decks use them now. A 15 or 25 ps maximum step moved
  the pad crossings by over 3 ps, and a looser abstol and vntol changed the
  operating point, so neither is used.
- **Where the lane's time goes.** The first 30 ns of a PRBS run of the lane
  at typical, run alone with other runs beside it, took 120 CPU s whole,
  109 without the eight kit flops that stand in for the logic, 81 without
  the four slicers, both demultiplexers and the reference as well, and 42
  without the two PIs as well. The PIs take a third, the slicers and
  demultiplexers a quarter, the flops a tenth, and the TX, both channels,
  the clock receiver and the divider the remaining third. A looser abstol
  and vntol, a 30 ps maximum step, or both took 121, 115 and 104 CPU s
  against 113 for the same deck, so none of them is used.
- **Operating point of the lane at fast.** At fast the lane's operating point
  failed by every gmin and source stepping ("singular matrix" at a node of
  the clock ladder), and ngspice fell back to a transient start of 141 CPU s
  that launched the TX 2 ns late with a glitch. With device bypass the
  operating point converges by gmin stepping in 21 s.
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
- **Bench time-outs on a loaded machine.** In the first whole sign-off run
  with every part in place, signoff ran the corners of every bench side by
  side, the load stood at 17 to 19 on 8 cores for an hour, and the ``pi``
  bench (about 1300 to 1500 CPU s a corner on two processes) hit its
  30-minute time-out at typical and fast. The lane at fast took 77 minutes.
  The time-outs are 110 minutes for the lane, 75 for ``pi`` and 60 for
  ``model`` and ``logic`` now, and the run's length stands in the pending
  list as ``cpu_budget``. The first whole run with ``idle`` and
  ``lane_half`` ran at a load of 15 to 18, and ``idle`` at typical and fast
  hit its 10-minute time-out 10.2 us into its 10.3 us run, where it takes
  about 5 minutes alone. ``idle`` has 30 minutes and ``lane_half`` 110 now.
- **Out of memory with a gate at start.** In a clean-clone CI run at
  32f6b30 the kernel's out-of-memory killer ended the slow lane's ``prbs0``
  run 56 minutes in, and every slow lane row gave no value. Twelve ngspice
  runs were resident on 23 GB at that moment. The memory gate read free
  memory only when a run started, while a lane run grew from about 1.8 GB
  after 12 ns to 2.5 GB at its end. Fix: every run that a bench starts
  (ngspice, the training and the logic bench's Icarus cases) takes one of a
  fixed number of machine-wide run slots in ``benches/kit.py``. The count
  is the share of ``MemTotal`` that the largest run's peak fits into, and
  no more than the cores. Every deck now saves only the vectors that it
  writes, which took the lane's PRBS run at fast from 2.5 GB to a peak of
  1.82 GB, so the growth was stored vectors after all. That gives 8 slots
  on a machine of 24 GB and 8 cores, and every bench prints the largest
  peak of its runs as ``peak_rss_mb``. In the CI run at 3950a7a the used
  memory peaked at 13.1 GB of 24.7 GB with eight runs resident, and no run
  was ended.
- **Run order in the sign-off run.** The lane benches are the longest chain
  of the run, so their runs are urgent and take free slots ahead of the
  benches of longer time-outs (``pi``, ``model``, ``logic``). While both
  kinds wait, a quarter of the slots is kept for the latter, so that they
  keep going. In the first whole run with slots the short benches waited
  behind the ``pi`` runs as well, and the ``slicer`` bench took 23 minutes
  for 21 CPU s and ``channel`` 17 minutes for 2, which on a machine 1.7
  times slower comes close to their 30-minute time-outs. The benches with
  short runs and the default time-out (``slicer``, ``slicer_offset``,
  ``channel``, ``held_levels``, ``clock_receiver``, ``demux`` and ``idle``)
  now take free slots ahead of every other run, and in the next run they
  took 23 and 30 s. The lane's launch run with the post tap static and its
  block energy runs need no model, so they run beside the model's
  characterisation and the training, behind the urgent runs.
- **Machine speed.** The first CI run with slots (1eec58e) took 55 minutes,
  its rows 48, on a host that took 18 % of the busy CPU time as steal, so
  the 8 slots got about 6 cores of work. The run at 3950a7a took 38 minutes,
  its rows 32, at 6 % steal, with 7.4 cores of work from the same slots.
  The CPU seconds of the lane at fast fell from 3003 to 2362 between them
  with every figure the same, so a run's length follows the host as much as
  the design.
- **Clock-path sweep split tried.** Split over two runs of 200 ns in place
  of one of 264 ns, the model's clock-path sweep at slow took 199 CPU s a
  run in place of 324 (``signoff sim`` runs of ``model`` at slow and
  ``lane`` at fast on the tree just before 1eec58e, extracted driver, model
  estimates for relock). Each run settles at its own first code, though, and
  the PI table moved by up to 0.2 ps (largest step 44.2 against 44.4 ps at
  slow). That moved relock at slow from 25 to 27 words, and the code
  trained at fast by one (59 against 58), which moved the lane's sampling
  offset there by 0.03 UI. The sweep stays one run, so that every figure
  stays as it was. The half-speed sweep, which had been split over two runs,
  is one run now as well. In the CI run at 3950a7a it gave the same codes
  and figures as before (trained codes 52, 5 and 11, lane codes 20 and 37,
  280.1 mV and 0.95 UI), with 176 ns less simulated in all.
- **Logic bench one case a process.** The eight cocotb tests of the logic
  bench ran in three Icarus processes, and the planted vote fault reran
  them all at 1,621 CPU s in one of them. Each test is now its own Icarus
  process in a run slot, with the same fixed seeds, and the bench gives the
  same figures (15 cases, no failure, relock in 20 words, no first-word
  error). Its longest test (``constant_words``) took 176 s in a ``signoff
  sim`` run of the bench on the tree just before 1eec58e.
- **A fault aimed at one corner.** The post-tap capacitor fault failed
  ``model_first_word``, which holds at every corner, so it reran ``model``
  three times. It now fails ``model_eye_width``, which the specification
  sets at slow alone. Under the fault the model's estimated eye width at
  slow is -0.065 UI against 0.213 UI without it (and relock takes 512 words,
  with 46 first-word errors), from ``signoff sim`` runs of ``model`` at slow
  on a patched and a clean copy of the tree just before 1eec58e.
- **A planted fault read as a failed run.** With the replica PMOS of the
  clock receiver at the NMOS width, the ``clock_receiver`` bench stopped on
  its start-up case, which never settled, and at slow on a duty case whose
  output stayed high. Signoff counts a run that gives no value as an error,
  not as a caught fault, so the first whole run with this fault failed. An
  unsettled start-up is now printed as ``startup_settled = 0``, and an output
  that never crosses mid-rail in its window reads a duty cycle of 0 or
  100 %. Under the fault the duty row then misses by value at every corner
  (83.8 % at typical, 100 % at slow, 73.0 % at fast), and the design's own
  figures are unchanged (48.68 % at slow).
- **Control-language traps in the offset search.** ``meas ... v(in,ref)`` is
  rejected inside ``.control``, so ``in`` and ``ref`` are measured apart.
  ``>`` in ``let`` is no comparison (it gave 0.5), so the first search walked
  to -100 mV, and it uses ``gt`` now. Vectors made by ``let`` after a run
  belong to that run's plot, so the search bounds are kept in the ``const``
  plot.
