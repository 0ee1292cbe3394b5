Articl slice datasheet
======================

Articl is one wire of a 16-bit source-synchronous bus between two dies on a
silicon interposer. It carries 1 Gb/s NRZ over a 5 mm wire from a
switched-capacitor driver to a half-rate receiver, with a 1 GHz clock
forwarded on a matched wire through a copy of the driver. All figures below
are from schematic simulations in ngspice with the kit's continuous models,
junction areas and estimated wire loads. No block is drawn yet, so no figure
comes from an extracted layout, and nothing here comes from the model, which
is not built yet.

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

The lane sends 48 bits of 1010, 127 bits of PRBS7 (x^7 + x^6 + 1), 9 more
PRBS7 bits and 40 bits of 1010, 224 bits in all, with both neighbours driven
by other PRBS7 streams. Only the 127 PRBS7 bits are compared, and the eye and
the mean are taken over them. A run this short shows no low error rate. Zero
errors in 127 bits is all that it shows, and ngspice's devices add no noise
in a transient.

The figures are from the sign-off run of CI on 2026-12-19 (``lane`` bench,
schematic). The lane does not run at slow, where the forwarded clock is lost
at the receiver (see the design notes).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Fast
     - Limit
   * - PRBS7 bit errors
     - 0 of 127
     - 0 of 127
     - 0
   * - Far-end mean minus VDD/2, PRBS7 / 1010
     - +19.1 / +13.1 mV
     - +30.0 / +26.4 mV
     - within 40 mV
   * - Inner eye at the RX pad, height and width at VDD/2
     - 287 mV, 0.74 UI
     - 276 mV, 0.64 UI
     - 200 mV, 0.55 UI at slow
   * - Inner eye of the first / last 64 checked bits
     - 315 / 293 mV
     - 289 / 277 mV
     - within 5 mV
   * - Near-end swing, settled
     - 506 mV
     - 467 mV
     -
   * - Data PI code
     - 18
     - 29
     -
   * - Sampling offset from the pad-eye centre, lane / predicted
     - -0.023 / -0.020 UI
     - +0.043 / -0.005 UI
     - within 0.05 UI
   * - Energy
     - 8.21 pJ/b
     - 8.82 pJ/b
     - 15 pJ/b at typical

Energy by block
---------------

Each block has its own supply in the lane, and the energy is taken over 32
words of the PRBS7 block at the TX launch and divided by 128 bits. The bench
sources, the neighbours and the kit flops standing in for the RTL are left
out.

.. list-table::
   :header-rows: 1

   * - Block
     - Typical (pJ/b)
     - Plan (pJ/b)
   * - ``tx_clock_gate``, ``tx_clock_divider``, ``tx_retimer``, ``tx_serializer`` x2
     - 0.126 + 0.187 + 0.096 + 0.100 = 0.51
     - 1.2
   * - ``tx_predriver`` (main, post) and ``sc_driver``
     - 0.584 + 0.920 = 1.50
     - 1.3
   * - Forwarded clock: ``tx_predriver`` and ``sc_driver`` copy
     - 1.399 + 2.843 = 4.24
     - 3.5
   * - ``rx_clock_receiver`` and ``rx_clock_divider``
     - 0.154 + 0.397 = 0.55
     - 1.9
   * - ``phase_interpolator`` x2
     - 0.92
     - 2.5
   * - ``slicer`` x4, ``reference_divider``, ``rx_demux`` x2
     - 0.271 + 0.018 + 0.185 = 0.47
     - 0.6
   * - ``pad_esd`` x4
     - 0.00
     -
   * - Slice
     - 8.21
     - 11.0

The forwarded-clock path takes half of the slice's energy. On a 16-wire bus
it is shared, which gives about 4.2 pJ/b a wire from this run.

Channel
-------

The channel is three coupled 5 mm wires, each 25 RLGC sections with skin and
dielectric branches: 155 ohm/mm at 25 C with copper's temperature
coefficient, 0.18 pF/mm to ground, 0.01 pF/mm to each neighbour and
0.4 nH/mm. Each end carries a 96 fF bump and the ``pad_esd`` block (about
55 fF at VDD/2), 150 fF in all. From an ideal source into the open end of the
middle wire, with the neighbours terminated as in the lane, the loss at
500 MHz is 3.18 dB at typical (``channel`` bench, schematic). With its bump
and pad at the far end, as in the lane, it is about 4.4 dB.

.. image:: channel_loss.png

.. image:: lane_eye_typical.png

.. image:: clock_codes_typical.png
