import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import kit  # noqa: E402
from model.channel import (  # noqa: E402
    DC_PROBE, POINTS, PULSE_EDGE, PULSE_START, PULSE_STOP, PULSE_WIDTH, SOURCE_RESISTANCE, STEP, Z0, ChannelError,
    fft_response, largest_gain, model_response, onset_delay, open_end_transfer, pulse_error_pct, vector_fit)

LADDER = pathlib.Path(__file__).resolve().parent / "channel_ladder.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


# NGSPICE RUNS

def run_ngspice(folder, name, deck):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    result = kit.run(["ngspice", "-b", f"{name}.sp"], cwd=folder)
    (folder / f"{name}.log").write_text(result.output)
    if result.returncode != 0:
        raise ChannelError(f"ngspice exited with {result.returncode} on {folder / name}.sp")
    return result.output


def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ChannelError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ChannelError(f"{path}: no data rows")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise ChannelError(f"{path}: no column {missing}")
    try:
        table = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError as error:
        raise ChannelError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise ChannelError(f"{path}: ragged or non-finite table")
    return table[:, 0], {name: table[:, header.index(name.lower())] for name in names}


# LANE TERMINATIONS

def neighbour_terminations(prefix):
    # near ends through the bench source impedance, far ends on their pads
    lines = []
    for side in ("a", "b"):
        node = f"{prefix}{side}"
        lines += [
            f"V{node}_src {node}_src 0 0",
            f"R{node}_src {node}_src {node}_mid 200",
            f"C{node}_src {node}_mid {node}_near 220f",
            f"R{node}_bias {node}_near mid 100k",
            f"X{node}_pad {node}_far vdd_bench 0 pad_esd",
        ]
    return "\n".join(lines) + "\n"


def ladder(prefix, near, far):
    return (f"X{prefix}ladder {prefix}a_near {near} {prefix}b_near {prefix}a_far {far} {prefix}b_far 0 channel_ladder\n"
            + neighbour_terminations(prefix))


def deck_head(title, header, netlist):
    return (f"{title}\n.include {header}\n.include {netlist}\n.include {LADDER}\n"
            "Vbench vdd_bench 0 {vdd}\nVmid mid 0 {vdd/2}\n")


# S-PARAMETERS OF THE MIDDLE WIRE

def sparameter_deck(header, netlist):
    body = deck_head("middle wire S-parameters", header, netlist)
    for driven in (1, 2):
        prefix = f"d{driven}"
        ports = {1: f"{prefix}p1", 2: f"{prefix}p2"}
        body += ladder(prefix, ports[1], ports[2])
        for port, node in ports.items():
            if port == driven:
                body += f"V{prefix}_s {prefix}_s 0 dc 0 ac 1\nR{prefix}_s {prefix}_s {node} {Z0}\n"
            else:
                body += f"R{prefix}_load{port} {node} 0 {Z0}\n"
    vectors = [f"d{d}p{p}" for d in (1, 2) for p in (1, 2)]
    lets = "".join(f"let {v}_re = real(v({v}))\nlet {v}_im = imag(v({v}))\n" for v in vectors)
    columns = " ".join(f"{v}_re {v}_im" for v in vectors)
    body += (
        ".control\nset wr_vecnames\nset wr_singlescale\n"
        f"ac lin 1 {DC_PROBE:g} {DC_PROBE:g}\n{lets}wrdata sparam_dc.txt {columns}\n"
        f"ac lin {POINTS} {STEP:.6e} {POINTS * STEP:.6e}\n{lets}wrdata sparam.txt {columns}\n"
        ".endc\n.end\n"
    )
    return body, vectors


def ladder_sparameters(folder, header, netlist):
    """S-parameters (Z0 = 50 ohm) of the middle wire, neighbours terminated as in the lane.

    Returns frequencies 0, STEP, ... POINTS STEP and S of shape (POINTS + 1, 2, 2),
    with the DC row taken at DC_PROBE.
    """
    folder = pathlib.Path(folder)
    deck, vectors = sparameter_deck(header, netlist)
    for stale in ("sparam.txt", "sparam_dc.txt"):
        (folder / stale).unlink(missing_ok=True)
    run_ngspice(folder, "sparam", deck)
    rows = []
    for name in ("sparam_dc.txt", "sparam.txt"):
        names = [f"{v}_{part}" for v in vectors for part in ("re", "im")]
        _, columns = read_table(folder / name, names)
        rows.append({v: columns[f"{v}_re"] + 1j * columns[f"{v}_im"] for v in vectors})
    count = POINTS + 1
    s = np.zeros((count, 2, 2), dtype=complex)
    for driven in (1, 2):
        for port in (1, 2):
            voltage = np.concatenate([rows[0][f"d{driven}p{port}"], rows[1][f"d{driven}p{port}"]])
            if len(voltage) != count:
                raise ChannelError(f"{len(voltage)} frequency points, expected {count}")
            s[:, port - 1, driven - 1] = 2 * voltage - (1 if port == driven else 0)
    return STEP * np.arange(count), s


# FITTED TWO-PORT

def fit_subcircuit(poles, residues, constants, delay, name="channel_fit", capacitance=1e-12):
    """SPICE two-port of a pole-residue S model, each transfer term behind a matched T line.

    poles holds one of each conjugate pair, residues is (4, len(poles)) in the order
    s11, s12, s21, s22, and constants the four direct terms.
    """
    poles = np.asarray(poles, dtype=complex)
    residues = np.asarray(residues, dtype=complex)
    if residues.shape != (4, len(poles)) or len(constants) != 4:
        raise ValueError("need residues of shape (4, poles) and four constants")
    if np.any(poles.real >= 0):
        raise ValueError("unstable pole in the fit")
    root = np.sqrt(Z0)
    lines = [f".subckt {name} p1 p2"]

    # PORTS
    for port in (1, 2):
        lines += [
            f"Vsense{port} p{port} s{port} 0",
            f"Rport{port} s{port} 0 {Z0:g}",
            f"Ba{port} a{port} 0 V={1 / (2 * root):.10g}*v(p{port})+{root / 2:.10g}*i(Vsense{port})",
            f"Tdelay{port} a{port} 0 a{port}d 0 Z0={Z0:g} TD={delay:.6e} REL=10",
            f"Rdelay{port} a{port}d 0 {Z0:g}",
        ]

    # STATES
    # Each state is scaled by the pole magnitude so that it swings like its input.
    outputs = {1: [], 2: []}
    for term, (i, j) in enumerate(((1, 1), (1, 2), (2, 1), (2, 2))):
        source = f"a{j}" if i == j else f"a{j}d"
        direct = float(np.real(constants[term]))
        if direct != 0:
            outputs[i].append((source, direct))
        for k, pole in enumerate(poles):
            size = abs(pole)
            state = f"x{i}{j}_{k}"
            if pole.imag == 0:
                lines += [f"C{state} {state} 0 {capacitance:g}",
                          f"R{state} {state} 0 {1 / (size * capacitance):.10g}",
                          f"G{state} 0 {state} {source} 0 {size * capacitance:.10g}"]
                outputs[i].append((state, residues[term, k].real / size))
            else:
                sigma, omega = pole.real, pole.imag
                for part in ("r", "i"):
                    lines += [f"C{state}{part} {state}{part} 0 {capacitance:g}",
                              f"R{state}{part} {state}{part} 0 {1 / (-sigma * capacitance):.10g}"]
                lines += [f"G{state}r_in 0 {state}r {source} 0 {size * capacitance:.10g}",
                          f"G{state}r_x 0 {state}r {state}i 0 {-omega * capacitance:.10g}",
                          f"G{state}i_x 0 {state}i {state}r 0 {omega * capacitance:.10g}"]
                outputs[i].append((f"{state}r", 2 * residues[term, k].real / size))
                outputs[i].append((f"{state}i", -2 * residues[term, k].imag / size))

    # REFLECTED WAVES
    for port in (1, 2):
        for index, (node, gain) in enumerate(outputs[port]):
            lines.append(f"Gb{port}_{index} 0 s{port} {node} 0 {2 / root * gain:.10g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write_fit(fit, delay, path, name="channel_fit"):
    text = ("* Vector fit of the middle 5 mm wire with its neighbours terminated as in the lane\n"
            + fit_subcircuit(fit.poles, fit.residues, fit.constant_coeff, delay, name))
    pathlib.Path(path).write_text(text)
    return path


# PULSES IN NGSPICE

def pulse_deck(header, netlist, fit_file):
    source = (f"PWL(0 0 {PULSE_START:.4e} 0 {PULSE_START + PULSE_EDGE:.4e} 1 "
              f"{PULSE_START + PULSE_WIDTH:.4e} 1 {PULSE_START + PULSE_WIDTH + PULSE_EDGE:.4e} 0)")
    return (
        deck_head("ladder and fitted channel pulses", header, netlist)
        + f".include {fit_file}\n"
        + f"Vpulse pulse 0 {source}\n"
        + f"Rladder_src pulse lad_near {SOURCE_RESISTANCE:g}\n"
        + ladder("l", "lad_near", "lad_far")
        + f"Rfit_src pulse fit_near {SOURCE_RESISTANCE:g}\n"
        + "Xfit fit_near fit_far channel_fit\n"
        + "Rfit_leak fit_far 0 1e12\n"
        + f".tran 2p {PULSE_STOP:.4e} 0 5p\n"
        + ".control\nset wr_vecnames\nset wr_singlescale\nrun\n"
        + "wrdata pulse.txt v(lad_far) v(fit_far)\n.endc\n.end\n"
    )


def ngspice_pulses(folder, header, netlist, fit_file):
    folder = pathlib.Path(folder)
    (folder / "pulse.txt").unlink(missing_ok=True)
    run_ngspice(folder, "pulse", pulse_deck(header, netlist, fit_file))
    time, columns = read_table(folder / "pulse.txt", ["v(lad_far)", "v(fit_far)"])
    return time, columns["v(lad_far)"], columns["v(fit_far)"]


def characterise(folder, header, netlist):
    """Ladder S-parameters, vector fit, and the pulse checks. Returns the figures and the fit file."""
    folder = pathlib.Path(folder)
    frequencies, s = ladder_sparameters(folder, header, netlist)
    delay = onset_delay(frequencies, s[:, 1, 0])
    fit = vector_fit(frequencies, s, delay)
    fit_file = write_fit(fit, delay, folder / "channel_fit.spice")
    time, ladder_pulse, fit_pulse = ngspice_pulses(folder, header, netlist, fit_file)
    fft_pulse = fft_response(frequencies, open_end_transfer(s), time)
    fitted_s = model_response(fit, frequencies[1:], delay)
    return {
        "fit_error_pct": pulse_error_pct(ladder_pulse, fit_pulse),
        "fft_pulse_error_pct": pulse_error_pct(ladder_pulse, fft_pulse),
        "fit_s_error_max": float(np.max(np.abs(fitted_s - s[1:]))),
        "fit_largest_gain": largest_gain(fitted_s),
        "fit_delay_ps": delay * 1e12,
        "fit_poles": int(np.sum(np.where(np.asarray(fit.poles).imag == 0, 1, 2))),
        "ladder_peak_mv": float(np.max(np.abs(ladder_pulse)) * 1e3),
    }, fit_file
