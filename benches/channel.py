#!/usr/bin/env python3

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

LADDER = Path(__file__).resolve().parent / "channel_ladder.spice"

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import channel_fit  # noqa: E402
import kit  # noqa: E402

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

DECK = """channel loss at 500 MHz
.include {header}
.include {netlist}
.include {ladder}

* SUPPLIES
Vdd vdd 0 {{vdd}}
Vmid mid 0 {{vdd/2}}

* SOURCE AT THE MIDDLE NEAR END
Vsource near_m 0 dc {{vdd/2}} ac 1

* CHANNEL AND PADS
* The middle far end is left open, without its bump and pad, as the loss is defined
* from an ideal source into an open end.
Xchannel near_a near_m near_b far_a far_m far_b 0 channel_ladder far_m_bump=1e-21
Xpad_near_a near_a vdd 0 pad_esd
Xpad_near_m near_m vdd 0 pad_esd
Xpad_near_b near_b vdd 0 pad_esd
Xpad_far_a far_a vdd 0 pad_esd
Xpad_far_b far_b vdd 0 pad_esd

* NEIGHBOUR DRIVERS
* Keep the bias resistors near 10k. At 100k and above the operating point of
* the neighbour wires failed with NaN at some corners, while 10k moves the
* loss by less than 0.001 dB.
Cdrive_a near_a drive_a 220f
Rdrive_a drive_a 0 200
Rbias_a near_a mid 10k
Cdrive_b near_b drive_b 220f
Rdrive_b drive_b 0 200
Rbias_b near_b mid 10k

.control
ac lin 1 500meg 500meg
let ratio = abs(v(near_m)) / abs(v(far_m))
echo "channel_result" $&ratio
.endc
.end
"""


def fail(message):
    print(f"channel: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        temp = float(os.environ.get("SIGNOFF_TEMP", "25"))
    except (KeyError, ValueError) as error:
        fail(f"bad or missing environment: {error}")

    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    deck = run_dir / "channel.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, ladder=LADDER, temp=temp))

    result = kit.run(["ngspice", "-b", deck.name], cwd=run_dir)
    (run_dir / "channel.log").write_text(result.output)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}")

    found = re.findall(r"^channel_result\s+(\S+)\s*$", result.output, re.MULTILINE)
    if len(found) != 1:
        fail("no result line in the ngspice output")
    try:
        ratio = float(found[0])
    except ValueError:
        fail(f"unreadable result {found[0]!r}")
    if not math.isfinite(ratio) or ratio <= 0:
        fail(f"result {ratio} is not a positive number")

    print(f"loss_500mhz_db = {20 * math.log10(ratio):.4f}")

    # vector fit against the ladder, both pulses from ngspice
    try:
        figures, fit_file = channel_fit.characterise(run_dir / "fit", header, netlist)
    except (channel_fit.ChannelError, ValueError, np.linalg.LinAlgError) as error:
        fail(f"fit: {error}")
    for name, value in figures.items():
        if not math.isfinite(value):
            fail(f"{name} is {value}")
    print(f"fitted model in {fit_file}, {figures['fit_poles']} poles behind a "
          f"{figures['fit_delay_ps']:.1f} ps T line")
    print(f"fit_error_pct = {figures['fit_error_pct']:.4f}")
    print(f"fft_pulse_error_pct = {figures['fft_pulse_error_pct']:.4f}")
    print(f"fit_s_error_max = {figures['fit_s_error_max']:.3e}")
    print(f"fit_largest_gain = {figures['fit_largest_gain']:.5f}")
    print(f"ladder_pulse_peak_mv = {figures['ladder_peak_mv']:.1f}")
    kit.print_usage()


if __name__ == "__main__":
    kit.priority = kit.PROMPT
    main()
