# Articl

Articl is one data slice of a 16-bit chiplet bus on a silicon interposer, built in SKY130 at 1.8 V. Each wire carries 1 Gb/s NRZ over 5 mm from a switched-capacitor driver to a half-rate receiver. A 1 GHz clock is forwarded on a matched wire through a copy of the driver, and the receiver places its data and edge clocks with two 6-bit phase interpolators, which a bang-bang CDR in the SystemVerilog logic steers. The logic is trained on a NumPy model of the bus, and the transistor lane runs with the codes that it finds.

The switched-capacitor driver pre-charges two series MIM capacitors and shares their charge with the wire in turn, so the line settles at VDD/2 with no termination and a swing of 3αVDD/(2+α), with α = C_S/(C_S+C_L). C_S is 220 fF, sized for a target of 0.40 Vpp at the near end. With the post tap held static the near end settles at 403 to 486 mV over the corners. A post-cursor copy scaled by 0.15 de-emphasises, and a 5-bit pre-charge switch array (default code 11) pre-charges the capacitor plates. From the lowest codes up the plate pre-charge completes within the bit, so over the codes 7 to 15 that training scans the code moves the model's eye by at most 0.016 UI (one step of the model's width grid) and 4 mV (`model` bench run at 2937e1b, in `tests/cases/model_*.json`), and the margin scan chooses among nearly equal eyes.

```
 TX die                                                                   RX die
 4 bits @ 250 MHz -> tx_retimer -> tx_serializer x2 -> tx_predriver -> sc_driver -> pad ~~ 5 mm ~~ pad -+-> slicer x4 -> rx_demux x2 -> 4 + 4 bits, lane_clk
                        ^ p0..p3                         (main, post)   (main + post)                  |      ^ ref      ^ data and edge clocks
 1 GHz -> tx_clock_gate -> tx_clock_divider                                                            |  reference_divider
              |                                                                                        |
              +-> tx_predriver -> sc_driver copy -> pad ~~ 5 mm ~~ pad -> rx_clock_receiver -> rx_clock_divider -> phase_interpolator x2
                                                                       wire_hold -+   (AC coupled, settle, hold)                ^ codes from articl_logic
```

## Results

The figures come from the sign-off run of CI on a clean clone on 2026-12-23 at commit fc1d3a2 (`signoff run signoff/articl.toml` and `signoff run signoff/sc_driver.toml`, started 16:41 UTC), with the two-stage clock receiver, except where a row names another run. The lane benches carried the stand-in launch timing of the flow at d8b86bd. The driver is drawn, and the lane, the model's characterisation and every other bench that holds the driver simulate its extracted netlist (capacitance only), with every other block as a schematic. Signoff's table calls these rows "met on the schematic", but the run's netlist of `sc_driver` is the Magic extraction. Model figures are estimates of the NumPy model, whose blocks are characterised by runs of the same netlists at the same corner. The lane compares 127 bits of PRBS7 over two transistor runs (292 bits simulated), so a zero count shows no low error rate.

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| PRBS7 bit errors, transistor lane at the trained codes (`lane`), extracted driver | 0 of 127 | 0 of 127 | 0 of 127 | 0 |
| Codes found by the logic on the model: data PI, pre-charge (over the scanned codes the pre-charge code moves the model's eye by at most 0.016 UI and 4 mV) | 50, 7 | 60, 7 | 60, 11 | |
| Data PI code in the lane, less the model's skew and drift | 6 | 25 | 13 | |
| Far-end mean minus VDD/2, PRBS7 / 1010 | +18.4 / +12.6 mV | +14.5 / +11.9 mV | +29.1 / +25.0 mV | ±40 mV |
| Last 16 preamble bits minus the closing 1010 | -2.3 mV | -3.5 mV | -1.8 mV | ±10 mV |
| Inner eye at the RX pad, PRBS7 | 285.4 mV, 0.89 UI | 274.8 mV, 0.79 UI | 278.0 mV, 0.90 UI | 200 mV, 0.55 UI at slow |
| Inner eye, first minus last 64 checked bits | -5.1 mV | +15.0 mV | +2.6 mV | ±5 mV |
| Near-end swing, main tap with the post tap static | 431 mV | 477 mV | 418 mV | 400 mV target |
| Sampling offset from the pad-eye centre, lane / prediction from the clock-path delays | +0.044 / +0.016 UI | -0.034 / -0.053 UI | -0.003 / -0.035 UI | within 0.05 UI of each other |
| Model eye height against the lane, same bits | -1.4% | +0.1% | -1.2% | ±20% |
| Energy, whole slice at 1 Gb/s, lane / energy model | 11.54 / 11.52 pJ/b | 10.72 / 10.70 pJ/b | 12.37 / 12.37 pJ/b | 15 pJ/b at typical (stretch 8) |
| Energy a wire, 16 wires sharing one clock path, energy model | 5.15 pJ/b | 4.83 pJ/b | 5.50 pJ/b | |
| Half-speed lane at 0.5 Gb/s (`lane_half`): bit errors, pad eye, energy | 0 of 127, 279.8 mV and 0.95 UI, 12.54 pJ/b | | | 0 at typical |
| Idle of 10 us (`idle`): shift of the first word's PI edges, edges lost or added | -1.9 ps, 0 | +14.9 ps, 0 | -2.8 ps, 0 | ±50 ps, 0 |
| Clock gate, idle entry and exit at 100 phases 10 ps apart (`clock_gate`): runts, narrowest pulse, divider edges lost / added | 0, 0.524 ns, 0 / 0 | 0, 0.516 ns, 0 / 0 | 0, 0.530 ns, 0 / 0 | 0, 0.4 ns, 0 / 0 |
| Idle: receiver's parked margins, first node under and second over the replica's level / worst duty cycle of the first eight cycles after exit | 164 and 398 mV / 53.0% | 146 and 383 mV / 57.9% | 195 and 435 mV / 57.1% | 100 mV / 45 to 55% |
| Held wires at fast process and 125 C minus the clock wire's running low level, data / clock (`held_levels`) | | | -23.5 / -27.2 mV | at most 0 |
| Forwarded clock wire's far-end mean, driver alone (`clock`, `signoff/sc_driver.toml`), extracted | +13.6 mV | +7.0 mV | +35.5 mV | ±40 mV |
| Driver DRC errors / LVS (`signoff/sc_driver.toml`) | 0 / match | | | 0 / match |
| Crosstalk of both neighbours at the victim's sampling phase (`model`) | 35.6 mV | 50.9 mV | 29.3 mV | |
| Model eye width, estimate at 1e-12 (`model`) | 0.476 UI | 0.260 UI | 0.555 UI | 0.15 UI at slow |
| Model PI INL and loop dither, peak | 0.008 / 0.047 UI | 0.024 / 0.061 UI | 0.003 / 0.041 UI | |
| Model relock after 10 us of idle, 0.1 UI of drift: words until the worst lane's sampling error first re-enters the 5 to 95 % range of its locked error (seed 1) | 79 words | 21 words | 14 words | 100 words |
| Model first word after idle, bit errors | 0 | 0 | 0 | 0 |
| Logic bench around the model (`logic`, logic at bf3a891, model corners from the `model` bench at 2937e1b): failed cases, relock counted as the model's, first word | 0 of 15, 20 words, 0 errors | | | 0, 100 words, 0 |
| Logic through the OpenROAD flow, routed (`flow`): setup / hold slack with the 5% derate at ss_100C_1v60 and at ff_n40C_1v95 | | -0.23 / +0.18 ns | +1.13 / -0.18 ns | 0 / 0 ns |
| Route violations, antenna nets, slew / capacitance / fanout violators, unconstrained end points (`flow`) | 0, 11, 25 / 6 / 0, 0 | | | 0 each |
| Smallest setup / hold margin of the transmit bits at the retimer over the routed logic's arrival windows (`tx_path`) | 2054 / 281 ps | 310 / 1397 ps | 2695 / -140 ps | 0 / 0 |
| PI smallest / largest step, 500 MHz (`pi`) | 18.4 / 39.7 ps | 18.2 / 46.5 ps | 20.1 / 37.0 ps | above 0, at most 62.5 ps |
| PI smallest / largest step, 250 MHz | 47.2 / 73.3 ps | 19.5 / 106.6 ps | 41.9 / 92.5 ps | above 0, at most 125 ps |
| PI smallest / largest step at typical transistors, 1.71 V and -40 C, 500 / 250 MHz | 19.6 / 39.4 ps, 46.4 / 77.1 ps | | | as above |
| PI edge displacement after a one-code step | 65.1 ps | 315.2 ps | 340.1 ps | 62.5 ps |
| Clock receiver duty cycle, 150 to 600 mVpp, mean ±150 mV (`clock_receiver`, two-stage receiver of f2c367a, `signoff sim` on 2026-12-23) | 48.7% | 51.8% | 48.1% | 45 to 55% |
| Clock receiver duty cycle at slow transistors, 1.71 V and -40 C (`clock_receiver`, same run) | | 50.8% | | 45 to 55% |
| Slicer resolve for 20 mV (`slicer`) | | 347 ps | | 400 ps at slow |
| Slicer offset, 3 sigma of 30 mismatch samples (`slicer_offset`) | -30.8 to +31.9 mV | | | ±40 mV |
| Demux setup / hold margin (`demux`) | 743 / 506 ps | 663 / 385 ps | 688 / 601 ps | 200 ps |
| Channel loss at 500 MHz / vector-fit pulse error (`channel`) | 3.18 dB / 0.04% | | | 2.7 to 3.3 dB / 5% |

The lane carries PRBS7 error-free at every corner on the extracted driver with the codes that the logic found on the model of the same corner, and at 0.5 Gb/s at typical in half-speed mode. Both pad-eye rows are met at slow on the extracted driver with real neighbours. A 10 us idle on transistors moves the receive clock edges of the first data word by at most 14.9 ps and loses or adds no divider edge at any corner. The word logic now runs at the 125 MHz word rate, and the logic bench passes on the model corners written from the `model` bench at 2937e1b.

The open items are listed with their reasons in `signoff/pending`:
- The routed flow of the logic, inside the sign-off run, where it took 29.9 and 34.0 minutes on 4 threads in two CI runs, against the plan's 30. It routes clean and meets hold at slow and setup at fast, but misses setup at slow by 0.23 ns (the half-cycle path into the falling launch bank and lane 0's status into its word FIFO) and hold at fast by 0.18 ns (`tx_bits` d0 against the post tap's p3, which `tx_path` shows as a 141 ps hold miss at the retimer), and leaves 11 antenna nets, 25 slew and 6 capacitance violators. The logic is 51,489 cells against a budget of about 44,000.
- The PI's code-step disturbance (three attempts recorded), the eye drift of the first against the last 64 bits at typical and slow, and the receiver's duty cycle in the first cycles after idle at slow and fast (four held levels and the two-stage receiver run).
- The held level at ff, 1.89 V and 125 C with resistors and capacitors high, found at the crossed corners, and the leakage bound of the receiver's second coupling node, which `held_levels` does not compute yet.
- The stretch energy of 8 pJ/b, missed by 3.5 pJ/b, and the CPU budget.

None of these rows is shown out of reach by analysis and three recorded attempts. The two-stage receiver did not mend the duty cycle after idle: the `idle` bench reads 53.0, 57.9 and 57.1% at typical, slow and fast (extracted driver, CI run at fc1d3a2), its first cycle at slow and a decay over eight cycles at fast, because the wire's mean after the restart, which both stages pass, still differs from its mean before the stop, and that difference's cause in the driver copy is not found. The others have a planned change that has not been run: the interpolator with a Gray-coded code flop bank for the step disturbance, and for the flow a full-cycle path into the falling launch bank, hold padding of d0 and the exchange status flops beside their lanes. The whole CI run at fc1d3a2 took 50.0 minutes on 8 cores, the flow included, and ended SIGNOFF OPEN for the slice, with the same nine failing rows as at 3e2f37b, each on the pending list, and SIGNOFF PASS for the driver's configuration (55.5 minutes at 3e2f37b, 105.1 minutes at 53d69b8 on a slower host). The model's relock counts a single random draw (seed 1), which gives 79 words at typical with the two-stage receiver against 14 before; over seeds 1 to 100 on the model corner files of the `model` bench at 2937e1b (single-stage receiver) the count gives a median of 15, 34 and 14 words at typical, slow and fast, with 6, 12 and 0 draws over 100 words (202, 201 and 68 at most). Each draw over 100 words is a lane whose 5 to 95 % range from before idle lies between two PI code levels after the idle drift, so that the count waits for the drift of 1 UI per 100 us to slide a level back into that range while the lane already dithers about the eye centre; with the range widened by one PI step (1/32 UI) on each side the same draws give at most 14, 36 and 14 words at typical, slow and fast (`relock_after_idle` of `model/loop.py`, run outside the bench). The datasheet in `doc/datasheet.rst` gives every corner's figures with their source, the energy of each block at 1 and 0.5 Gb/s, the bits simulated, the logic's flow figures and the driver's layout.

## Blocks

Every block is one subcircuit in `circuits/`, with `vdd` and `vss` as its last ports. The lane and the block testbenches give each block its own supply, so energy is read by block.

| Block | Signal ports | In the lane |
|---|---|---|
| `tx_clock_gate` | `clk_in idle clk_out` | 1 |
| `tx_clock_divider` | `clk p0 p1 p2 p3` | 1 |
| `tx_retimer` | `d0..d3 p0..p3 main0..main3 post0..post3` | 1 |
| `tx_serializer` | `d0..d3 p0..p3 out` | 2 |
| `tx_predriver` | `in up upb dn dnb` | 3 |
| `sc_driver` | `up upb dn dnb post_up post_upb post_dn post_dnb code0..code4 pad` | 2 |
| `pad_esd` | `pad` | 4 |
| `rx_clock_receiver` | `in settle hold out` | 1 |
| `wire_hold` | `pad enable` | 2 |
| `rx_clock_divider` | `clk i q ib qb` | 1 |
| `phase_interpolator` | `i q ib qb code0..code5 half_speed clk clkb` | 2 |
| `slicer` | `in ref clk q qb` | 4 |
| `reference_divider` | `ref` | 1 |
| `rx_demux` | `d_even d_odd clk clkb lane_clk q0..q3 divide` | 2 |

`sc_driver` is the one drawn block. `layout/sc_driver.py` draws it with klayout.db into `build/layout/sc_driver.gds` (`make layout`, about 86 x 43 um), and every bench of `signoff/articl.toml` simulates its extracted netlist, capacitance only. Its estimated wire loads sit in `circuits/sc_driver_wires.spice`, which benches add to schematic runs of the driver only. Each half of the driver runs its pass switch and plate switches from a local copy of its gate two stages late, and pre-charges its line through a NAND (up) or NOR (down) of the gate and that copy, so each line pre-charges for its own half's idle phase with a non-overlap against its own pass switch.

`tx_clock_gate` takes `idle` up in two flops on the falling edge of `clk_in`, and the second flop's slave is the latch that enables the gate while `clk_in` is low. An `idle` edge at any phase of the 1 GHz clock therefore stops or restarts `clk_out` low between whole pulses, and an edge in the low half of period n first holds back or passes pulse n + 3. The synchroniser's masters hold while `clk_in` is low, so every bench sets their start state (`GATE_START` in `benches/lane.py`).

`phase_interpolator` mixes its driven phases through binary-weighted resistor groups into two filtered nodes, and a self-biased complementary comparator of low-threshold devices squares each output, so that its stack of a tail and an input device of each kind still swings rail to rail at 1.71 V and -40 C. Its step rows hold at the twelve crossings of tt, ss and ff with 1.71 and 1.89 V and -40 and 125 C (`make crossed`, `doc/crossed_corners.rst`), and CI runs it at typical transistors, 1.71 V and -40 C besides the sign-off corners.

`rx_demux` has one port more than the plan. The data instance has `divide` high and drives `lane_clk`, divided from its own PI clock. The edge instance has `divide` low and retimes onto that clock. The forwarded-clock copy of `sc_driver` ties `post_up` and `post_dn` low and `post_upb` and `post_dnb` high, so its post pass switches stay open while the cell matches the data copy. `pad_esd` uses gate-off MOS clamps, as the kit's ESD diode models stop ngspice's transient solver when forward biased.

`rx_clock_receiver` has two AC-coupled stages of low-threshold devices. A MIM capacitor couples the pad into an inverter with a shorted load (gain near 2) biased at its trip point from a replica, so the clock wire's mean drops out; a second MIM couples that output into a second inverter held at the same replica's level, so it switches at the first stage's own mean and the first stage's offset drops out. `settle` shorts both feedback resistors with 23 kohm from reset, and `hold` opens both in idle. The first coupling node parks under its trip point in idle and the second over it. Its output is inverted. Its duty cycle stays within 48.1 to 51.8% at the sign-off corners and at the four crossings of `benches/crossed/crossed.toml`, ss, 1.71 V and -40 C among them (`clock_receiver`, `signoff sim` on 2026-12-23 at f2c367a). `wire_hold` holds a wire at 0.40 VDD through kit resistors while `enable` is high, from reset until the clock starts and in idle, just under the clock wire's running low level, so that the receiver's coupling node parks close enough to its trip point for the first pulse after idle to lift it over. Both holds sit at the RX end.

## Logic

`rtl/articl_logic.sv` is one synthesisable top for all 16 wires, with a `tx_clk` domain (250 MHz, stops in idle), one `rx_lane_clk` domain a lane and a `cfg_clk` domain (125 MHz) for the registers and the training sequencer. It contains the PRBS7 generators and checkers, the additive PRBS7 scrambler of user words, the 8:4 and 4:8 stages, word alignment with a FIFO a lane, the bang-bang phase detector and second-order loop, the margin scan over the pre-charge codes 7, 9, 11, 13 and 15, and the idle protocol with fill words marked by word count. Only the 8:4 and 4:8 stages work every 250 MHz cycle. The word logic loads on a word enable every second cycle, and all its paths are two-cycle paths, which `flow/word_paths.sdc` names. The loop is pipelined one stage a word, so a word's first sample reaches the code that it steers 7 words later. The sequencer's waits count words in both modes, and `half_speed` is taken only while `idle_active` reads 1. A change clears `train_done`, and training starts again after the exit from idle. A register read takes `reg_addr` on the `cfg_clk` edge that samples `reg_read`, and `reg_rdata` is valid after the second edge from that one.

| Address | Register | Bits |
|---|---|---|
| 0x00 | control | 0 train_start, 1 idle, 2 half_speed, 3 freeze, 4 prbs_mode |
| 0x01 | status | 0 train_done, 1 train_fail, 2 idle_active, 3 all lanes locked, 4 rx_settle, 5 rx_hold, 6 wire_hold |
| 0x02 | loop | 3:0 loop_gain_p (reset 4), 7:4 loop_gain_i (reset 2), 13:8 edge_offset (reset 16) |
| 0x03 | words | word count since alignment |
| 0x10 + i | lane i | 4:0 precharge_code (reset 11), 13:8 pi_code, 21:16 lane_width, 27:24 idle_slips |
| 0x20 + i | errors i | 15:0 checker errors, cleared by a write |

The cocotb bench in `tb/` closes the loops around the word-accurate view of the model (`model/word.py`, `model/loop.py`) in Icarus, on the three corner files in `tests/cases/model_*.json`, which `tb/corner_cases.py` writes from a signoff run of the `model` bench (now the run at 2937e1b). `tb/train.py` trains the 16 lanes on a corner's `model.json`, and with `--half-speed` at 0.5 Gb/s.

`flow/run.sh` runs the stock OpenROAD flow (OpenROAD-flow-scripts at `$FLOW_HOME`, platform sky130hd) on `articl_logic` with `flow/config.mk` and `flow/articl_logic.sdc`. It hardens `articl_rx_lane` once with its own configuration and SDC in `flow/articl_rx_lane/`, places it 16 times in two rows facing the shared logic, and routes the top. `flow/bench.py` (`make flow`, and the `flow` bench of the sign-off run) runs it with its OpenROAD sessions in run slots and reads the DRC, antenna, slack, slew, capacitance, fanout and unconstrained figures of the routed top and lane at the slow and fast Liberty corners in both speed modes, each figure the worst of them, and the transmit bits' insertion delay and arrival windows that the transistor benches' stand-in flops take up. `make cells` counts the cells and flops of each block from a synthesis with the hierarchy kept.

## Use

The project needs ngspice, Icarus Verilog, Yosys, Magic and Netgen, OpenROAD-flow-scripts with OpenROAD and KLayout for the flow, Python 3 with the packages in `requirements.txt` (NumPy, SciPy, scikit-rf, cocotb, pytest, Matplotlib, KLayout's Python module), the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`.

```
make setup lane     # install the Python packages, then run the transistor lane at typical
make test           # unit tests of the measurement code and the benches
```

`make signoff` runs every check of the slice at every corner, and CI also runs `signoff run signoff/sc_driver.toml` for the drawn driver's DRC, LVS, row and layout fault. Every simulation that a bench starts takes one of a fixed number of machine-wide run slots (`benches/kit.py`), sized so that the largest run in every slot, with 2 GB for the rest, fits in 80 % of the machine's memory, and no more than the cores (8 on a machine of 24 GB and 8 cores). Benches started side by side by hand share them too. The lane, bench and sign-off targets draw the driver first (`make layout`). `make bench BENCH=model CORNER=slow` runs one bench at one corner. `make crossed` runs the shorter block benches outside CI at four crossings of process, supply, temperature and passives (`benches/crossed/crossed.toml`), and the held-levels bench at the three fast crossings at 125 C, and `doc/crossed_corners.rst` records what they gave. `make flow` runs the logic through the OpenROAD flow into `build/flow`.

Four planted faults check that sign-off catches a slip. Each is a patch in `tests/faults/` that the run applies to a copy.

| Patch | Slip | Row that must fail |
|---|---|---|
| `logic_swapped_vote.patch` | early and late votes of the phase detector swapped | `logic_bench` |
| `clock_replica_ratio.patch` | clock receiver's replica PMOS drawn at the NMOS width | `clock_receiver_duty` |
| `post_cap_main_size.patch` | driver's post-tap capacitors drawn at the main-tap size, in the schematic and the layout alike | `model_eye_width` (slow) |
| `sc_driver_pad_via.patch` | via row between the pad strap and the down pass switch left out of the layout (`signoff/sc_driver.toml`) | `lvs` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the driver's estimated wire loads |
| `layout/` | the klayout.db script that draws `sc_driver` |
| `benches/` | ngspice testbenches, the channel ladder and the lane script (`lane`, `model` and `half` stages), the idle and held-level benches |
| `model/` | the NumPy model: channel fit, pulse responses, statistical eye, loop, word-accurate lane, energy |
| `rtl/` | the SystemVerilog logic |
| `tb/` | the cocotb bench around the model, the training run and the Icarus reset test |
| `flow/` | the OpenROAD flow script, its configuration, SDC and report readers |
| `signoff/` | the sign-off configurations (`articl.toml` for the slice, `sc_driver.toml` for the drawn driver), the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, plots made by `doc/plots.py` |
| `tests/` | unit tests, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
