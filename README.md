# Articl

Articl is one data slice of a 16-bit chiplet bus on a silicon interposer, built in SKY130 at 1.8 V. Each wire carries 1 Gb/s NRZ over 5 mm from a switched-capacitor driver to a half-rate receiver. A 1 GHz clock is forwarded on a matched wire through a copy of the driver, and the receiver places its data and edge clocks with two 6-bit phase interpolators.

The switched-capacitor driver pre-charges two series MIM capacitors and shares their charge with the wire in turn, so the line settles at VDD/2 with no termination and a swing of 3αVDD/(2+α), about 0.4 Vpp at the near end. A post-cursor copy scaled by 0.15 de-emphasises, and a 5-bit pre-charge switch array (default code 11) sets the pre-emphasis.

```
 TX die                                                                   RX die
 4 bits @ 250 MHz -> tx_retimer -> tx_serializer x2 -> tx_predriver -> sc_driver -> pad ~~ 5 mm ~~ pad -+-> slicer x4 -> rx_demux x2 -> 4 + 4 bits, lane_clk
                        ^ p0..p3                         (main, post)   (main + post)                  |      ^ ref      ^ data and edge clocks
 1 GHz -> tx_clock_gate -> tx_clock_divider                                                            |  reference_divider
              |                                                                                        |
              +-> tx_predriver -> sc_driver copy -> pad ~~ 5 mm ~~ pad -> rx_clock_receiver -> rx_clock_divider -> phase_interpolator x2
```

## Results

RESULTS_TABLE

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
| `rx_clock_receiver` | `in out` | 1 |
| `rx_clock_divider` | `clk i q ib qb` | 1 |
| `phase_interpolator` | `i q ib qb code0..code5 half_speed clk clkb` | 2 |
| `slicer` | `in ref clk q qb` | 4 |
| `reference_divider` | `ref` | 1 |
| `rx_demux` | `d_even d_odd clk clkb lane_clk q0..q3 divide` | 2 |

`rx_demux` has one port more than the plan. The data instance has `divide` high and drives `lane_clk`, divided from its own PI clock. The edge instance has `divide` low and retimes onto that clock.

## Use

The project needs ngspice, Python 3 with NumPy and pytest, the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`.

```
make setup lane     # install the Python packages, then run the transistor lane at typical
make test           # unit tests of the measurement code and the benches
```

`make signoff` runs every check at every corner, as CI does.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block |
| `benches/` | ngspice testbenches, the channel model and the lane script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes |
| `tests/` | unit tests, with inputs in `tests/cases/` |
