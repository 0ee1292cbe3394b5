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

LANE_TABLE

Energy by block
---------------

Each block has its own supply in the lane, and the energy is taken over 32
words of the PRBS7 block at the TX launch and divided by 128 bits. The bench
sources, the neighbours and the kit flops standing in for the RTL are left
out.

ENERGY_TABLE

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
