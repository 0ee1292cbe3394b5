Articl slice datasheet
======================

Articl is one wire of a 16-bit source-synchronous bus between two dies on a
silicon interposer. It carries 1 Gb/s NRZ over a 5 mm wire from a
switched-capacitor driver to a half-rate receiver, with a 1 GHz clock
forwarded on a matched wire through a copy of the driver. The SystemVerilog
logic trains the 16 lanes on a NumPy model of the bus, and the transistor
lane runs with the PI and pre-charge codes that the logic found for lane 7.

Figures marked schematic come from ngspice with the kit's continuous models,
junction areas and estimated wire loads. Figures marked model come from the
NumPy model, whose blocks are characterised by short schematic runs at the
same corner. No block is drawn yet, so no figure comes from an extracted
layout. Unless a row says otherwise, every figure is from the sign-off run of
CI on a clean clone on 2026-12-20 at commit ef42fbb
(``signoff run signoff/articl.toml``).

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
unchecked. Together they compare 127 bits of PRBS7 (x^7 + x^6 + 1) with both
neighbours driven by other PRBS7 streams, and the first run closes with 40
bits of 1010. The two runs simulate 372 bits in all. Eye and mean are taken
over the checked bits only. A run this short shows no low error rate, and
ngspice's devices add no noise in a transient.

The wires start settled: ``wire_hold`` holds them at their low level until the
clock starts, and ``settle`` opens 40 ns into the run, when the clock wire has
reached its level.

.. list-table::
   :header-rows: 1

   * - Figure (``lane``, schematic)
     - Typical
     - Slow
     - Fast
     - Limit
   * - PRBS7 bit errors
     - 0 of 127
     - 0 of 127
     - 0 of 127
     - 0
   * - Codes from training: data PI, edge PI, pre-charge
     - 45, 63, 11
     - 59, 12, 7
     - 60, 12, 11
     -
   * - Model's skew less drift of lane 7 at the end of training
     - -1.363 UI
     - -1.025 UI
     - -1.481 UI
     -
   * - Codes in the lane: data PI, edge PI
     - 2, 20
     - 26, 43
     - 13, 29
     -
   * - Far-end mean minus VDD/2, PRBS7 / 1010
     - +18.9 / +15.8 mV
     - +14.8 / +15.4 mV
     - +30.2 / +28.7 mV
     - within 40 mV
   * - Last 16 preamble bits minus the closing 1010
     - -5.4 mV
     - -6.6 mV
     - -4.1 mV
     - within 10 mV
   * - Inner eye at the RX pad, height and width at VDD/2
     - 290 mV, 0.86 UI
     - 275 mV, 0.77 UI
     - 278 mV, 0.87 UI
     - 200 mV, 0.55 UI at slow, extracted driver
   * - Inner eye of the first / last 64 checked bits
     - 313 / 290 mV
     - 321 / 275 mV
     - 286 / 282 mV
     - within 5 mV
   * - Near-end swing of the main tap, post tap static
     - 434 mV
     - 486 mV
     - 403 mV
     - 400 mV target
   * - Sampling offset from the pad-eye centre, lane / model
     - -0.026 / -0.042 UI
     - -0.041 / -0.041 UI
     - +0.038 / +0.018 UI
     - within 0.05 UI of each other
   * - Model eye height on the same bits, against the lane
     - 287 mV, -1.0%
     - 276 mV, +0.4%
     - 275 mV, -1.1%
     - within 20%
   * - CPU seconds a simulated bit, PRBS runs
     - 2.81
     - 3.07
     - 3.70
     -

The pad-eye rows are held to the schematic driver until the driver is drawn
and extracted, which the specification requires for them.

The logic trains on a model whose clock drifts by 1 UI in 100 us and whose
bus gives every lane a random skew, and the code is taken where skew and
drift have left it when training ends. The transistor lane has neither, so
it takes both trained codes less that shift, looked up in the PI table of
the corner. The pad eye is folded on the middle of its open region, and the
model takes its reference centre the same way from its own waveform over the
lane's bits.

Energy by block
---------------

Each block has its own supply in the lane, and the energy is taken over the
whole words of the checked PRBS7 block at the TX launch. The bench sources,
the neighbours and the kit flops standing in for the RTL are left out. The
energy model (``model/energy.py``) builds the same figure from short block
runs at the corner and the pattern's activity, never from the lane.

.. list-table::
   :header-rows: 1

   * - Block (pJ/b, schematic)
     - Typical
     - Slow
     - Plan at typical
   * - ``tx_clock_gate``, ``tx_clock_divider``, ``tx_retimer``, ``tx_serializer`` x2
     - 0.126 + 0.187 + 0.097 + 0.098 = 0.51
     - 0.116 + 0.173 + 0.090 + 0.093 = 0.47
     - 1.2
   * - ``tx_predriver`` (main, post) and ``sc_driver``
     - 0.592 + 0.925 = 1.52
     - 0.555 + 0.937 = 1.49
     - 1.3
   * - Forwarded clock: ``tx_predriver`` and ``sc_driver`` copy
     - 1.400 + 2.841 = 4.24
     - 1.283 + 2.426 = 3.71
     - 3.5
   * - ``rx_clock_receiver`` and ``rx_clock_divider``
     - 0.160 + 0.444 = 0.60
     - 0.149 + 0.414 = 0.56
     - 1.9
   * - ``phase_interpolator`` x2
     - 1.87
     - 1.74
     - 2.5
   * - ``slicer`` x4, ``reference_divider``, ``rx_demux`` x2
     - 0.275 + 0.018 + 0.187 = 0.48
     - 0.263 + 0.014 + 0.172 = 0.45
     - 0.6
   * - ``pad_esd`` x4, ``wire_hold`` x2
     - 0.00
     - 0.00
     -
   * - Slice, lane
     - 9.22
     - 8.42
     - 11.0
   * - Slice, energy model
     - 9.22 (+0.0%)
     - 8.40 (-0.3%)
     -
   * - Bus of 16 wires sharing one clock path, energy model, a wire
     - 4.56
     - 4.29
     - about 6

The specification's 15 pJ/b is met at typical, and the stretch 8 pJ/b is
missed by 1.22 pJ/b. The redesigned PIs take 1.87 pJ/b at typical, twice the
first PI. On the bus the clock gate, clock predriver and driver copy, clock
pads, receiver and RX divider are shared, as in the plan's budget. The
buffers that would carry the receive clocks to 16 lanes are not designed and
are left out of the bus figure.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - Typical
     - Slow
     - Fast
     - Limit
   * - Clock receiver duty cycle, worst of 150 and 600 mVpp, mean VDD/2 and +/-150 mV (``clock_receiver``)
     - 48.8%
     - 48.6%
     - 49.4%
     - 45 to 55%
   * - Clock receiver, power-on to duty cycle within 50 +/- 5%, settle opened at 5 ns
     - 42.9 ns
     - 53.0 ns
     - 34.8 ns
     -
   * - Clock receiver output edges over 1 us with hold high, wire at rest
     - 0
     - 0
     - 0
     - 0
   * - Parked margin of the coupling node below its trip point / drift
     - 135 mV / 0.12 mV/us
     - 134 mV / 0.19 mV/us
     - 136 mV / 0.12 mV/us
     - 100 mV after 10 us
   * - PI smallest / largest step at 500 MHz (``pi``)
     - 18.6 / 40.1 ps
     - 18.2 / 45.4 ps
     - 22.4 / 38.7 ps
     - above 0, at most 62.5 ps
   * - PI smallest / largest step at 250 MHz, ``half_speed``
     - 48.5 / 76.8 ps
     - 29.2 / 97.4 ps
     - 40.2 / 93.1 ps
     - above 0, at most 125 ps
   * - PI output displacement after a one-code step
     - 69.8 ps
     - 317.5 ps
     - 333.6 ps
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

Model
-----

The model takes the pulse responses of the main tap and of each neighbour at
the RX pad from a least-squares fit to a transistor launch run at the corner,
the PI table from a sweep through the real clock driver copy, wire,
receiver and divider after the receiver has settled (codes 0 to 31 on the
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

   * - Figure (``model``, model)
     - Typical
     - Slow
     - Fast
     - Limit
   * - Bathtub width at 1e-12, before INL and dither
     - 0.539 UI
     - 0.328 UI
     - 0.609 UI
     -
   * - PI table INL loss / loop dither peak
     - 0.011 / 0.049 UI
     - 0.043 / 0.069 UI
     - 0.005 / 0.044 UI
     -
   * - Eye width, estimate at 1e-12
     - 0.430 UI
     - 0.1471 UI
     - 0.517 UI
     - 0.15 UI at slow
   * - Eye height on the lane's pattern
     - 287 mV
     - 278 mV
     - 275 mV
     -
   * - Relock after 10 us of idle with 0.1 UI of drift
     - 12 words
     - 31 words
     - 11 words
     - 100 words
   * - Bit errors in the first word after idle
     - 0
     - 0
     - 0
     - 0

Logic
-----

The cocotb bench closes the logic's loops around the word-accurate model in
Icarus (``logic``, 14 cases with fixed seeds, 528 CPU s). Every case passes:
training at the three corners' test parameters, a dead lane and a closed eye
that end in ``train_fail`` with code 11 kept, 10 us of idle with 0.1 UI of
drift (first word correct, relock in 17 words), constant user words for
200 us under drift that reverses (25,000 words, no error), all eight word
start positions, the last user word delivered before the clock stops, a last
user word equal to the fill word, one and three forwarded-clock edges dropped
in idle (a correct first word and one slip counted a lane), the loop's
arithmetic against the model word by word, and the Icarus reset test (no
unknown output bit). Yosys maps the logic to 39,718 kit cells, 9,610 of them
flops, before any flow.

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

Plots
-----

Every plot is made by ``doc/plots.py`` from the sign-off run's folders.

.. image:: channel_loss.png

.. image:: lane_eye_typical.png

.. image:: lane_eye_slow.png

.. image:: model_bathtub_slow.png

.. image:: training_trace.png

.. image:: pi_steps.png
