Articl slice datasheet
======================

Articl is one wire of a 16-bit source-synchronous bus between two dies on a
silicon interposer. It carries 1 Gb/s NRZ over a 5 mm wire from a
switched-capacitor driver to a half-rate receiver, with a 1 GHz clock
forwarded on a matched wire through a copy of the driver. The SystemVerilog
logic trains the 16 lanes on a NumPy model of the bus, and the transistor
lane runs with the PI and pre-charge codes that the logic found for lane 7.

The driver, ``sc_driver``, is drawn, and every bench of
``signoff/articl.toml`` simulates its extracted netlist (capacitance only)
with every other block as a schematic. Figures marked extracted come from
such runs. Figures marked schematic come from ngspice with the kit's
continuous models, junction areas and estimated wire loads, the driver's
taken from ``circuits/sc_driver_wires.spice``. Figures marked model come
from the NumPy model, whose blocks are characterised by short runs of the
same netlists at the same corner. Unless a row says otherwise, every figure
is from the sign-off run of CI on a clean clone on 2026-12-21 at commit
c4386ad (``signoff run signoff/articl.toml``, started 09:17 UTC). The same CI
run passed ``signoff run signoff/sc_driver.toml``, whose figures in the
section Driver layout it repeats. A later CI run at 3950a7a gave every
figure of the README's results table unchanged, and its run time and memory
are given under Sign-off run.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
   * - typical
     - tt
     - 1.80 V
     - 25 C
   * - slow
     - ss, resistors and capacitors high
     - 1.71 V
     - 125 C
   * - fast
     - ff, resistors and capacitors low
     - 1.89 V
     - -40 C

Lane on transistors
-------------------

The lane's PRBS7 block is split over two transistor runs on two cores. Each
run opens with 48 bits of 1010, and the later one repeats 8 bits of history
unchecked. Together they compare 127 bits of PRBS7 (x^7 + x^6 + 1), and the
first run closes with 40 bits of 1010. The two runs simulate 292 bits in
all. Each neighbour of the data wire is its own pair of ``tx_predriver`` and
an ``sc_driver`` with pads at both ends, fed with PRBS9 and PRBS11 through
kit buffers. Eye and mean are taken
over the checked bits only. A run this short shows no low error rate, and
ngspice's devices add no noise in a transient.

The wires start settled: ``wire_hold`` holds them at their low level until the
clock starts, and ``settle`` opens 40 ns into the run, when the clock wire has
reached its level.

.. list-table::
   :header-rows: 1

   * - Figure (``lane``, extracted driver, two-stage receiver, CI run at fc1d3a2)
     - Typical
     - Slow
     - Fast
     - Limit
   * - PRBS7 bit errors
     - 0 of 127
     - 0 of 127
     - 0 of 127
     - 0
   * - Codes from training: data PI, edge PI, pre-charge (over the scanned
       codes 7 to 15 the pre-charge code moves the model's eye by at most
       0.016 UI and 4 mV, see Model)
     - 50, 2, 7
     - 60, 13, 7
     - 60, 13, 11
     -
   * - Model's skew less drift of lane 7 at the end of training
     - -1.383 UI
     - -1.102 UI
     - -1.461 UI
     -
   * - Codes in the lane: data PI, edge PI
     - 6, 22
     - 25, 42
     - 13, 30
     -
   * - Far-end mean minus VDD/2, PRBS7 / 1010
     - +18.4 / +12.6 mV
     - +14.5 / +11.9 mV
     - +29.1 / +25.0 mV
     - within 40 mV
   * - Last 16 preamble bits minus the closing 1010
     - -2.3 mV
     - -3.5 mV
     - -1.8 mV
     - within 10 mV
   * - Inner eye at the RX pad, height and width at VDD/2
     - 285.4 mV, 0.89 UI
     - 274.8 mV, 0.79 UI
     - 278.0 mV, 0.90 UI
     - 200 mV, 0.55 UI at slow
   * - Inner eye of the first / last 64 checked bits
     - 289.2 / 294.3 mV
     - 296.4 / 281.4 mV
     - 285.7 / 283.1 mV
     - within 5 mV
   * - Near-end swing of the main tap, post tap static
     - 431 mV
     - 477 mV
     - 418 mV
     - 400 mV target
   * - Sampling offset from the pad-eye centre, lane / model
     - +0.044 / +0.016 UI
     - -0.034 / -0.053 UI
     - -0.003 / -0.035 UI
     - within 0.05 UI of each other
   * - Model eye height on the same bits, against the lane
     - 281 mV, -1.4%
     - 275 mV, +0.1%
     - 275 mV, -1.2%
     - within 20%
   * - CPU seconds of the lane bench / a simulated bit, PRBS runs
     - 1631 / 3.16
     - 1535 / 2.90
     - 2029 / 3.98
     -

The table below sets the same lane on the schematic driver, with its
estimated wire loads, beside the extracted driver. The schematic figures are
from ``signoff sim signoff/articl.toml lane --schematic`` at the three
corners on 2026-12-20 at commit 9bb0169, whose benches and circuits equal
those of 892b0ab. The extracted figures beside them are from the
sign-off run at 892b0ab, which held the wires at 0.30 VDD until the clock
started. The first driver's figures, with the neighbours driven as
PWL sources, are those of the sign-off run at ef42fbb.

.. list-table::
   :header-rows: 1

   * - ``lane``
     - Typical
     - Slow
     - Fast
   * - Pad eye, first driver (schematic)
     - 290 mV, 0.86 UI
     - 275 mV, 0.77 UI
     - 278 mV, 0.87 UI
   * - Pad eye, schematic / extracted
     - 286.5 / 284.7 mV, 0.90 / 0.90 UI
     - 286.0 / 273.8 mV, 0.83 / 0.80 UI
     - 279.5 / 277.4 mV, 0.92 / 0.90 UI
   * - Far-end mean PRBS7, schematic / extracted
     - +16.5 / +18.2 mV
     - +11.3 / +14.0 mV
     - +26.8 / +29.0 mV
   * - Far-end mean 1010, schematic / extracted
     - +10.2 / +11.4 mV
     - +6.7 / +9.7 mV
     - +22.7 / +24.3 mV
   * - Near-end swing, schematic / extracted
     - 445 / 431 mV
     - 496 / 478 mV
     - 416 / 417 mV
   * - Slice energy, schematic / extracted
     - 10.45 / 11.29 pJ/b
     - 9.87 / 10.57 pJ/b
     - 11.05 / 11.99 pJ/b
   * - Data ``sc_driver``, schematic / extracted
     - 1.18 / 1.35 pJ/b
     - 1.18 / 1.33 pJ/b
     - 1.19 / 1.37 pJ/b
   * - Clock ``sc_driver`` copy, schematic / extracted
     - 4.07 / 4.57 pJ/b
     - 3.85 / 4.26 pJ/b
     - 4.20 / 4.78 pJ/b
   * - Inner eye, first minus last 64 bits, schematic / extracted
     - -7.2 / -5.3 mV
     - +4.6 / +15.3 mV
     - +3.0 / +2.1 mV
   * - Bit errors, schematic / extracted
     - 0 / 0 of 127
     - 0 / 0 of 127
     - 0 / 0 of 127

The drawn driver costs 12 mV of pad eye at slow and about 2 mV at typical
and fast, and 0.7 to 0.9 pJ/b of slice energy, over half of it in the clock
copy. Its lines, pad and gate nets carry four to five times the estimated
wiring. It lifts the far-end means by 1.2 to 3.0 mV.

The logic trains on a model whose clock drifts by 1 UI in 100 us and whose
bus gives every lane a random skew, and the code is taken where skew and
drift have left it when training ends. The transistor lane has neither, so
it takes both trained codes less that shift, looked up in the PI table of
the corner. The pad eye is folded on the middle of its open region, and the
model takes its reference centre the same way from its own waveform over the
lane's bits.

Half-speed lane
---------------

In half-speed mode the TX is fed 500 MHz, the forwarded clock runs at
500 MHz, both PIs switch in their ``half_speed`` load, and the word clocks
run at 62.5 MHz. The ``lane_half`` bench characterises the model in that mode
(the launch run and pre-charge sweep at a 2 ns UI, the PI table at 250 MHz
behind the real clock wire, receiver and divider), trains the logic on it
with ``half_speed`` set, and runs the transistor lane at typical with the
codes found. Its 127 checked bits are split over two runs side by side,
each opening with 48 bits of 1010.

.. list-table::
   :header-rows: 1

   * - Figure (``lane_half``, typical, extracted driver, CI run at fc1d3a2)
     - 0.5 Gb/s
     - Limit
   * - PRBS7 bit errors
     - 0 of 127
     - 0
   * - Codes from training: data PI, edge PI, pre-charge
     - 55, 6, 9
     -
   * - Codes in the lane: data PI, edge PI
     - 21, 36
     -
   * - Inner eye at the RX pad, height and width at VDD/2
     - 279.8 mV, 0.95 UI
     -
   * - Far-end mean minus VDD/2, PRBS7
     - +25.4 mV
     -
   * - Sampling offset from the pad-eye centre, lane / model
     - +0.021 / +0.011 UI
     -
   * - Slice energy
     - 12.54 pJ/b
     -
   * - CPU seconds / a simulated bit
     - 1815 / 4.83 (two runs of 616 and 600 CPU s)
     -

The logic enters idle to set ``half_speed`` before it trains. The
half-speed characterisation leaves out the slicer's resolve time, the near-end
swing run and the energy model. In training, the specified drift of 0.01 UI
a microsecond acts on the 2 ns UI, twice the physical drift, and the 0.015 UI
of random jitter stays a fraction of the 2 ns UI, so both err on the safe
side. The mode is changed only in idle, and no run changes it through idle.

Energy by block
---------------

Each block has its own supply in the lane, and the energy is taken over the
whole words of the checked PRBS7 block at the TX launch. The bench sources,
the neighbours and the kit flops standing in for the RTL are left out. The
energy model (``model/energy.py``) builds the same figure from short block
runs at the corner and the pattern's activity, never from the lane.

.. list-table::
   :header-rows: 1

   * - Block (pJ/b, extracted driver)
     - Typical
     - Slow
     - Typical, 0.5 Gb/s
     - Plan at typical
   * - ``tx_clock_gate``, ``tx_clock_divider``, ``tx_retimer``, ``tx_serializer`` x2 (CI run at 4433961)
     - 0.160 + 0.184 + 0.097 + 0.099 = 0.54
     - 0.147 + 0.171 + 0.090 + 0.093 = 0.50
     - 0.160 + 0.184 + 0.096 + 0.101 = 0.54
     - 0.5
   * - ``tx_predriver`` (main, post) and ``sc_driver``
     - 0.591 + 1.347 = 1.94
     - 0.553 + 1.331 = 1.88
     - 0.611 + 1.398 = 2.01
     - 1.5
   * - Forwarded clock: ``tx_predriver`` and ``sc_driver`` copy
     - 1.305 + 4.572 = 5.88
     - 1.207 + 4.258 = 5.46
     - 1.307 + 4.760 = 6.07
     - 3.9
   * - ``rx_clock_receiver`` (two stages) and ``rx_clock_divider`` (CI run at fc1d3a2)
     - 0.310 + 0.443 = 0.75
     - 0.226 + 0.414 = 0.64
     - 0.543 + 0.444 = 0.99
     - 0.7
   * - ``phase_interpolator`` x2, low-threshold comparators (CI run at ba5dd84)
     - 1.96
     - 1.77
     - 2.44
     - 1.0
   * - ``slicer`` x4, ``reference_divider``, ``rx_demux`` x2
     - 0.274 + 0.018 + 0.188 = 0.48
     - 0.262 + 0.014 + 0.172 = 0.45
     - 0.275 + 0.037 + 0.187 = 0.50
     - 0.5
   * - ``pad_esd`` x4, ``wire_hold`` x2
     - 0.00
     - 0.00
     - 0.00
     -
   * - Slice, lane (CI run at fc1d3a2)
     - 11.54
     - 10.72
     - 12.54
     - 8.1
   * - Slice, energy model (CI run at fc1d3a2)
     - 11.52 (-0.2%)
     - 10.70 (-0.2%)
     -
     -
   * - Bus of 16 wires sharing one clock path, energy model, a wire (CI run at fc1d3a2)
     - 5.15
     - 4.83
     -
     - about 4

The specification's 15 pJ/b is met at typical, and the stretch 8 pJ/b is
missed by 3.54 pJ/b (CI run at fc1d3a2). At 0.5 Gb/s the slice takes 12.54 pJ/b (``lane_half``,
typical). The two-stage clock receiver takes 0.31 pJ/b at typical against
0.16 pJ/b for the single-stage one (11.39 pJ/b for the slice at ba5dd84),
because its two low-threshold amplifiers and their replica each draw their
bias current at the trip point; with the divider it is 0.05 pJ/b over the
plan's 0.7. The switched energy a bit stays
about the same, because every clock halves with the bit rate, while the PIs'
self-biased comparators, the clock receiver and the reference divider cost
twice as much a bit. The first driver gave 9.22 pJ/b at typical in the
sign-off run at ef42fbb. Its line pre-charge timing and wider switches add
about 1.2 pJ/b on the schematic (10.45 pJ/b, run above), most of it in the
clock copy, which switches every nanosecond, and the drawn wiring adds
0.84 pJ/b more. The PIs take 1.96 pJ/b at typical (1.88 before their
comparators took low-threshold devices). On the bus the clock
gate, clock predriver and driver copy, clock pads, receiver and RX divider
are shared, as in the plan's budget. The buffers that would carry the
receive clocks to 16 lanes are not designed and are left out of the bus
figure. The neighbours' drivers sit on the bench supply and are not counted.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - Typical
     - Slow
     - Fast
     - Limit
   * - Clock receiver duty cycle, worst of 150 and 600 mVpp, mean VDD/2 and +/-150 mV (``clock_receiver``, two-stage receiver of f2c367a, ``signoff sim`` on 2026-12-23)
     - 48.7%
     - 51.8%
     - 48.1%
     - 45 to 55%
   * - Clock receiver, power-on to duty cycle within 50 +/- 5%, settle opened at 5 ns
     - 51.0 ns
     - 66.0 ns
     - 38.9 ns
     -
   * - Clock receiver output edges over 1.5 us with hold high, wire at rest
     - 0
     - 0
     - 0
     - 0
   * - Parked margins of the first coupling node under and the second over the replica's level / drifts
     - 136 / 356 mV, 0.12 / -0.16 mV/us
     - 133 / 377 mV, -0.02 / -0.12 mV/us
     - 136 / 332 mV, 0.12 / -0.19 mV/us
     - 100 mV after 10 us
   * - Shift of the first output edge after 1.5 us at rest against the steady delay
     - 3.3 ps
     - 23.5 ps
     - -0.1 ps
     -
   * - PI smallest / largest step at 500 MHz (``pi``, CI run at ba5dd84)
     - 18.4 / 39.7 ps
     - 18.2 / 46.5 ps
     - 20.1 / 37.0 ps
     - above 0, at most 62.5 ps
   * - PI smallest / largest step at 250 MHz, ``half_speed``
     - 47.2 / 73.3 ps
     - 19.5 / 106.6 ps
     - 41.9 / 92.5 ps
     - above 0, at most 125 ps
   * - PI smallest / largest step at typical transistors, 1.71 V and
       -40 C, 500 / 250 MHz
     - 19.6 / 39.4 ps, 46.4 / 77.1 ps
     -
     -
     - as above
   * - PI output displacement after a one-code step
     - 65.1 ps
     - 315.2 ps
     - 340.1 ps
     - 62.5 ps
   * - Slicer resolve for 20 mV (``slicer``)
     -
     - 347 ps
     -
     - 400 ps at slow
   * - Slicer offset, 30 mismatch samples (``slicer_offset``)
     - mean +0.6 mV, sigma 10.5 mV, 3 sigma -30.8 to +31.9 mV
     -
     -
     - within 40 mV
   * - Demux setup / hold margin, 5 to 300 mV (``demux``)
     - 743 / 506 ps
     - 663 / 385 ps
     - 688 / 601 ps
     - 200 ps

Each interpolator output is squared by a self-biased complementary
comparator of low-threshold devices, whose stack of a tail and an input
device of each kind swings rail to rail at 1.71 V and -40 C. Its step rows
also hold at the twelve crossings of tt, ss and ff with 1.71 and 1.89 V and
-40 and 125 C and at the four crossings of resistors and capacitors against
transistors (``doc/crossed_corners.rst``, schematic).

Idle
----

In idle the logic asserts ``hold`` while the clock runs, sends three zero
fill words, stops the clock low at the gate and enables ``wire_hold``. On exit
the clock restarts, two keystream fill words go out before data, and
``hold`` is released 100 ns after the restart. The ``idle`` bench runs this
sequence on the forwarded-clock path alone: the kit clock buffer, the clock
gate and TX divider, the clock predriver and driver copy, pads, the channel,
the clock receiver, the RX divider and one PI at code 0. Each PI output is
loaded with 12 fF, which put its edges within 1 ps of the real slicers and
demultiplexer in a 60 ns run at typical, and each divider phase with 10 fF
for the second PI. The quiet span is 10 us, and the 1 GHz source pauses
through it so that the solver can take long steps.

.. list-table::
   :header-rows: 1

   * - Figure (``idle``, extracted driver, two-stage receiver, CI run at fc1d3a2)
     - Typical
     - Slow
     - Fast
     - Limit
   * - Shift of the PI edges over the first data word against an unbroken clock
     - -1.9 ps
     - +14.9 ps
     - -2.8 ps
     - within 50 ps
   * - Divider edges lost / added against the 192 gate pulses
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0
   * - Receiver's parked margins at the end of idle, first node under and second over the replica's level
     - 163.8 / 397.7 mV
     - 145.8 / 383.1 mV
     - 195.4 / 434.9 mV
     - at least 100 mV
   * - Receiver duty cycle, worst of the first eight cycles after exit
     - 53.04%
     - 57.93%
     - 57.11%
     - 45 to 55%
   * - Receiver duty cycle before the stop
     - 49.14%
     - 51.04%
     - 49.14%
     -
   * - CPU seconds
     - 133
     - 111
     - 187
     -

With the single-stage receiver (CI run at 4433961) the exit duty cycle read
52.16, 44.87 and 58.47%, the parked margin 165.9, 144.4 and 201.9 mV and the
phase shift +1.7, -3.8 and +1.7 ps at typical, slow and fast.

The exit duty cycle misses at slow and fast. ``hold`` keeps both coupling
nodes' charge through the idle, and for about 10 ns after the restart the
clock wire's mean differs from its mean before the stop, which both receiver
stages pass into duty cycle. The two-stage receiver did not mend it (table
above); at slow only the first cycle is off (57.9%, then 52.5 and 51.0%), and
at fast the cycles decay from 57.1 to 51.8% over the eight. The phase
of the first data word is not disturbed, because the wire has settled by then.

``idle`` comes from the ``cfg_clk`` domain at any phase of the 1 GHz clock.
``tx_clock_gate`` takes it up in two flops on the falling edge of ``clk_in``,
the second flop's slave being the enable latch, which is open while
``clk_in`` is low. The clock therefore stops and restarts low between whole
pulses, and an idle edge in the low half of period n first holds back or
passes pulse n + 3. The ``clock_gate`` bench drives 100 copies of the gate,
each from its own kit ``clkbuf_16`` on a 1 GHz source with 50 ps edges, with
``idle`` through a kit ``buf_2`` and ``clk_out`` loading a TX divider and the
clock predriver. Copy k raises and later drops ``idle`` k x 10 ps after a
source edge, so entry and exit each cover the period in 10 ps steps.

.. list-table::
   :header-rows: 1

   * - Figure (``clock_gate``, schematic, CI run at 4433961)
     - Typical
     - Slow
     - Fast
     - Limit
   * - Runt pulses at ``clk_out`` (over 10 % of VDD, under 90 %)
     - 0
     - 0
     - 0
     - 0
   * - Narrowest ``clk_out`` pulse at VDD/2
     - 0.524 ns
     - 0.516 ns
     - 0.530 ns
     - at least 0.4 ns
   * - TX divider edges lost / added against the ``clk_out`` pulses
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Copies not stopped 4 periods after idle / not restarted 4 periods after
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - CPU seconds
     - 437
     - 387
     - 657
     -

The same bench meets every row at tt, ss and ff with 1.71 and 1.89 V and -40
and 125 C (``doc/crossed_corners.rst``).

The held levels come from a DC analysis (``held_levels``) at fast process
with the bench's own 125 C, the corner where leakage into the held wires is
largest. The clock wire's running low level comes from a 40 ns transient of
the clock's predriver, driver copy and wire at the same corner and
temperature.

.. list-table::
   :header-rows: 1

   * - Figure (``held_levels``, fast process, 125 C, extracted driver)
     - Fast
     - Limit
   * - Clock wire's running low level
     - 0.450 VDD (851 mV)
     -
   * - Data / clock wire held by ``wire_hold``
     - 0.438 / 0.436 VDD
     -
   * - Held level minus the running low level, data / clock
     - -23.5 / -27.2 mV
     - at most 0 mV
   * - Current into each hold, data / clock
     - 956 / 905 nA
     -
   * - Parked margin of the coupling node after 10 us on the held wire
     - 136.3 mV
     - at least 100 mV

The stopped driver leaks about 1.2 uA into each wire through its up pass
switch, which lifts the held level by about 0.035 VDD over the divider's
0.40 VDD.

Model
-----

The model takes the pulse responses of the main tap and of each neighbour at
the RX pad from a least-squares fit to a transistor launch run at the corner,
with the extracted driver, each neighbour driven by its own driver, and the
four slicers, the reference divider and the clock receiver on the wires,
the PI table from a sweep through the real clock driver copy, wire,
receiver and divider 96 ns after ``settle`` opens (codes 0 to 31 on the
two PIs, each loaded as in the lane, and codes 32 to 63 a UI later), the slicer's systematic offset and resolve time
from the slicer bench's functions, and the loop from ``model/loop.py``. The
eye width is an estimate at a 1e-12 error ratio that assumes 0.015 UI rms
Gaussian random jitter, 40 mV of slicer offset of either sign on top of the
systematic offset, the far-end mean from the pulse fit, the PI table's INL
and twice the loop's peak dither at 1 UI per 100 us of drift, and no other
noise. The random part of the reference divider's offset (2.3 mV sigma at
typical) is not in it.

.. list-table::
   :header-rows: 1

   * - Figure (``model``, model, two-stage receiver, CI run at fc1d3a2)
     - Typical
     - Slow
     - Fast
     - Limit
   * - Neighbours' near-end swing, PRBS9 / PRBS11
     - 417 / 407 mV
     - 433 / 411 mV
     - 447 / 423 mV
     -
   * - Crosstalk at the victim's sampling phase, both neighbours
     - 35.6 mV
     - 50.9 mV
     - 29.3 mV
     -
   * - Bathtub width at 1e-12, before INL and dither
     - 0.578 UI
     - 0.406 UI
     - 0.641 UI
     -
   * - PI table steps
     - 21.6 to 37.4 ps
     - 20.3 to 40.7 ps
     - 21.4 to 36.2 ps
     -
   * - PI table INL loss / loop dither peak
     - 0.008 / 0.047 UI
     - 0.024 / 0.061 UI
     - 0.003 / 0.041 UI
     -
   * - Eye width, estimate at 1e-12
     - 0.476 UI
     - 0.260 UI
     - 0.555 UI
     - 0.15 UI at slow
   * - Eye height on the lane's pattern
     - 279 mV
     - 274 mV
     - 275 mV
     -
   * - Relock after 10 us of idle with 0.1 UI of drift, seed 1
     - 79 words
     - 21 words
     - 14 words
     - 100 words
   * - Relock over seeds 1 to 100 (``relock_after_idle`` of ``model/loop.py`` on the model corners of the ``model`` bench at 2937e1b, single-stage receiver, run outside the bench): median, draws over 100 words, largest
     - 15, 6, 202 words
     - 34, 12, 201 words
     - 14, 0, 68 words
     -
   * - Bit errors in the first word after idle
     - 0
     - 0
     - 0
     - 0
   * - CPU seconds of the model bench, block runs read from the lane's
     - 13
     - 12
     - 13
     -

Relock counts the words from the restart until the worst lane's sampling
error first re-enters the 5 to 95 % range of its locked error
(``relock_words`` in ``model/loop.py``, which the logic bench uses as well).
The logic adds 3 to the proportional shift for the first 64 non-zero votes
after idle, so the figure says when the sampling point first comes back,
not when the loop has settled. A locked lane dithers between PI code levels
1/32 UI apart, so its 5 to 95 % range can be narrower than one step; in each
draw over 100 words that range lies between two code levels after the idle
drift, and the count waits for the drift of 1 UI per 100 us to slide a level
back into it while the lane already dithers about the eye centre. With the
range widened by one PI step on each side the same 100 draws give at most
14, 36 and 14 words at typical, slow and fast (``relock_after_idle``, run
outside the bench), so the row "draws over 100 words" counts these waits,
not relocks slower than 100 words.

The plate pre-charge completes within the bit from the lowest pre-charge
codes up, so the code hardly moves the eye over the codes 7 to 15 that the
margin scan tries: in the model corner files written from the ``model``
bench run at 2937e1b (``tests/cases/model_*.json``) the eye widths at those
codes differ by at most 0.016 UI, one step of the model's width grid (at
fast, code 7 against the others), and the heights by at most 3.6 mV. The
scan chooses among nearly equal eyes, and the code does not tune the
driver's pre-emphasis for another channel or rate.

The loop model follows the word-rate logic, whose loop takes 7 words from a
word's first sample to the code that it steers, against 4 before. With it the
relock figures moved from 66, 30 and 11 words (sign-off run at 892b0ab) to
65, 25 and 14, and the eye width at slow from 0.205 to 0.213 UI.

The first driver with PWL neighbours gave eye widths of 0.430, 0.147 and
0.517 UI and crosstalk of 31.1, 58.1 and 25.5 mV (sign-off run at ef42fbb,
crosstalk from the model bench at 86436e7, which adds only that figure). The
bathtub width at slow grew by 0.07 UI and the opening by 0.06 UI with the
new driver and neighbours, and no run separates the two changes.

Logic
-----

Only the 8:4 and 4:8 stages of ``articl_logic`` work every 250 MHz cycle.
The word logic (PRBS7, scrambler, phase detector, loop, checker, word
alignment) loads on a word enable every second cycle, so every path between
its flops has two cycles. The loop is pipelined one stage a word, and a
word's first sample reaches the PI code that it steers 7 words later.

The cocotb bench closes the logic's loops around the word-accurate model in
Icarus (``logic``, 15 cases with fixed seeds, 606 CPU s in the CI run at
ba5dd84), on the three corner files that ``tb/corner_cases.py`` wrote from
the ``model`` bench run at 2937e1b. Every case passes: training at the
three corners, a dead lane and a closed eye that end in ``train_fail`` with
code 11 kept, 10 us of idle with 0.1 UI of drift (first word correct,
relock in 20 words), constant user words for 200 us under drift that
reverses, all eight word start positions, the last user word delivered
before the clock stops, a last user word equal to the exit fill word and one
equal to the lane's keystream word on entry, one and three forwarded-clock
edges dropped in idle (a correct first word and one slip counted a lane),
the loop's arithmetic and latency against the model word by word, and the
Icarus reset test (no unknown output bit). Three more cocotb cases on the
sequencer alone check that ``half_speed`` is taken only in idle, that a
change clears ``train_done``, and that a scan point dwells for 64 words at
either speed. A register read returns ``reg_rdata`` two ``cfg_clk`` edges
after the edge that samples ``reg_read``.

The flow hardens ``articl_rx_lane`` once and places it 16 times in two rows
of eight along the bottom and top die edges, facing the shared logic
(registers, sequencer, transmit lanes, exchanges, FIFOs and merge) between
them. Each lane's analog pins (lane clock, demux bits, PI codes) sit on its
outer edge, with the top's ports on the die edge straight across. The top is
timed with the lane's own slow and fast Liberty views at both speeds (the
half-speed mode doubles every clock period except ``cfg_clk`` and selects the
rising launch bank), and the lane in its own routed design, so each slack
below is the worst of them. The flow runs inside the sign-off run as the
``flow`` command bench, and the rows below are its figures.

.. list-table::
   :header-rows: 1

   * - Logic (``make cells``, synthesis with the hierarchy kept, tt_025C_1v80)
     - Before (9d075bd)
     - After (bf3a891)
   * - Receive lanes, 16
     - 40,048 cells, 5,504 flops
     - 34,089 cells, 4,080 flops
   * - Control block
     - 6,591 cells, 1,414 flops
     - 6,606 cells, 1,453 flops
   * - Exchanges, 18
     - 5,270 cells, 2,644 flops
     - 2,084 cells, 1,042 flops
   * - Word FIFOs, 16
     - 4,688 cells, 1,872 flops
     - 4,721 cells, 1,872 flops
   * - Transmit lanes, 16
     - 1,590 cells, 352 flops
     - 1,718 cells, 416 flops
   * - Shared lane controls held once
     -
     - 1,265 cells, 603 flops
   * - Merge, transmit control, reset synchronisers
     - 1,040 cells, 241 flops
     - 1,006 cells, 241 flops
   * - Whole logic (budget about 44,000 cells and 8,600 flops)
     - 59,227 cells, 12,027 flops
     - 51,489 cells, 9,707 flops

.. list-table::
   :header-rows: 1

   * - Logic through the OpenROAD flow (``flow/bench.py``)
     - Figure
     - Limit
   * - Routed cells, top + 16 lanes
     - 65,140 (top 23,620, lane 2,595)
     -
   * - Top area and utilisation, lane area
     - 1,210,870 um2 at 50 %, lane 25,595 um2
     -
   * - Wall time on 4 threads inside the sign-off run (lane 4.8, top 22.7, timing sessions 2.2)
     - 29.9 minutes
     - about 30 minutes on 4 cores
   * - Detailed-route violations, top + lanes
     - 0
     - 0
   * - Antenna violations
     - 11
     - 0
   * - Setup slack at ss_100C_1v60 with the 5% derate (top / lane)
     - -0.23 ns (-0.23 / -0.005)
     - 0
   * - Hold slack at ss_100C_1v60 (top / lane)
     - +0.18 ns (+0.18 / +0.26)
     - 0
   * - Setup slack at ff_n40C_1v95 (top / lane)
     - +1.13 ns (+1.13 / +1.43)
     - 0
   * - Hold slack at ff_n40C_1v95 (top / lane)
     - -0.18 ns (-0.18 / +0.09)
     - 0
   * - Unconstrained end points, slew, capacitance and fanout violators
     - 0, 25, 6, 0
     - 0 each

The routed figures come from the ``flow`` bench of the CI run on a clean
clone at f45196b (logic at bf3a891, extracted parasitics, one Liberty corner
and mode a session), the first with met1 kept for the cells' hops, the lane's
status and code pins sized for 80 fF and the transmit speed net repaired
(see the design notes). At slow the worst setup paths are the half-cycle
path from ``word_strobe`` to the falling bank of the 8:4 stage of transmit
lane 11 (-0.23 ns) and lane 0's status into its word FIFO (-0.21 ns). The
hold miss at fast is ``tx_bits`` d0 of the lanes nearest the ports against
the post tap's p3 capture (-0.18 ns). The half-speed mode gives +0.12 ns of
setup at slow and +0.09 ns of hold at fast. The run at 086465c, before these
changes, gave -0.43 ns of setup at slow, 16 antenna nets and 158 slew and 3
capacitance violators in 50.8 minutes on 6 threads. The figures of the last
sign-off run are in the section Sign-off run.

Driver layout
-------------

``layout/sc_driver.py`` draws the driver with klayout.db: an NMOS row on
the ``vss`` tap rail, a PMOS row in an n-well above it, a met2 track channel
between them and the four MIMs above the PMOS row, with the pass switches
meeting under a 1.6 um met3 pad strap. Every switch over 5 um is folded into
fingers of at most 5 um, as in the schematic.

.. list-table::
   :header-rows: 1

   * - ``signoff/sc_driver.toml``, extracted
     - Typical
     - Slow
     - Fast
     - Limit
   * - DRC errors, kit's KLayout deck and Magic
     - 0
     -
     -
     - 0
   * - LVS, 52 devices and 16 ports
     - match
     -
     -
     - match
   * - Cell area / wiring capacitance
     - 3750 um2 (86.1 x 43.1 um) / 487 fF
     -
     -
     -
   * - Forwarded clock wire, far-end mean minus VDD/2 (``clock``)
     - +13.6 mV
     - +7.0 mV
     - +35.5 mV
     - within 40 mV
   * - Forwarded clock wire, far-end low level
     - 0.419 VDD
     - 0.430 VDD
     - 0.424 VDD
     - over the held level (``held_levels``)

The same bench on the schematic with its estimated loads gives +0.0, -9.5
and +21.2 mV, so the drawn wiring lifts the clock wire's mean by 14 to
17 mV. About half of that is the coupling between each line and the pad
across the pass switches' interleaved strips (design notes, Driver layout).

.. image:: sc_driver_layout.png

Channel
-------

The channel is three coupled 5 mm wires, each 25 RLGC sections with skin and
dielectric branches: 155 ohm/mm at 25 C with copper's temperature
coefficient, 0.18 pF/mm to ground, 0.01 pF/mm to each neighbour and
0.4 nH/mm. Each end carries a 96 fF bump and the ``pad_esd`` block (about
55 fF at VDD/2), 150 fF in all. From an ideal source into the open end of the
middle wire, with the neighbours terminated as in the lane, the loss at
500 MHz is 3.18 dB at typical (``channel`` bench, schematic). A scikit-rf
vector fit with 10 poles, the 46.9 ps delay taken out and a matched T line
behind each transfer term, gives a pulse within 0.04% of the ladder's peak,
and the ladder's pulse is within 0.24% of an FFT of its S21.

Bits simulated
--------------

Every transistor run that carries data, at each corner that runs it. A run
this short proves no low error rate, and ngspice's devices add no noise in a
transient.

.. list-table::
   :header-rows: 1

   * - Bench and run
     - Corners
     - Bits simulated a run
     - Bits checked
   * - ``lane``, PRBS runs ``prbs0`` and ``prbs1``
     - typical, slow, fast
     - 144 and 148 (48 of 1010 each, 8 repeated)
     - 127 together
   * - ``lane``, launch run with the post tap static
     - typical, slow, fast
     - 112 (48 of 1010, then PRBS7)
     - none (near-end swing)
   * - ``lane`` and ``model``, launch run for the pulse fit
     - typical, slow, fast
     - 144 (48 of 1010, 96 of PRBS7)
     - none (model fit and pad eye)
   * - ``lane`` and ``model``, pre-charge code sweep
     - typical, slow, fast
     - 128 of 1010, 24 at each scanned code
     - none
   * - ``lane``, energy block runs of the TX
     - typical, slow, fast
     - 60 (patterns 10, 1100, 11110000)
     - none
   * - ``lane_half``, PRBS runs at 0.5 Gb/s
     - typical
     - 124 and 128 (48 of 1010 each, 8 repeated in the later one)
     - 127 together
   * - ``lane_half``, launch run and pre-charge sweep at 0.5 Gb/s
     - typical
     - 144 and 128
     - none

The ``lane`` bench runs its model's characterisation itself, so its launch
and sweep runs repeat those of the ``model`` bench at the same corner. The
``idle``, ``pi``, ``clock_receiver`` and ``held_levels`` benches carry no
data wire.

Sign-off run
------------

Every simulation that a bench starts holds one of a fixed number of
machine-wide run slots, 8 on a machine of 24 GB and 8 cores, of 2.0 GB each,
over the largest run's peak (a lane PRBS run, 1.98 GB here). The short benches' runs take
free slots first, then the lane benches' runs, and ``pi``, ``model`` and
``logic`` keep a quarter of the slots while the lanes wait. The ``flow``
bench holds 4 slots for its 4 threads from its first step to its last timing
session. A deck that two benches build alike is simulated once, keyed by its
content; in this run the ``model`` bench still ran its own three decks a
corner, because the netlist of each bench names its bench in its first line,
and the key now leaves comment lines out. The figures below are from the CI
run on a clean clone at f45196b (started 01:54 UTC on 2026-12-22, 8 cores).
It took 43.1 minutes in all: 38.3 for the slice's rows with the flow, 4.1
for its three faults, under a minute for the driver's configuration and the
rest for the unit tests and set-up. The machine's used memory peaked at
12.3 GB of 24.7 GB, and no run was ended. The next CI run, at 021291b with
the key that leaves comment lines out, took 43.4 minutes: there the
``model`` bench read its block runs from the lane's and took 12 to 16 CPU s
a corner, the flow took 34.0 minutes on the same figures, and used memory
peaked at 17.0 GB with no run ended.
The CI run at ba5dd84 on 2026-12-23, with the ``clock_gate`` bench and a
``pi`` run at typical transistors, 1.71 V and -40 C (365 CPU s) added since,
took 48.8 minutes, 44.0 of them for the slice's rows with the flow. The CI
run at fc1d3a2 on 2026-12-23, with the two-stage clock receiver and its row
at slow transistors, 1.71 V and -40 C, took 50.0 minutes, 43.9 of them for the
slice's rows with the flow and 5.4 for the three faults; there the lane bench
took 1631, 1535 and 2029 CPU s (3.16, 2.90 and 3.98 a PRBS bit) with a peak of
2.0 GB, ``clock_receiver`` 109, 96 and 98 CPU s and 102 at the added corner,
and ``idle`` 133, 111 and 187.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU s, typical / slow / fast
     - Peak of one run
     - Wall s from start to end, slot waits included
   * - ``lane``
     - 1196 / 1195 / 1525 (2.16 / 2.01 / 2.56 a PRBS bit)
     - 1.98 GB
     - 2118 / 2299 / 2214
   * - ``lane_half``
     - 1367 (3.32 a PRBS bit)
     - 1.97 GB
     - 1731
   * - ``flow``, 4 threads
     - not counted by the bench
     - 2.5 GB (detailed routing)
     - 1794 (lane 290, top 1364, timing sessions 134)
   * - ``model``
     - 298 / 317 / 384
     - 1.06 GB
     - 753 / 756 / 656
   * - ``pi``
     - 365 / 381 / 498
     - 452 MB
     - 537 / 380 / 393
   * - ``idle``
     - 135 / 113 / 177
     - 472 MB
     - 136 / 118 / 227
   * - ``tx_path``
     - 187 / 187 / 161
     - 612 MB
     - 204 / 227 / 207
   * - ``demux``
     - 142 / 127 / 99
     - 560 MB
     - 230 / 245 / 116
   * - ``clock_receiver``
     - 61 / 58 / 65
     - 99 MB
     - 58 / 54 / 48
   * - ``logic``
     - 581
     - 87 MB
     - 589
   * - ``slicer_offset``, 30 samples
     - 195 in all
     - 207 MB
     - 30 samples one after another
   * - ``slicer``, ``held_levels``, ``channel``
     - 10 (slow), 15 (fast), 1 (typical)
     - 490 MB
     - 13, 32, 6
   * - faults ``logic_swapped_vote``, ``clock_replica_ratio``, ``post_cap_main_size``
     - 644, 68 / 64 / 68, 316 (``model`` at slow)
     - 1.06 GB
     - 245 for the three side by side

The lane's longest chain at fast is its model's clock-path sweep (216 CPU
s), the training and the two PRBS runs side by side (366 and 380 CPU s).
CPU seconds of one commit vary by up to 1.7 times between machines of this
kind, with the host's load: the same lane deck at typical took 582 CPU s in
the run at 64b2abb and 316 here.

Plots
-----

Every plot but the layout is made by ``doc/plots.py``: the bathtub, the
training trace and the PI steps from the folders of the CI run at ba5dd84,
and the channel loss and the two lane eyes from the sign-off run at
37991e5. The eyes were not drawn again, because ``doc/plots.py`` stops on
the ba5dd84 lane folders, whose runs keep no stand-in clock and data
vectors to time the eye by. The layout is rendered by
``layout/sc_driver.py``.

.. image:: channel_loss.png

.. image:: lane_eye_typical.png

.. image:: lane_eye_slow.png

.. image:: model_bathtub_slow.png

.. image:: training_trace.png

.. image:: pi_steps.png
