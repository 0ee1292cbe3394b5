Crossed corners
===============

The three sign-off corners put slow transistors with a low supply and heat, and
fast transistors with a high supply and cold. The specification allows 1.71 to
1.89 V and -40 to 125 C at any process, and the kit lets resistors and
capacitors move apart from the transistors. We ran each block's shorter
bench once at four crossings of those ranges, outside CI, and list here what
holds and what does not.

The crossings are the ``[[corner]]`` entries of ``benches/crossed/crossed.toml``,
which includes ``signoff/articl.toml`` and adds corners only, so the benches and
rows are those of sign-off. ``make crossed`` runs them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors and capacitors
     - Supply
     - Temperature
   * - ``slow_cold``
     - ss
     - high
     - 1.71 V
     - -40 C
   * - ``fast_hot``
     - ff
     - low
     - 1.71 V
     - 125 C
   * - ``ss_rc_low``
     - ss
     - low
     - 1.71 V
     - 125 C
   * - ``ff_rc_high``
     - ff
     - high
     - 1.89 V
     - -40 C
   * - ``fast_hot_high`` (wire hold only)
     - ff
     - low
     - 1.89 V
     - 125 C
   * - ``fast_hot_rc_high`` (wire hold only)
     - ff
     - high
     - 1.89 V
     - 125 C

Every figure below is from one run of the schematic netlists of commit
39be28e on 2026-12-20, with ``signoff sim`` on two cores, except where a
section names another run: the ``pi`` figures come from the interpolator of
commit 2937e1b, those of ``clock_receiver``, ``rx_clock_path`` and
``energy_blocks`` from the two-stage receiver of commit f2c367a, and those of
``sc_driver_check``, ``held_levels`` and ``clock_gate`` from the runs named in
their own sections. The ``lane`` and
``model`` benches were not run at the crossings.

``make crossed`` fails as things stand. The two channel rows, defined at
typical only, miss at every crossing, ``tx_path`` stops at every crossing (TX
path, below), and the held-level rows miss at ff, 1.89 V and 125 C with
resistors and capacitors high (Wire hold against leakage, below).

Findings
--------

- **The clock receiver stopped at slow and cold, and has two stages now.**
  At ss, 1.71 V and -40 C the first inverter of the single-stage
  ``rx_clock_receiver`` was biased at its own trip point, where the two
  standard threshold voltages leave it little overdrive. With 150 mVpp on
  the pad it gave no edges, and with 600 mVpp its duty cycle was 43.1%; the
  ``rx_clock_path`` testbench and the receive run of ``energy_blocks`` lost
  the receive clock for the same reason. The receiver of commit f2c367a has
  two AC-coupled stages of low-threshold devices with low-threshold hold and
  settle switches, and its duty cycle is 48.6 to 51.3% at the four
  crossings (Clock receiver, below), 50.8% at ``slow_cold``. The
  ``rx_clock_path`` testbench and ``energy_blocks`` run at every crossing
  with it.
- **The forwarded clock wire sat low at slow and cold.** The first driver
  pre-charged its up line while ``dnb`` was low, a window of 267 ps a period
  at ``slow_cold`` against 430 ps for the up transfer. The up line reached
  only 1.05 V of 1.71 V, and the clock wire's far end sat 582 mV under VDD/2
  with its low level (0.11 V) under the 0.30 VDD that ``wire_hold`` pulls it
  to. Each line now pre-charges through its own half's idle phase (see
  Driver below), and the clock wire's far end sits 18.6 mV under VDD/2 there,
  with its low level at 0.38 VDD.
- **The wires leak about 1 uA at fast process and 125 C**, a thousand times
  the figure that the hold divider was sized for. The hold still keeps both
  wires at 0.35 to 0.37 VDD, at least 127 mV under the clock wire's running
  low level, and with the hold released they drift to VDD.
- **The phase interpolator's output comparators are low-threshold
  devices.** Each self-biased comparator stacks a tail and an input device
  of each kind, and only with the lower thresholds does its output reach
  both rails at every code at 1.71 V and -40 C (design notes, Receiver). The
  ``pi`` bench meets its step rows at the four crossings and at the twelve
  crossings of tt, ss and ff with 1.71 and 1.89 V and -40 and 125 C (Phase
  interpolator, below); CI runs it at typical transistors, 1.71 V and
  -40 C as well as at the sign-off corners.
- The data driver, the slicers and the demultiplexer meet their rows at the
  four crossings of the table, the only crossings at which their benches
  were run. The transmit path worked at all four on its earlier block deck,
  and its present bench stops there (TX path, below). Typical transistors
  with the supply and temperature crossed were run for the clock gate and
  the interpolator alone.
- The ``channel_loss`` row is defined at room temperature only, and the copper
  resistance moves the loss to 2.0 dB at -40 C and 5.0 dB at 125 C, as
  expected. Its misses at the crossings are not faults.

Receiver attempts at slow and cold
----------------------------------

Each attempt was run with the duty cases of the ``clock_receiver`` bench at
``slow_cold``, at the mean VDD/2. Only the last reaches 45% in both cases, and
it was not kept either.

.. list-table::
   :header-rows: 1

   * - Receiver variant
     - 150 mVpp
     - 600 mVpp
   * - As built
     - no edges
     - 43.1%
   * - LVT NMOS in the amplifier, replica and gain stage
     - 29.9%
     - 45.3%
   * - The same and LVT NMOS in the output stage
     - 28.6%
     - 44.7%
   * - LVT NMOS and LVT PMOS (l=0.35) in every stage
     - 43.3%
     - 43.7%
   * - The same with PMOS 1.5 times wider
     - 41.8%
     - 44.8%
   * - The same with PMOS 0.65 times as wide
     - 41.2%
     - 41.9%
   * - LVT PMOS (l=0.35) in every stage, standard NMOS
     - no edges
     - 40.8%
   * - LVT in every stage, gain-stage NMOS 1.5 times wider
     - 47.0%
     - 45.4%

The low-threshold variants toggle, but the first stage's output still averages
100 mV or more under the trip point of the stage after it, so the duty cycle
is skewed. The last variant lowers the gain stage's trip point to meet that
average and passes at ``slow_cold``, but it gives 54.8% at slow, 52.9% at
typical and 52.3% at fast with 150 mVpp, against 48.7 to 49.4% as built, so it
trades the crossing's margin for the sign-off corners' and was not kept. The
receiver of commit f2c367a couples a second stage from the first one's output,
so it switches at that output's own mean; its runs on the way are in the
design notes (Receiver at slow process and -40 C).

Phase interpolator
------------------

The ``pi`` bench drives both phases of each pair from kit clock buffers,
sweeps the 64 codes up and down at 500 MHz and in two halves at 250 MHz
with ``half_speed``, and loads each output with a slicer and the
demultiplexer. The figures are from the interpolator of commit 2937e1b,
whose output comparators are low-threshold devices, run with ``signoff sim``
on 2026-12-23. Each step is read on both sampling edges, ``clk`` and
``clkb`` rising.

.. list-table::
   :header-rows: 1

   * - ``pi``
     - slow_cold
     - fast_hot
     - ss_rc_low
     - ff_rc_high
     - Limit
   * - Smallest / largest code step, full speed (ps)
     - 17.27 / 43.36
     - 20.98 / 37.05
     - 24.45 / 36.92
     - 20.26 / 40.99
     - above 0 / 62.5
   * - Smallest / largest code step, half speed (ps)
     - 35.65 / 92.49
     - 46.26 / 81.51
     - 50.35 / 78.89
     - 50.83 / 72.64
     - above 0 / 125
   * - Step disturbance (ps)
     - 359.66
     - 38.74
     - 258.99
     - 395.37
     - 62.5, missed at every sign-off corner too (``signoff/pending``)
   * - CPU (s)
     - 378.1
     - 354.7
     - 339.1
     - 489.8
     -

At the twelve crossings of each sign-off corner's process with 1.71 and
1.89 V and -40 and 125 C, each keeping its corner's resistors and
capacitors (``signoff sim signoff/articl.toml pi --corner typical,slow,fast
--at vdd=1.71,1.89 --at temp=-40,125``, the last step of ``make crossed``),
the interpolator meets both step rows at both speeds. These runs were made
on 2026-12-23 with the bench's earlier reading of the settled edges, which
stopped at slow (design notes, Receiver); the figures below were read from
their saved waveforms with the measurement of ``benches/pi.py`` at 2937e1b.
At the slow and fast corners and at typical, 1.71 V and -40 C they equal
those of the CI run at ba5dd84, and at ``slow_cold`` and ``fast_hot`` those
of the run above.

.. list-table::
   :header-rows: 1

   * - ``pi``
     - Full speed, smallest / largest step (ps)
     - Half speed, smallest / largest step (ps)
     - Step disturbance (ps)
   * - typical, 1.71 V, -40 C
     - 19.64 / 39.35
     - 46.44 / 77.07
     - 281.44
   * - typical, 1.89 V, -40 C
     - 21.06 / 38.49
     - 44.45 / 77.83
     - 60.88
   * - typical, 1.71 V, 125 C
     - 18.12 / 40.57
     - 48.71 / 84.23
     - 261.45
   * - typical, 1.89 V, 125 C
     - 16.31 / 39.19
     - 50.73 / 71.42
     - 42.95
   * - slow, 1.71 V, -40 C
     - 17.27 / 43.36
     - 35.65 / 92.49
     - 359.66
   * - slow, 1.89 V, -40 C
     - 17.43 / 40.16
     - 35.47 / 93.26
     - 312.27
   * - slow, 1.71 V, 125 C (the slow corner)
     - 18.19 / 46.47
     - 19.49 / 106.64
     - 315.20
   * - slow, 1.89 V, 125 C
     - 19.89 / 44.76
     - 23.29 / 104.61
     - 321.76
   * - fast, 1.71 V, -40 C
     - 23.18 / 40.03
     - 39.43 / 86.37
     - 53.60
   * - fast, 1.89 V, -40 C (the fast corner)
     - 20.12 / 36.96
     - 41.89 / 92.45
     - 340.10
   * - fast, 1.71 V, 125 C
     - 20.98 / 37.05
     - 46.26 / 81.51
     - 38.74
   * - fast, 1.89 V, 125 C
     - 24.26 / 39.27
     - 46.95 / 84.69
     - 55.44
   * - Limit
     - above 0 / 62.5
     - above 0 / 125
     - 62.5

Slicer
------

.. list-table::
   :header-rows: 1

   * - ``slicer``
     - slow_cold
     - fast_hot
     - ss_rc_low
     - ff_rc_high
     - Limit
   * - Resolve time, 20 mV input (ps)
     - 356.2
     - 247.2
     - 347.1
     - 196.1
     - 400
   * - Systematic offset (mV)
     - -0.10
     - 0.78
     - -0.37
     - 4.20
     -
   * - CPU (s)
     - 16.5
     - 16.6
     - 17.6
     - 16.0
     -

Demultiplexer
-------------

.. list-table::
   :header-rows: 1

   * - ``demux``
     - slow_cold
     - fast_hot
     - ss_rc_low
     - ff_rc_high
     - Limit
   * - Setup margin (ps)
     - 631.3
     - 743.5
     - 663.7
     - 688.4
     - 200
   * - Hold margin (ps)
     - 310.6
     - 543.1
     - 385.1
     - 601.1
     - 200
   * - Bit errors
     - 0
     - 0
     - 0
     - 0
     -
   * - Slicer resolve time, 20 mV (ps)
     - 357.8
     - 250.5
     - 348.1
     - 199.6
     -
   * - Reference swing (mV)
     - 1.40
     - 2.38
     - 2.17
     - 1.82
     -
   * - Slicers, reference, data demux, edge demux power (uW)
     - 238, 15, 106, 58
     - 259, 18, 121, 68
     - 261, 19, 114, 63
     - 285, 18, 134, 74
     -
   * - CPU (s)
     - 258.1
     - 260.7
     - 195.5
     - 217.6
     -

Channel
-------

.. list-table::
   :header-rows: 1

   * - ``channel``
     - slow_cold
     - fast_hot
     - ss_rc_low
     - ff_rc_high
     - Limit
   * - Loss at 500 MHz (dB)
     - 2.01
     - 4.96
     - 4.96
     - 2.01
     - 2.7 to 3.3 at typical only
   * - Fit error (%)
     - 0.02
     - 0.18
     - 0.18
     - 0.02
     - 5 at typical only
   * - FFT pulse error (%)
     - 0.30
     - 0.20
     - 0.20
     - 0.30
     -
   * - Ladder pulse peak (mV)
     - 940.6
     - 792.1
     - 792.1
     - 940.6
     -

The ladder's resistors are the bench's own with copper's temperature
coefficient, so only the temperature moves these figures.

Clock gate
----------

The ``clock_gate`` bench ran at the twelve crossings of tt, ss and ff with
1.71 and 1.89 V and -40 and 125 C, outside the table above, with
``signoff sim signoff/articl.toml clock_gate --corner typical,slow,fast --at
vdd=1.71,1.89 --at temp=-40,125`` on the schematic netlists of this change.
Each sign-off corner keeps its own resistor and capacitor setting there. The
gate meets every row at each of them. The synchroniser's last master opens as
the enable latch closes, and its output reached the latch 72 ps or more after
the latch had closed at every one of these crossings, in a single-copy deck
run outside the benches.

.. list-table::
   :header-rows: 1

   * - ``clock_gate``
     - Runts
     - Narrowest pulse
     - Divider edges lost / added
     - Not stopped / not restarted
   * - typical, 1.71 V, -40 C
     - 0
     - 0.541 ns
     - 0 / 0
     - 0 / 0
   * - typical, 1.89 V, -40 C
     - 0
     - 0.531 ns
     - 0 / 0
     - 0 / 0
   * - typical, 1.71 V, 125 C
     - 0
     - 0.517 ns
     - 0 / 0
     - 0 / 0
   * - typical, 1.89 V, 125 C
     - 0
     - 0.512 ns
     - 0 / 0
     - 0 / 0
   * - slow, 1.71 V, -40 C
     - 0
     - 0.547 ns
     - 0 / 0
     - 0 / 0
   * - slow, 1.89 V, -40 C
     - 0
     - 0.534 ns
     - 0 / 0
     - 0 / 0
   * - slow, 1.71 V, 125 C
     - 0
     - 0.516 ns
     - 0 / 0
     - 0 / 0
   * - slow, 1.89 V, 125 C
     - 0
     - 0.511 ns
     - 0 / 0
     - 0 / 0
   * - fast, 1.71 V, -40 C
     - 0
     - 0.541 ns
     - 0 / 0
     - 0 / 0
   * - fast, 1.89 V, -40 C
     - 0
     - 0.530 ns
     - 0 / 0
     - 0 / 0
   * - fast, 1.71 V, 125 C
     - 0
     - 0.529 ns
     - 0 / 0
     - 0 / 0
   * - fast, 1.89 V, 125 C
     - 0
     - 0.525 ns
     - 0 / 0
     - 0 / 0

TX path
-------

The table below comes from the block deck as it was before the stand-in
flops took the routed logic's launch timing. That deck clocked them straight
from p0, and ``signoff sim`` voided every run because the idle check's
measures of ``clk_out`` found no edge after the stop, which was the expected
result (``idle_clock_pulses = 0``). The figures were read from the run logs.

``tx_path`` is now a command bench whose stand-ins launch at the tree's
insertion delay and port path that the flow reports for the corner. The flow
times the logic at its slow, typical and fast Liberty corners only, so the
bench stops at a crossing with no launch timing, and ``make crossed`` fails
there. The transmit path at the crossings is open (``signoff/pending``).

.. list-table::
   :header-rows: 1

   * - ``tx_path``
     - slow_cold
     - fast_hot
     - ss_rc_low
     - ff_rc_high
   * - Launch delay, rise / fall (ps)
     - 740 / 744
     - 538 / 558
     - 738 / 770
     - 437 / 453
   * - Main and post errors in 56 bits
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Main output glitch (mV)
     - 56.3
     - 50.6
     - 62.7
     - 43.0
   * - Digital energy (fJ/b)
     - 467
     - 503
     - 490
     - 572
   * - Clock pulses after idle
     - 0
     - 0
     - 0
     - 0

Driver
------

Each half of ``sc_driver`` runs its pass switch, plate drive and plate
pre-charge from a local inverter on the predriver's inverted output (``up``
for the up half, ``dnb`` for the down half), so that this copy lags the
half's own gate by two stages. The line pre-charge is gated by the gate and
its copy together: a NAND of ``upb`` and its copy for the up line, and a NOR
of ``dn`` and its copy for the down line. It opens only after the pass switch
has opened, and closes as soon as the gate starts to move, so each line
pre-charges for its own half's idle phase less the lag. In the clock case at
``slow_cold`` the up and down lines now pre-charge for 479 and 534 ps a
period.

The new windows alone, with the first switch sizes, still left the clock
wire 278 mV under VDD/2 at ``slow_cold``. The up transfer was far from
complete there, and the up line ended each transfer about 0.7 V over the
pad. With the up plate drive doubled (16 to 32 um of pmos) the wire sat
36 mV under VDD/2 at ``slow_cold`` and 68 mV over it at ``slow``, because at
ss the pmos up transfer weakens from 125 C to -40 C far more than the nmos
down transfer. The pass switches, both plate drives and both line pre-charge
switches were then widened, which shrinks the part of the transfer that
depends on temperature, until the clock wire sat within 20 mV of VDD/2 in this
testbench at every corner and crossing.

The figures below are from ``sc_driver_check`` on the schematic with its
estimated wire loads, at commit 08a4189 before and commit 7ca4bc6 after, run
on 2026-12-20 with the same testbench (the settled swing and the clock's low
level were added to it for this comparison). The near-end swing is read
100 ps ahead of each crossing on 1010 at 1 Gb/s with the post input held,
as in the lane.

.. list-table::
   :header-rows: 1

   * - ``sc_driver_check``, before / after
     - slow_cold
     - fast_hot
     - ss_rc_low
     - ff_rc_high
   * - Clock wire far-end mean minus VDD/2 (mV)
     - -581.8 / -18.6
     - +3.4 / +7.7
     - -21.6 / +5.9
     - -27.1 / +5.5
   * - Clock wire far-end low level (VDD)
     - 0.063 / 0.377
     - 0.436 / 0.435
     - 0.427 / 0.435
     - 0.370 / 0.385
   * - Clock wire far-end swing (mV)
     - 359 / 393
     - 230 / 248
     - 213 / 242
     - 431 / 456
   * - Far-end mean minus VDD/2, 1010 (mV)
     - -21.2 / -13.0
     - +15.4 / +13.0
     - +14.4 / +7.5
     - +14.7 / +11.3
   * - Far-end mean minus VDD/2, PRBS7 (mV)
     - -4.0 / +1.8
     - +23.8 / +24.0
     - +21.1 / +16.6
     - +20.5 / +19.1
   * - Settled near-end swing, post held (mV)
     - 437 / 443
     - 397 / 418
     - 389 / 397
     - 500 / 517
   * - Far-end eye height (mV)
     - 301 / 312
     - 228 / 231
     - 219 / 227
     - 339 / 340
   * - Input to pad delay, rise / fall (ps)
     - 454 / 467, 556 / 509
     - 360 / 369, 434 / 407
     - 445 / 466, 546 / 524
     - 269 / 294, 332 / 319
   * - Data driver energy (pJ/b)
     - 0.93 / 1.16
     - 0.75 / 1.00
     - 0.74 / 0.98
     - 1.14 / 1.43
   * - Clock predriver and driver copy power (mW)
     - 1.16 + 2.13 / 1.01 + 3.86
     - 1.36 + 2.34 / 1.15 + 3.47
     - 1.28 + 2.16 / 1.11 + 3.36
     - 1.51 + 3.68 / 1.28 + 4.94

The clock wire's mean is measured over 20 to 40 ns of a run started at
VDD/2, and over 35 to 40 ns it differs by less than 0.3 mV after the change.
The local inverters and the wider switches cost about 1 mW on the clock copy
and 0.25 pJ/b on the data driver, and they add 26 to 102 ps from the
predriver's input to the pad. The clock path shares the cell, so the clock
and data delays still match.

On the extracted driver (layout commit 219c95c, capacitance only) the
driver's own clock bench (``clock`` of ``signoff/sc_driver.toml``, run at the
crossings through an uncommitted copy of that configuration with the four
corners added) puts the clock wire's far-end mean at +13.3,
+30.0, +7.8 and +27.6 mV at ``slow_cold``, ``fast_hot``, ``ss_rc_low`` and
``ff_rc_high``. The layout lifts the mean by 13 to 17 mV against the
schematic with its estimated loads, as at the sign-off corners (design notes,
Driver layout).

Receive clock path
------------------

The figures are from the two-stage receiver of commit f2c367a
(``signoff sim`` on 2026-12-23, one core). The single-stage receiver gave no
clock at ``slow_cold``.

.. list-table::
   :header-rows: 1

   * - ``rx_clock_path`` (code 0)
     - slow_cold
     - fast_hot
     - ss_rc_low
     - ff_rc_high
   * - Receiver duty cycle (%)
     - 51.9
     - 50.7
     - 50.7
     - 49.3
   * - PI data / edge delay (ps)
     - 2394 / 2874
     - 1598 / 2090
     - 2044 / 2540
     - 1523 / 2020
   * - PI output duty cycle (%)
     - 40.9
     - 47.4
     - 45.0
     - 48.5
   * - PI output rise time (ps)
     - 105.0
     - 79.7
     - 95.0
     - 70.3
   * - Receiver, divider, PI power (uW)
     - 150, 381, 849
     - 379, 425, 947
     - 224, 414, 889
     - 478, 481, 1126

The receiver's low-threshold amplifiers, each held at its trip point, draw
more at fast process than the single-stage receiver did (232 and 212 uW at
``fast_hot`` and ``ff_rc_high`` before).

Clock receiver
--------------

The figures are from the two-stage receiver of commit f2c367a
(``signoff sim`` on 2026-12-23 on eight cores). The single-stage receiver gave
no edges at 150 mVpp and 43.1% at 600 mVpp at ``slow_cold``, and never
settled there after power-on (attempts above).

.. list-table::
   :header-rows: 1

   * - ``clock_receiver``
     - slow_cold
     - fast_hot
     - ss_rc_low
     - ff_rc_high
     - Limit
   * - Worst duty cycle (%)
     - 50.78
     - 51.31
     - 50.97
     - 48.63
     - 45 to 55
   * - Duty cycle at half speed (%)
     - 50.54
     - 50.55
     - 49.80
     - 49.42
     -
   * - Start-up to a settled duty cycle (ns)
     - 65.1
     - 36.9
     - 48.0
     - 55.9
     -
   * - Edges with hold high
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Parked margin of the first node under / second over the replica's level (mV)
     - 136.6 / 368.3
     - 133.3 / 303.8
     - 132.0 / 358.4
     - 136.4 / 347.0
     -
   * - Drift of the first / second node (mV/us)
     - 0.11 / -0.12
     - -0.06 / -0.20
     - -0.06 / -0.11
     - 0.12 / -0.19
     -
   * - Shift of the first edge after the rest (ps)
     - 16.7
     - 1.8
     - 21.6
     - -0.7
     -
   * - CPU (s)
     - 101.8
     - 104.1
     - 94.8
     - 103.7
     -

Block energy
------------

The table gives the energy model's share of each block in pJ/b at 1 Gb/s from
``energy_blocks`` with the two-stage receiver of commit f2c367a and the extracted
driver as it is now (``signoff sim`` on 2026-12-23, one core). The single-stage
receiver stopped this bench at ``slow_cold``.

.. list-table::
   :header-rows: 1

   * - ``energy_blocks`` (pJ/b)
     - slow_cold
     - fast_hot
     - ss_rc_low
     - ff_rc_high
   * - TX clock gate, divider, retimer, serializers
     - 0.47
     - 0.52
     - 0.50
     - 0.59
   * - TX predrivers
     - 0.50
     - 0.57
     - 0.55
     - 0.63
   * - Data driver
     - 1.31
     - 1.16
     - 1.13
     - 1.61
   * - Clock predriver and driver copy
     - 5.36
     - 5.20
     - 5.00
     - 6.93
   * - Clock receiver and divider
     - 0.53
     - 0.82
     - 0.64
     - 0.95
   * - Two phase interpolators
     - 1.63
     - 1.88
     - 1.73
     - 2.20
   * - Slicers, reference, demultiplexers
     - 0.43
     - 0.47
     - 0.46
     - 0.53
   * - Slice
     - 10.23
     - 10.62
     - 10.01
     - 13.44
   * - Per bit of a 16-bit bus
     - 4.57
     - 4.84
     - 4.58
     - 5.89
   * - CPU (s)
     - 76.5
     - 74.0
     - 76.5
     - 137.3

The specification sets energy at the typical corner only, so these figures
have no limit.

Wire hold against leakage
-------------------------

``benches/held_levels.py`` finds the DC operating point of the data and clock
wires in idle. Each wire has its driver stopped low behind its predriver, both
pads, the channel ladder and its receiver load (four slicers and the reference
divider, or the clock receiver with ``hold`` asserted and ``settle`` open). A
short transient of the clock's predriver, driver copy and wire gives the clock
wire's running low level at the same corner. The bench sets 125 C itself, and
in sign-off it runs at the fast corner. ``make crossed`` runs it at the three
fast crossings at 125 C, where ``signoff sim`` judges its rows as well.

The coupling node of the clock receiver keeps its charge when ``hold`` opens,
so it parks under its trip point by its share of the pad step (k, from a
small-signal run) times the fall from the running mean to the held level. A DC
sweep with the node held by a source gives the leakage into it, which the
bench integrates over 10 us of idle.

.. list-table::
   :header-rows: 1

   * - ``held_levels``, commit 26360a2
     - fast_hot
     - fast_hot_high
     - fast_hot_rc_high
   * - Clock wire's running low level (VDD)
     - 0.449
     - 0.450
     - 0.432
   * - Data wire held (VDD)
     - 0.347
     - 0.352
     - 0.365
   * - Clock wire held (VDD)
     - 0.345
     - 0.349
     - 0.362
   * - Data wire held minus the clock's low level (mV)
     - -174.0
     - -186.2
     - -126.8
   * - Clock wire held minus its low level (mV)
     - -178.1
     - -191.2
     - -132.8
   * - Current into the hold, data / clock (nA)
     - 1060 / 1004
     - 1300 / 1232
     - 1242 / 1179
   * - Coupling node's share of a pad step
     - 0.901
     - 0.901
     - 0.912
   * - Parked margin under the trip point, at the stop / after 10 us (mV)
     - 261.4 / 260.4
     - 285.0 / 284.0
     - 259.3 / 258.5
   * - Idle after which the parked margin falls to 100 mV (ms)
     - 1.64
     - 1.86
     - 2.07
   * - Wire level with the hold released (VDD), data / clock
     - 0.999 / 0.999
     - 0.999 / 0.999
     - 0.999 / 0.999

These figures are from ``signoff sim`` with the extracted ``sc_driver`` and the
schematics of the other blocks, with ``wire_hold``'s divider at 0.30 VDD. The
fast_hot_high crossing is the fast corner at 125 C.

The ``idle`` bench then showed that a held level that far under the running
low level loses the first clock edges after idle (design notes, Idle), and
the divider now holds 0.40 VDD. With it the held levels sit just under the
running low level at two crossings and over it at the third, where both
held-level rows miss (``crossed_held_level`` in ``signoff/pending``):

.. list-table::
   :header-rows: 1

   * - ``held_levels``, divider at 0.40 VDD, commit 37991e5
     - fast_hot
     - fast_hot_high
     - fast_hot_rc_high
   * - Data / clock wire held (VDD)
     - 0.435 / 0.433
     - 0.438 / 0.436
     - 0.448 / 0.446
   * - Held minus the clock's running low level, data / clock (mV)
     - -23.7 / -26.8
     - -23.5 / -27.2
     - +31.3 / +26.7
   * - Parked margin after 10 us (mV)
     - 124.1
     - 136.3
     - 113.3

The fast_hot_high column is from a run of the fast corner, which the bench
takes to 125 C. The other two are from ``signoff sim
benches/crossed/crossed.toml held_levels`` on 2026-12-21.

With the two-stage receiver of commit f2c367a, whose hold and settle switches
are low-threshold devices, the held levels are the same within 0.2 mV, the
first coupling node takes about 27 pA at its parked level, and its parked
margin after 10 us is 125.6, 137.7 and 114.5 mV at the three crossings
(``signoff sim`` on 2026-12-23). The bench does not bound the second coupling
node, which parks over the replica's level (``held_second_node`` in
``signoff/pending``); the ``idle`` bench reads it 383 mV over at the end of
10 us at slow.

The leakage comes from the driver. With the driver's pad pin moved off the
wire the data wire sat 0.1 mV from the divider's level, and with both pads'
clamps moved off it nothing changed (the earlier DC deck, commit 39be28e). The
stopped driver leaves the up pass switch off with its line pre-charged to VDD,
against a smaller line pre-charge switch to ground on the down side, and at
fast process and 125 C the difference is about 1 uA, a thousand times the
figure that the hold divider was sized for. It lifts the held levels from the
divider's 0.30 VDD to 0.345 to 0.365 VDD. With the divider at 0.30 VDD the hold kept both wires 127 to 191 mV under the
clock wire's running low level. With it at 0.40 VDD the same leakage lifts the
wires by 0.035 to 0.048 VDD, over the running low level at fast_hot_rc_high.
Without the hold a wire reaches VDD, and at 0.6 mV/ns it moves 200 mV in about
0.3 us, so the hold must be asserted from the stop onwards.

The coupling node takes about 16 pA at its parked level, 60 times under the
plan's 1 nA, and loses 1 mV of its margin in 10 us. Scratch runs of the
receiver alone at the fast corner and 125 C, with the node held at 0.7 V and
one switch half taken out at a time, put about 20 and 35 pA into it through
the PMOS halves of the hold and settle switches and take about 14 and 25 pA
out through their NMOS halves. Left alone the node settles where these
balance, at about 1.5 V, which is 440 to 540 mV over the trip point, so an
idle longer than about 1.6 ms at fast process and 125 C leaves less than
100 mV of parked margin.

At ``slow_cold`` the first driver left the clock wire 582 mV under VDD/2, with
its low level (0.11 V) under the held level. The driver of commit 7ca4bc6
keeps the running clock wire's low level at 0.38 VDD or more at every
crossing, over the held level.
