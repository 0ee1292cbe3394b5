Design review
=============

The slice plan was reviewed before design work by reviewers who had only the
specification, the plan and the locked limits. They worked by hand
calculation and ran no circuit. A second review of the plan added five cases
on word alignment, constant data and idle, and a third review, of the plan as
revised after the first lane lost its forwarded clock at slow, added five
more. A fourth review read the built slice block by block, ran short decks at
the three corners and at slow process, 1.71 V and -40 C, and timed the
synthesised logic. A fifth review, of the plan as revised after the fourth,
worked six more cases by hand. A sixth review read the slice with every part
built as a designer would, synthesised the logic again, read the flow's
scripts and constraints and ran the idle bench at slow. A seventh review, of
the plan as revised after the sixth, worked the changed parts by hand against
the netlists and the RTL and ran no circuit.

We keep every finding here with the test or run that covers it as the
repository stands. Where the covering part is not built yet, the finding
stands in ``signoff/pending`` under the key named in the last column. Unless a
row names another run, its figures come from the sign-off run of 2026-12-20 at
commit ef42fbb, from schematic simulations for the lane and the blocks and
from model estimates for the ``model`` bench.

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
       and their difference (row ``eye_settled``, within 5 mV) at every
       corner. It is missed at typical and slow with 22.5 and 45.5 mV and met
       at fast with 3.9 mV. The wire has settled, as the last 16 preamble bits
       sit within 7 mV of the closing 1010 (row ``preamble_settled``: -5.4,
       -6.6 and -4.1 mV). The difference did not move when the receiver's
       settling was cut to 8 ps, so we take it as that of the two halves of
       PRBS7, whose worst patterns differ. Kept as a listed miss under the
       ``eye_settled`` row.
   * - 2
     - A code trained on a model without the clock-path delay lands 0.3 to
       0.6 UI off the transistor eye.
     - Serious
     - Simulate the data launch delay and the forwarded-clock path to the
       slicer clock pins at every PI code, at the same corner.
     - The model sweeps the forwarded-clock path through the driver copy,
       wire, receiver and divider after the receiver has settled, codes 0 to
       31 on the two PIs loaded as in the lane, and takes codes 32 to 63 a UI
       later. ``lane`` runs at the codes that the logic found on the model,
       less the model's skew and drift. The lane samples -0.026, -0.041 and
       +0.038 UI from the pad-eye centre at typical, slow and fast, where the
       model predicts -0.042, -0.041 and +0.018 UI, so row
       ``sampling_prediction`` (within 0.05 UI) is met with zero bit errors.
   * - 3
     - The demux flops on the lane clock sample a slicer that may still be
       resolving, so weak bits repeat or drop.
     - Serious
     - Each slicer output is captured on the opposite phase of its own PI,
       then retimed onto the lane clock with 200 ps of setup and hold.
     - ``demux`` at every corner with 5 to 300 mV slicer inputs (rows
       ``demux_setup`` and ``demux_hold``) gives at least 663 ps of setup and
       385 ps of hold, both at slow. ``lane`` is error-free at typical, slow
       and fast, 0 errors in 127 bits at each (row ``prbs_corners``).
   * - 4
     - With 0.2 pF/mm to ground the coupled middle wire loses 3.4 dB, outside
       the channel row.
     - Serious
     - 0.18 pF/mm to ground and 0.01 pF/mm to each neighbour, loss taken on
       the three-wire ladder terminated as in the lane.
     - ``channel`` gives 3.18 dB at typical on that ladder (row
       ``channel_loss``), and the vector-fit pulse lies within 0.04% of the
       ladder's (row ``channel_fit``).
   * - 5
     - After the TX clock stops, one or two receive clock edges still sample
       the held wire, so the first bits after idle are lost.
     - Serious
     - Enter and leave idle at word boundaries with a fill word on each side,
       marked invalid at the receiver.
     - Revised by the third review: three zero fill words before the stop and
       two keystream fill words after the restart, marked by word count. The
       logic bench's idle case (10 us, 0.1 UI of drift) gives a correct first
       word and relocks in 19 words, and ``model`` gives no error in the first
       word at any corner (row ``model_first_word``). The transistor ``idle``
       bench moves the PI edges of the first data word by -1.4, -5.5 and
       -4.6 ps (typical, slow, fast) against an unbroken clock (row
       ``idle_clock_phase``, sign-off run at 37991e5).
   * - 6
     - A dead lane trains as the widest, because PRBS7 maps all zeros to all
       zeros.
     - Serious
     - Non-zero generator seed, a word without a transition counts as eight
       errors, and a lane is locked only after its phase detector voted.
     - The logic bench's failing training case holds lane 3 at 0 and closes
       lane 12's eye. Training ends with ``train_fail`` set, both lanes keep
       code 11, and the other lanes train. A lane held at 1 and a zeroed
       generator, which the review also asked for, are not run.
   * - 7
     - A 10 us idle on the whole transistor lane takes hours a corner.
     - Serious
     - The idle bench holds only the clock path and lets the solver take long
       steps through the quiet span.
     - The ``idle`` bench runs only the clock path through 10 us of idle,
       with the source paused so that the solver takes long steps, in 250 to
       465 CPU s a corner (sign-off run at 37991e5). Every bench that
       sign-off runs prints its CPU seconds, and the sign-off run took 44
       minutes on 8 cores, with 13,400 CPU s of simulation in its rows
       (``cpu_budget``).
   * - 8
     - The forwarded-clock driver copy draws 2.84 mW in its main caps alone.
     - Moderate
     - Post switches of the copy held static, clock path budgeted at 3.5 mW.
     - ``lane`` prints the energy of every block on its own supply (row
       ``energy`` at typical). The clock copy's predriver and driver take
       4.24 pJ/b of the slice's 9.22 pJ/b at typical, against the 3.5 mW of
       the budget.
   * - 9
     - C_L without the coupling and the post caps gives a swing short of
       0.40 Vpp.
     - Moderate
     - C_S sized in simulation with the whole load.
     - ``lane`` prints the main tap's near-end swing, from its launch run with
       the post tap static, and the pad inner eye at every corner. They are
       434, 486 and 403 mV of swing and 290, 275 and 278 mV of eye at
       typical, slow and fast (sign-off run at ef42fbb, first driver). The
       swing against the 0.40 Vpp target stands under ``near_end_swing``.
       The pad-eye rows are judged on the extracted driver since it was
       drawn (README, results table).
   * - 10
     - Threshold error was undercounted in the horizontal budget.
     - Moderate
     - Threshold error is slicer offset plus mean error, and the PI table is
       measured behind the real receiver and divider.
     - ``slicer_offset`` gives a 3 sigma band of -30.8 to +31.9 mV over 30
       samples at typical. The model takes the slicer bench's systematic
       offset plus 40 mV of either sign, the far-end mean from the pulse fit,
       and the PI table measured behind the real receiver and divider.
       ``model_eye_width`` is missed at slow with 0.1471 UI against 0.15 UI.
       The table's INL takes 0.043 UI, inside its 0.06 UI, but the loop's
       dither takes 0.138 UI peak to peak (fourth review, finding 8).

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
     - The logic bench starts its lanes at all eight positions of the word
       boundary, and every word comes through with no error. The transistor
       lane finds its bit offset by trying every lag against the bits sent,
       as its demux outputs go to kit flops, not to the logic.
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
     - The ``held_levels`` bench finds the held levels by DC analysis with
       the driver, pads and receivers leaking, at the fast corner at 125 C,
       with rows in sign-off (commit 26360a2, extracted driver): 0.352 VDD
       for the data wire and 0.349 VDD for the clock wire, 186 and 191 mV
       under the clock wire's running low level. ``make crossed`` runs it at
       the three fast crossings at 125 C (0.345 to 0.365 VDD, at least
       127 mV under). The stopped driver leaks 1.0 to 1.3 uA through its up
       pass switch, a thousand times the plan's figure, and a released wire
       rises to VDD. The ``idle`` bench then lost the first clock edges after
       idle with the wires held that far under the running low level, so the
       divider now holds 0.40 VDD: at fast and 125 C the wires sit 23 to
       27 mV under the running low level, and at ff, 1.89 V, 125 C with
       resistors and capacitors high 27 to 31 mV over it
       (``crossed_held_level``).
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
     - ``clock_receiver`` rests the wire 200 mV under its running mean for
       1.5 us with ``hold`` high, and no output edge comes at any corner (row
       ``clock_receiver_hold``). It also prints the shift of the first edge
       after the rest, which no row judges. The logic bench drops one and
       three forwarded-clock edges in idle, and every lane gives a correct
       first word and counts a slip. The transistor ``idle`` bench counts the
       divider's edges against the gate's pulses through 10 us of idle and
       loses or adds none at any corner (rows ``idle_lost_edges`` and
       ``idle_added_edges``, sign-off run at 37991e5).
   * - 2
     - ``hold`` asserted after the stop loses the parked offset, and the first
       edges after exit have a duty cycle of 64 to 72%.
     - Serious
     - ``hold`` before the stop, and a leakage bound that keeps 100 mV of the
       parked margin over 10 us at slow.
     - ``clock_receiver`` prints the parked margin, 133.7 to 135.8 mV over
       the corners, with a drift of 0.19 mV/us at slow, so about 2 mV over
       10 us. The ``idle`` bench reads 167, 144 and 199 mV of parked margin
       at the end of a 10 us idle (typical, slow, fast), but the worst of the
       first eight duty cycles after exit is 52.2, 43.7 and 57.3 %
       (``idle_exit_duty``, sign-off run at 37991e5).
   * - 3
     - The AC-coupled receiver takes over 100 ns to recover from start-up, as
       the clock wire falls from VDD and drives the coupling node near ground.
     - Serious
     - ``settle`` closes 23 kohm across the feedback from reset, and
       ``wire_hold`` holds the wires at their low level until the clock starts.
     - ``clock_receiver`` from power-on, settle opened at 5 ns: duty cycle
       within 50 +/- 5% after 53.0 ns at slow, 42.9 ns at typical and
       34.8 ns at fast. The lane and the model open settle at 40 ns, when the
       clock wire has reached its level. In runs of the model's clock-path
       deck on 2026-12-20 the PI phases were within 8 ps of their final place
       as settle opened, and the model's sweep fails if a phase still moves
       by more than 5 ps in the last 40 ns of its 56 ns wait.
   * - 4
     - The CPU budget does not close: the 240 ns lane costs 20 to 32 minutes
       on one core.
     - Serious
     - Settled start, the PRBS7 block split over two runs on two cores, and
       the cost a nanosecond cut in the PIs and slicers.
     - The lane starts settled and runs its two PRBS runs side by side, at
       2.81, 3.07 and 3.70 CPU s a bit at typical, slow and fast. The PI's
       cost a nanosecond rose with its redesign, and in a profile at typical
       the PIs took a third of the lane's time and the slicers and
       demultiplexers a quarter (design notes, Simulation). The sign-off run
       took 44 minutes, bound by 13,400 CPU s of simulation in its rows
       (``cpu_budget``).
   * - 5
     - The port table lacked ``hold``, and nothing held the wires or drove the
       hold.
     - Moderate
     - ``rx_clock_receiver`` has ``in settle hold out``, ``wire_hold`` (``pad
       enable``) sits on the data and clock wires, and the register map has
       ``rx_settle``, ``rx_hold``, ``wire_hold`` and ``idle_slips``.
     - The lane instantiates the receiver and both ``wire_hold`` blocks with
       these ports, with ``hold`` tied low and ``settle`` and ``wire_hold``
       released by kit buffers. The logic drives the three controls and
       carries the registers, and the Icarus reset test finds no unknown bit
       on them (row ``logic_reset``). No bench checks when the logic moves
       them.

Fourth review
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
     - At slow process, 1.71 V and -40 C the driver's clock copy leaves the
       clock wire's far end 582 mV under VDD/2, and its low level (0.11 V)
       under the held level of ``wire_hold``. ``line_pc_up`` is gated by
       ``dnb``, whose low window there is 267 ps a period against 430 ps for
       ``upb``.
     - Serious
     - Each line pre-charges in its own half's idle phase, with a
       non-overlap. A wider switch is a knife edge (24 um gives -55 mV there
       but +40.4 mV on the data wire at fast), so it was not taken.
     - ``sc_driver_check``, clock and data cases, on the schematic at the
       three corners and the four crossings (commit 7ca4bc6): the clock
       wire's far-end mean lies between -18.6 and +16.1 mV, its low level at
       0.377 VDD or more, and the data wire's PRBS7 mean between +1.8 and
       +26.8 mV. On the extracted driver the row ``clock_wire_mean`` of
       ``signoff/sc_driver.toml`` holds it at every sign-off corner.
   * - 2
     - At slow process, 1.71 V and -40 C the PI's output comparators stop.
       Four stacked devices with self-biased tails need 1.77 V of thresholds
       from 1.35 V, and ``clkb`` never rises.
     - Serious
     - Every stage with one threshold under the supply, for example a
       tri-state inverter mixer.
     - Built otherwise. The comparators are low-threshold devices, with the
       mixer unchanged, and ``pi`` meets its step rows at ``slow_cold`` and at
       the twelve crossings of tt, ss and ff with 1.71 and 1.89 V and -40
       and 125 C (crossed-corners note, Phase interpolator).
   * - 3
     - At slow process, 1.71 V and -40 C the clock receiver's first stage,
       biased at its own trip point, draws 12 uA, gains 5 dB at 1 GHz and
       gives no edges at 150 mVpp.
     - Serious
     - A low-threshold first stage and a second AC-coupled stage biased from
       the first one's mean.
     - Built (commit f2c367a), the first stage with a shorted load and the
       second held at the replica's level. ``clock_receiver`` gives 48.1 to
       51.8% at the sign-off corners and the four crossings, and 50.8% at
       ss, 1.71 V, -40 C (rows ``clock_receiver_duty`` and
       ``clock_receiver_duty_slow_cold``).
   * - 4
     - The PI latches a half-changed binary code when its pins move at the
       close of the update strobe. A 7 to 8 step moves 15 units, and edges
       moved by up to 318 ps at slow and 334 ps at fast. The locked loop
       steps the code about once every 15 words, while the model and the
       lane sample at settled codes only, so nothing counts the errors.
     - Serious
     - Decode to one unit a step, capture the code in a flop bank on the
       PI's own ``clkb``, apply the measured displacement after every step
       in the model, and step the codes in one lane run.
     - Not built. Row ``pi_step_disturbance`` (at most 62.5 ps) is missed at
       every corner with 69.8, 317.5 and 333.6 ps at typical, slow and fast.
       The lane ties the code pins of both PIs, and the model reads its PI
       table at settled codes. Waits under the ``pi_step_disturbance`` row,
       and the lane run with stepping codes under ``lane_code_steps``.
   * - 5
     - Synthesised for sky130hd (42,351 cells, 9,820 flops) and timed at
       ss_100C_1v60 with the 5% derate, the logic misses timing at slow by 5
       to 9 ns a lane. The loop's one-cycle accumulate at 250 MHz takes
       8.96 ns against 3.64 ns, the TX keystream restart misses by 3.2 ns and
       the sequencer timer by 0.7 ns.
     - Serious
     - Word logic at the 125 MHz word rate, pipelined loop sums, duplicated
       votes and a precomputed restart.
     - The word logic loads on a word edge every second cycle, and
       ``flow/word_paths.sdc`` gives its register paths two cycles. Synthesised
       at 38baca7 with the flow's settings and timed outside CI at
       ss_100C_1v60 with the 5% derate and the flow's clock uncertainty, after
       ``repair_design`` and before placement, every register path meets:
       the lanes by 0.04 to 0.47 ns, the TX domain by 0.66 ns and
       ``cfg_clk`` by 1.38 ns (57,388 cells, 11,070 flops), where the first
       RTL missed by 4.8 to 5.4 ns and 3.9 ns and met by 0.28 ns under the
       same settings. The routed slack rows wait under ``flow``.
   * - 6
     - The lane's neighbours are PWL sources through 200 ohm and 220 fF with
       no pre-charge. They swing about 0.26 V against the victim's 0.39 V,
       so crosstalk in the lane and the model is understated by about a
       third. Their near ends have no pads, and the launch runs load the
       wires with ideal capacitors.
     - Moderate
     - Each neighbour gets its own predriver and driver with pads at both
       ends, and the launch runs get real next stages.
     - ``model`` prints the crosstalk at the victim's sampling phase and each
       neighbour's near-end swing. The neighbours now swing 410 to 460 mV,
       and the crosstalk went from 31.1, 58.1 and 25.5 mV to 33.5, 48.4 and
       28.7 mV at typical, slow and fast (model bench at 86436e7 and
       f1809f9, schematic driver). The lane's pad eye with the real
       neighbours is in the README's results table.
   * - 7
     - The logic bench trains on ``tests/cases/model_*.json``, which hold
       figures from the plan's budgets, none simulated.
     - Moderate
     - Write them from a sign-off ``model`` run with a committed generator.
     - ``tb/corner_cases.py`` writes the three files from the ``model``
       bench's ``model.json`` of a signoff run, now the run at 2937e1b, and
       the logic bench of the CI run at ba5dd84 trains, idles and relocks on
       them with no failed case.
   * - 8
     - The model takes the loop's dither as a peak on a 1e-12 bathtub. The
       dither is real hunting (0.062 to 0.070 UI peak over seeds, no growth
       over 100k words, 0.017 UI rms) that no gain pair brings to 0.03 UI,
       and ``model_eye_width`` subtracts its peak to peak.
     - Moderate
     - Convolve the dither's distribution with the random jitter in the
       statistical eye and print the bound beside it. Try a lower gain with
       a run-length relock boost.
     - Not built. ``model`` still subtracts the PI table's INL and twice the
       peak dither from the bathtub width and gives 0.1471 UI at slow, with
       0.069 UI of peak dither. In a scan of the loop model alone a proportional gain of 3
       brought the peak to 0.053 to 0.061 UI, but relock then took 113 words
       or more with a boost (design notes, Model). Waits under the
       ``model_eye_width`` row.
   * - 9
     - ``sc_driver`` carries its estimated wire loads as ideal capacitors,
       which LVS refuses in a drawn cell.
     - Moderate
     - An include of the wire loads taken by schematic runs only, and folded
       switches in the schematic.
     - ``signoff/sc_driver.toml``: zero DRC errors in the kit's KLayout deck
       and in Magic, an LVS match of the folded schematic without its wire
       loads, and the row ``clock_wire_mean`` on the extracted driver at
       every corner. Its fault ``sc_driver_pad_via.patch`` leaves out the
       via row between the pad strap and the down pass switch and is caught
       by LVS. The loads sit in ``circuits/sc_driver_wires.spice``, which
       ``kit.driver_wire_loads`` adds to schematic runs only (its unit
       tests).
   * - 10
     - Each PI takes 0.92 mW at typical, 712 uW of it in its phase drivers,
       against an estimated 0.2 to 0.3 mW for a tri-state inverter mixer.
     - Moderate
     - The mixer of finding 2.
     - Not built. ``lane`` gives the two PIs 1.87 pJ/b of the slice's
       9.22 pJ/b at typical, inside the ``energy`` row's 15 pJ/b and over
       the stretch 8 pJ/b. Waits under ``energy_stretch``; the mixer is not
       built.

The fourth review also noted that the specification's swing formula with
alpha = C_S/(C_S+C_L) gives 339 mV at our C_S and measured C_L (1.41 pF),
while charge conservation on this topology gives 3rVDD/(2+r) with
r = C_S/C_L, or 387 mV. That is the reading under which alpha = 0.16 gives
0.40 Vpp. C_S stays at 220 fF, and the measured swing stands under
``near_end_swing``.

Fifth review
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
     - If ``hold`` opens only the first stage's feedback, the receiver's
       second stage relaxes to its trip point over a 10 us idle. Its output
       then idles at mid-rail, or the first edges after exit come 60 to
       90 ps late, past the 50 ps of ``idle_clock_phase``.
     - Serious
     - ``settle`` and ``hold`` act on both stages, and the leakage bound
       covers both coupling nodes.
     - Built in the receiver: ``settle`` and ``hold`` switch both stages.
       ``idle`` and ``clock_receiver`` print both parked margins, the second
       on its own side (383 mV at slow in ``idle``). The leakage bound covers
       the first node only (``held_second_node``).
   * - 2
     - A flop bank behind a binary decoder still captures wrong codes. A 15
       to 16 step changes five pins and passes through code 0 or 31, and the
       edge PI's bank captures ``edge_offset`` steps after the data PI's, so
       some offset lands in the decoder's settling (about 0.6 ns at fast and
       2 ns at slow).
     - Serious
     - Gray-coded pins moved by at most one code a word, so that any capture
       gives the old or the new code, and the flow constrains the code
       outputs.
     - Not built. The logic still sends binary codes. ``pi`` moves the code
       pins from PWL sources through kit buffers, each change an eighth of a
       PI period later against the inputs than the one before, over all 64
       codes both ways. It does not yet drive them from a kit flop on a
       divide-by-two of ``clkb`` with a swept delay. Waits under the
       ``pi_step_disturbance`` row, and the constraint under ``flow``.
   * - 3
     - A code bank that powers up with no net drive never recovers. It is
       clocked only by the PI's own ``clkb``, which then never toggles, and
       the lane clock divided from it never starts.
     - Serious
     - The bank loads a legal code asynchronously while ``rx_settle`` is
       asserted from reset.
     - Not built, as the PI has no code bank yet. The ``pi`` and lane runs
       with the bank preset to all zeros, all ones and opposite phases come
       with it. Waits under ``pi_code_bank_start``.
   * - 4
     - The plan's energy budget added up to 9.3 mW, not 8.0, and left out the
       code banks at 500 MHz (about 23 uW a kit flop).
     - Moderate
     - The budget is rebuilt from the first lane's blocks, with the new PI at
       1.0 mW and the clock predriver cut by 0.35 mW, 8.1 mW in all.
     - ``lane`` prints the energy of every block on its own supply, and the
       slice takes 9.22 pJ/b at typical against the 15 pJ/b of row
       ``energy``. The new PI, the cut predriver and the code banks are not
       built, and the stretch 8 pJ/b waits under ``energy_stretch``.
   * - 5
     - The rows, ``lane_half``, ``idle``, the flow and four faults need about
       26,000 CPU s, 55 minutes of 8 cores with perfect packing, before the
       real neighbours and code banks.
     - Moderate
     - The plan states that the 30-minute aim is not met by this design,
       keeps 100 minutes as the bound and allows the fast lane three runs.
     - The sign-off run at 3950a7a, with ``lane_half`` and ``idle`` but
       without the flow, took 32 minutes for its rows and 38 minutes in all
       on 8 cores, and every bench prints its CPU seconds and the peak
       memory of its runs. Every run holds one of 8 machine-wide run slots
       sized from the machine's memory (a lane run peaks at 1.82 GB), so no
       run is ended for memory. The lane still takes two PRBS runs at every
       corner. The hierarchical flow takes 52 minutes on 4 cores by itself
       and is not in the run. Waits under ``cpu_budget``.
   * - 6
     - A dither histogram hides its tail. N words read zero below 1/N, and a
       two-code excursion once in 10^6 words moves each 1e-12 edge by about
       0.03 UI.
     - Moderate
     - The histogram comes from the loop model with the same jitter, drift
       and latency, mapped through the PI table. The model prints N, mean,
       rms, peak to peak, a fitted tail and both openings, and the row takes
       the extrapolated one.
     - Not built. ``model`` runs the loop for 10,000 words on 16 lanes with
       an ideal PI and prints the peak only, and the known-answer case with
       a planted rare excursion is not written. Waits under the
       ``model_eye_width`` row.

Sixth review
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
     - The flow is not in the sign-off run, and with it the run would end near
       100 minutes. The hierarchical run takes 52 to 56 minutes on 4 cores,
       about 25 of them in antenna repair rounds after detailed routing.
       Signoff starts runs in the order of the rows, the flow's rows came
       last, and a command bench holds one core while the flow runs four
       threads.
     - Serious
     - The flow's rows come first in the limits, antenna repair takes one
       round (finding 3), and the flow has 30 minutes on 4 cores.
     - Built in part. The flow is the ``flow`` command bench of
       ``signoff/articl.toml``, its rows follow the lane's first rows, its
       sessions hold run slots, and the antenna repair takes one round after
       detailed routing. Its run at 086465c took 50.8 minutes on 6 threads;
       with global routing keeping met1 for the cells' hops it took 29.9
       minutes on 4 threads in the CI run at f45196b, against the 30 minutes
       on 4 cores of the plan. The whole run's time waits under
       ``cpu_budget``.
   * - 2
     - The ``tx_bits`` outputs miss the retimer's capture by 1.36 ns at slow.
       The 8:4 flops launch on the rising edge of ``tx_clk`` through a tree
       that spans the die (1.7 to 1.9 ns at slow), and d0 and d2 sit 1.8 ns
       from the port.
     - Serious
     - A launch edge that centres each bit in its capture window at each
       speed (seventh review, finding 1).
     - Built. The 8:4 stage launches on the falling edge at full speed and
       the rising edge at half speed (seventh review, finding 1). In the CI
       run at f45196b the ``tx_bits`` paths meet setup at slow, and ``tx_path``
       sweeps the flow's arrival window at every corner (``tx_setup``,
       ``tx_hold``). d0 misses hold at fast by 0.18 ns against the post tap's
       p3, under ``articl:spec:flow_hold_fast``.
   * - 3
     - The hardened lane's abstract gives its inputs a gate area of
       0.06 um2, under half the smallest gate, and its outputs no diffusion.
       The 736 nets that the lanes drive are then judged at the bare-gate
       ratio.
     - Serious
     - True gate areas, drain areas only where they protect the wire
       (seventh review, finding 3), and a diode at each lane input before
       global routing.
     - Built. ``flow/lef_antenna.py`` writes true gate and drain areas from
       the lane's DEF, with tests on a small DEF and LEF, and a diode sits at
       each lane input before global routing. 11 nets are left after the one
       round in the CI run at f45196b (16 at 086465c), under
       ``articl:spec:flow_antenna``.
   * - 4
     - A register write from ``reg_addr`` misses setup by 0.51 ns at slow,
       and the lane's reset removal misses by 0.36 ns. The write decode
       drives 272 flops beside far exchanges, and removal is timed against a
       0 ns budget at the lane's port. A false path on removal is unsafe,
       because the four word-phase copies must leave reset on the same edge.
     - Serious
     - Registered writes, and a reset synchroniser in each lane.
     - Built. Writes are registered before decode and each receive lane holds
       its own ``reset_sync``, with RTL testbenches for both. In the CI run
       at f45196b hold at slow is met (+0.18 ns, lane +0.26 ns) and the
       register write is gone from the worst paths.
   * - 5
     - The exit duty after idle misses at slow and fast, and the ``idle``
       bench shows less than it claims. ``hold`` is asserted 30 ns after
       ``settle`` opens, against a time constant of about 40 ns at slow, and
       freezes a node 2.8 mV from its level (2.8 points of duty). The
       restart cycles then run 4 to 5 mV high for about 10 ns, another 2.8
       points. The edge count nets losses against gains over one window,
       pulses through the stopped gate are not judged, the count ends before
       ``hold`` is released, the edge PI is a 10 fF load, and no data word
       crosses the exit on transistors.
     - Serious
     - Assert ``hold`` after the nodes settle, save the driver's internal
       nodes across the exit and find the restart's cause, count entry and
       exit apart, add a row on pulses in idle, run past the release of
       ``hold``, load the bench with both PIs and send a data word after
       exit.
     - Not built. ``idle_exit_duty`` is missed at slow (43.67 %) and fast
       (57.26 %) and met at typical (52.23 %) on the extracted driver (idle
       bench at ad4d7d5). Waits under ``articl:spec:idle_exit_duty``.
   * - 6
     - A failed training still passes the lanes. The codes are written even
       when ``train_fail`` is set, and at 0.5 Gb/s the eye is wide enough for
       the PRBS row to pass at code 11.
     - Moderate
     - A row that holds ``train_fail`` at 0 on ``lane`` and ``lane_half``.
     - Built. The rows ``lane_trained`` and ``lane_half_trained`` hold
       ``train_fail`` at 0 at every corner that each bench runs.
   * - 7
     - The logic is larger than its function needs. Synthesised with its
       hierarchy kept, it has 59,227 cells and 12,027 flops. The loop takes
       1,098 cells and 141 flops a lane on five adders and 20-bit registers,
       and the exchanges 156 flops a lane on copies of shared controls and of
       the control block's mirrors.
     - Moderate
     - One adder a sum at the code's width, and shared controls held once.
     - Built in part. ``make cells`` gives 51,489 cells and 9,707 flops at
       bf3a891 (59,227 and 12,027 before), with the loop at 779 cells and
       98 flops a lane and one lane exchange at 116 cells and 58 flops. Waits
       under ``logic_cells``.
   * - 8
     - The flow bench can pass a run with unconstrained paths. An SDC line
       that matches nothing takes its paths out of the worst slack, and the
       slew, capacitance and fanout violators are written to the reports but
       never read.
     - Moderate
     - The bench fails on unconstrained endpoints, prints the electrical
       violators and counts every session in its wall time.
     - Built. The bench fails on an unconstrained end point and prints the
       slew, capacitance and fanout violators, each with a row at 0, and its
       wall time counts every session. Unit tests read reports with those
       lines. The 25 slew and 6 capacitance violators of the CI run at
       f45196b (158 and 3 at 086465c) wait under ``articl:spec:flow_slew`` and
       ``articl:spec:flow_capacitance``.
   * - 9
     - The sign-off run runs out of memory. In a clean-clone run at 32f6b30,
       12 ngspice runs of up to 2.5 GB each were resident on 23 GB, and
       56 minutes in the kernel ended the slow lane's run, so the slow lane
       rows gave no value. The free-memory gate looked only at start, while
       a lane run grew from about 1.8 GB at 12 ns to 2.5 GB.
     - Serious
     - A machine-wide count of resident runs, sized from the machine's
       memory and the largest run's measured peak, with each bench printing
       the peak of its runs.
     - Every simulation that a bench starts (ngspice, the lane's training
       and the logic bench's Icarus cases) holds one of a fixed number of
       run slots in ``benches/kit.py``. The count is sized from ``MemTotal``
       and the largest run's peak, a lane PRBS run at 1.82 GB once every
       deck saves only the vectors it writes, and is capped at the number of
       cores. That gives 8 slots on a machine of 24 GB and 8 cores, and every
       bench prints ``peak_rss_mb``. In the CI run on a clean clone at
       3950a7a the used memory peaked at 13.1 GB of 24.7 GB (53 %) with eight
       runs resident, and no run was ended. ``tests/test_lane.py`` checks
       the slot count on known and garbled ``/proc/meminfo`` text.
   * - 10
     - The sign-off run nears CI's limit without the flow. The same run took
       103 minutes (rows 75, faults 26) on a machine that charged 1.7 to 2.4
       times the CPU seconds of an earlier run. The fast lane's stages ran
       one after another, 15 processes shared 8 cores, the logic fault reran
       15 cocotb cases in one process and the post-tap capacitor fault
       reran ``model`` at three corners.
     - Serious
     - Start the lane's runs as soon as their inputs exist, run the logic
       bench's cases side by side, and aim the post-tap capacitor fault at
       ``model_eye_width``, which is judged at slow alone.
     - Built in part. The lane's launch run with the post tap static and its
       block energy runs go beside the model's characterisation, and the
       logic bench's eight cocotb tests run as separate Icarus processes.
       The post-tap capacitor fault now fails ``model_eye_width``, so it
       reruns ``model`` once. The lane benches' runs go ahead of ``pi``,
       ``model`` and ``logic``, and the short benches' runs go first. The
       model's clock-path sweep stays one run, because split over two it
       moved the PI table by up to 0.2 ps, the code trained at fast by one
       and relock at slow from 25 to 27 words (design notes, Simulation).
       The CI run at 3950a7a took 38 minutes on 8 cores (rows 1900 s, faults
       330 s) against 53 minutes at c4386ad, and a run at 1eec58e took 55
       minutes on a host with about 18 % steal. The plan's 30-minute aim and
       the wall budgets of the benches are still missed, and this waits under
       ``cpu_budget``.

Seventh review
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A launch on the falling edge fails at half speed. There p3 captures
       2 ns after the falling edge, so at fast and typical d1 and d3 are
       taken a word early. No padding suits both speeds, as half speed needs
       at least 1 ns more at fast, which puts d1 and d3 past the full-speed
       setup at slow.
     - Serious
     - The launch edge follows ``half_speed``, which is static and changes
       only in idle, and the SDC times both speeds.
     - Built. ``half_speed`` selects a rising or a falling launch bank, and
       ``flow/tx_bits.sdc`` times each mode with a case on its flop. The flow
       bench times the top in both modes, and the lane benches run with the
       stand-ins of finding 2.
   * - 2
     - Stand-in flops clocked straight from p0 launch up to 0.6 ns early, so
       the lane either fails or shows a capture that the chip never makes.
     - Serious
     - Clock the stand-ins through kit buffers with the routed tree's
       insertion delay at the corner, and sweep ``tx_path`` over the flow's
       arrival window.
     - Built. The stand-ins are clocked through kit cells that give the
       routed tree's insertion delay and each bit's port path from the flow
       run of the flow at d8b86bd, checked within 20 ps in every run, and ``tx_path``
       sweeps each bit over its arrival window (``tx_setup``, ``tx_hold``).
   * - 3
     - A declared drain area can hide a real antenna fault. A drain that
       joins the pin's net on met3 or met4 does not protect the top's met1
       and met2 wires, which would then pass at 6.5 times the metal.
     - Serious
     - A drain area only where the lane's DEF shows the driving wire at or
       below the pin's layer, kept true by a buffer or diode beside each
       pin.
     - Built. The abstract's drain areas come from the lane's DEF, and the
       lane's port buffers sit beside their pins. ``articl:spec:flow_antenna``
       holds the 16 nets left.
   * - 4
     - The named cuts cannot bring the logic to 40,000 cells and 8,500
       flops. With the loop's excess and every exchange flop removed it keeps
       about 43,900 cells and 8,555 flops.
     - Minor
     - A budget of about 44,000 cells and 8,600 flops, with the word logic
       named as the next place to cut.
     - Built in part. The logic is 51,489 cells and 9,707 flops at bf3a891,
       over the budget, under ``logic_cells``.
   * - 5
     - The plan's remedy that the stopped driver copy rests where it runs
       named nothing that can be adjusted. With the clock stopped low the
       predriver holds ``dn`` high, the down pass switch on and the up line
       pre-charged, so no capacitor floats.
     - Minor
     - Find the cause of the restart excursion from the driver's nodes saved
       across the exit, before anything is changed.
     - Not built. The saved nodes and the exit duty wait under
       ``articl:spec:idle_exit_duty``.

Found in design
---------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - An idle edge just after ``clk_in`` rises cuts a gate pulse short.
     - Serious
     - Two flops on ``clk_in``'s falling edge take ``idle`` up in the gate.
     - Built. ``clock_gate`` moves idle over 100 phases (``gate_*`` rows).
   * - 2
     - At typical transistors, 1.71 V and -40 C the interpolator steps back
       near every second quadrant's end.
     - Serious
     - Low-threshold output comparators.
     - Built. ``pi_*_cold_low`` rows at that crossing; twelve crossings run
       outside CI.
