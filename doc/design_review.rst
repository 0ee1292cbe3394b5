Design review
=============

The slice plan was reviewed before design work by reviewers who had only the
specification, the plan and the locked limits. They worked by hand
calculation and ran no circuit. A second review of the plan added five cases
on word alignment, constant data and idle, and a third review, of the plan as
revised after the first lane lost its forwarded clock at slow, added five
more. We keep every finding here with the
test or run that covers it. Where the covering part is not built yet, the
finding stands in ``signoff/pending`` under the key named in the last column.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A 40-bit PRBS7 preamble from 0 V leaves the data wire 60 to 90 mV low,
       because charge sharing corrects the offset by 1/(1+a) a transition.
     - Serious
     - Every transistor pattern opens with at least 48 bits of 1010, and eye,
       mean and errors are taken over the checked bits only.
     - ``lane`` prints the inner eyes of the first and last 64 checked bits
       and their difference (row ``eye_settled``, within 5 mV), at every
       corner. Missed in CI: 22.1 mV at typical and 12.0 mV at fast. The
       wire has settled (last preamble bits +7.7 mV, closing 1010 +13.1 mV at
       typical), and the difference follows the two halves of PRBS7, whose
       means are -15.6 and +50.7 mV. Kept as a listed miss.
   * - 2
     - A code trained on a model without the clock-path delay lands 0.3 to
       0.6 UI off the transistor eye.
     - Serious
     - Simulate the data launch delay and the forwarded-clock path to the
       slicer clock pins at every PI code, at the same corner.
     - The model sweeps the forwarded-clock path at every PI code after the
       receiver has settled, and ``lane`` runs at the codes that the logic
       found on it, less the model's skew and drift. Row
       ``sampling_prediction`` (within 0.05 UI) gives +0.014, -0.008 and
       +0.018 UI at typical, slow and fast in the sign-off run of 2026-12-20,
       with zero bit errors.
   * - 3
     - The demux flops on the lane clock sample a slicer that may still be
       resolving, so weak bits repeat or drop.
     - Serious
     - Each slicer output is captured on the opposite phase of its own PI,
       then retimed onto the lane clock with 200 ps of setup and hold.
     - ``demux`` at every corner with 5 to 300 mV slicer inputs (rows
       ``demux_setup`` and ``demux_hold``): at least 663 ps of setup and
       385 ps of hold, at slow. ``lane`` is error-free at typical and fast
       and does not run at slow, where the forwarded clock is lost.
   * - 4
     - With 0.2 pF/mm to ground the coupled middle wire loses 3.4 dB, outside
       the channel row.
     - Serious
     - 0.18 pF/mm to ground and 0.01 pF/mm to each neighbour, loss taken on
       the three-wire ladder terminated as in the lane.
     - ``channel`` at typical (row ``channel_loss``): 3.18 dB.
   * - 5
     - After the TX clock stops, one or two receive clock edges still sample
       the held wire, so the first bits after idle are lost.
     - Serious
     - Enter and leave idle at word boundaries with a fill word on each side,
       marked invalid at the receiver.
     - Revised by the third review: three zero fill words before the stop and
       two keystream fill words after the restart, marked by word count. The
       logic bench's idle case (10 us, 0.1 UI of drift) gives a correct first
       word and relocks in 17 words. The model prints ``first_word_errors``
       at every corner. The transistor idle bench is not built yet
       (``idle_bench``).
   * - 6
     - A dead lane trains as the widest, because PRBS7 maps all zeros to all
       zeros.
     - Serious
     - Non-zero generator seed, a word without a transition counts as eight
       errors, and a lane is locked only after its phase detector voted.
     - The logic bench's failing calibration case holds lane 3 dead and
       closes lane 12's eye. Training ends with ``train_fail`` set, both lanes
       keep code 11, and the other lanes train.
   * - 7
     - A 10 us idle on the whole transistor lane takes hours a corner.
     - Serious
     - The idle bench holds only the clock path and lets the solver take long
       steps through the quiet span.
     - The idle bench is not built yet (``idle_bench``). The whole sign-off
       run is timed in CI, and every bench prints its CPU seconds.
   * - 8
     - The forwarded-clock driver copy draws 2.84 mW in its main caps alone.
     - Moderate
     - Post switches of the copy held static, clock path budgeted at 3.5 mW.
     - ``lane`` prints the energy of every block on its own supply at
       typical (row ``energy``): the clock copy's predriver and driver take
       4.24 pJ/b of the slice's 8.21 pJ/b.
   * - 9
     - C_L without the coupling and the post caps gives a swing short of
       0.40 Vpp.
     - Moderate
     - C_S sized in simulation with the whole load.
     - ``lane`` prints the near-end swing and the pad inner eye at every
       corner: 506 mV and 287 mV at typical, 467 mV and 276 mV at fast.
   * - 10
     - Threshold error was undercounted in the horizontal budget.
     - Moderate
     - Threshold error is slicer offset plus mean error, and the PI table is
       measured behind the real receiver and divider.
     - ``slicer_offset`` gives a 3 sigma band of -30.8 to +31.9 mV over 30
       samples at typical. The model takes the slicer bench's systematic
       offset plus 40 mV of either sign, the far-end mean from the pulse fit,
       and the PI table measured behind the real receiver and divider.
       ``model_eye_width`` is missed at slow, because the PI's INL and the
       loop's dither each take more than their 0.06 UI (see the design
       notes).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Nothing finds the word boundary or lines up the 16 received lanes. The
       receive dividers have no reset, so a word can be cut at any of eight
       bit positions, differently in each lane.
     - Serious
     - After training, send a known word on every lane, rotate each 4:8
       output until it matches, and pass words to one word clock through a
       small FIFO a lane. Test all eight start positions.
     - The logic bench runs all eight start positions of the word boundary,
       with no error. The transistor lane still finds its bit offset by
       correlation, as its demux outputs go to kit flops, not to the logic.
   * - 2
     - Unscrambled constant user words give the phase detector no
       transitions, so the loop drifts off and can lock a bit away.
     - Serious
     - Scramble user words with a PRBS7 a lane and descramble after word
       alignment. Logic case with constant words for 200 us under changing
       drift.
     - The logic bench sends constant user words for 200 us under drift that
       reverses: 25,000 words, no error.
   * - 3
     - A floating clock wire leaks during a long idle, at fast process and
       125 C, and the receiver loses or gains clock edges on exit.
     - Serious
     - In idle, hold each wire at its last level with a weak, switched
       divider of kit resistors. DC check at fast process and 125 C.
     - Waits for the idle mode (``idle_wire_hold``).
   * - 4
     - The last user word before idle stays stuck in the receive pipeline,
       which needs up to 13 UI after its last bit is sampled.
     - Serious
     - Send enough fill words before the stop to empty the receive path, at
       least three, and check in the logic bench that the last user word is
       delivered before the clock stops.
     - The logic bench's idle case delivers the last user word before the
       receive clock stops.
   * - 5
     - The receiver can't tell fill words from data, as the idle flag reaches
       each lane at an uncertain word.
     - Serious
     - Count words from alignment at both ends, agree the idle entry word over
       the sideband, and mark a fixed number of fill words by that count.
     - The logic bench sends a last user word equal to the fill word, and it
       comes through with no error.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Releasing a forced-low ``hold`` loses clock edges, because the release
       comes through the configuration clock's synchroniser up to 24 ns late
       and every lane slips alike with no alarm.
     - Serious
     - ``hold`` only opens the feedback, is asserted 100 ns before the stop and
       released 100 ns after the restart, and the output stays low because
       the wire rests low. The exit fill carries each lane's keystream, so a
       lane that slipped realigns and counts the slip.
     - ``clock_receiver`` holds the wire at rest with ``hold`` high for 1 us:
       no output edge at any corner, and the first edge after the rest within
       2.2 ps of its place. The logic bench drops one and three forwarded-clock
       edges in idle, and every lane gives a correct first word and counts one
       slip. The transistor idle bench is not built yet (``idle_bench``).
   * - 2
     - ``hold`` asserted after the stop loses the parked offset, and the first
       edges after exit have a duty cycle of 64 to 72%.
     - Serious
     - ``hold`` before the stop, and a leakage bound that keeps 100 mV of the
       parked margin over 10 us at slow.
     - ``clock_receiver`` prints the parked margin, 133.7 to 135.8 mV, with a
       drift of 0.19 mV/us at slow, so about 2 mV over 10 us. The idle bench
       with the duty cycle of the first eight edges is not built yet.
   * - 3
     - The AC-coupled receiver takes over 100 ns to recover from start-up, as
       the clock wire falls from VDD and drives the coupling node near ground.
     - Serious
     - ``settle`` closes 23 kohm across the feedback from reset, and
       ``wire_hold`` holds the wires at their low level until the clock starts.
     - ``clock_receiver`` from power-on, settle opened at 5 ns: duty cycle
       within 50 +/- 5% after 53.0 ns at slow, 42.9 ns at typical and
       34.8 ns at fast. In the lane settle opens at 40 ns, when the clock
       wire has reached its level, and the PI phases are within 8 ps of
       their final place.
   * - 4
     - The CPU budget does not close: the 240 ns lane costs 20 to 32 minutes
       on one core.
     - Serious
     - Settled start, the PRBS7 block split over two runs on two cores, and
       the cost a nanosecond cut in the PIs and slicers.
     - The lane starts settled and runs two PRBS runs side by side (410 to
       460 CPU s each at typical and slow in the sign-off run). The PI's cost
       a nanosecond rose with its redesign; the PIs take a third of the
       lane's time and the slicers and demultiplexers a quarter. The
       sign-off run takes 44 minutes, bound by 13,400 CPU s of simulation
       in its rows (``cpu_budget``).
   * - 5
     - The port table lacked ``hold``, and nothing held the wires or drove the
       hold.
     - Moderate
     - ``rx_clock_receiver`` has ``in settle hold out``, ``wire_hold`` (``pad
       enable``) sits on the data and clock wires, and the register map has
       ``rx_settle``, ``rx_hold``, ``wire_hold`` and ``idle_slips``.
     - The lane instantiates both blocks with these ports, and the logic's
       reset test and bench drive the three controls.
