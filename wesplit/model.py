# ------------------------------------------------------------------------------
# model.py
# Two-port model of the balun from block simulations
# ------------------------------------------------------------------------------

import argparse
import csv
import datetime
import json
import math
import os
import subprocess
import sys
from dataclasses import dataclass, field

import numpy as np
import skrf as rf
from skrf.circuit import Circuit
from skrf.network import connect

from wesplit import measure

# ==============================================================================
# Constants
# ==============================================================================

ROOT          = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
Z0            = measure.SOURCE_OHMS
T0            = 290.0
CENTER_HZ     = measure.CENTER_HZ
RIPPLE_LOW_HZ = measure.RIPPLE_LOW_HZ
STABLE_LOW_HZ = 0.1e9
STABLE_HIGH_HZ = 10e9

# The same sweeps as the ac bench, so that both sides meet the same points.
SWEEPS = {
    "band": "lin 81 2.40e9 2.48e9",
    "wide": "dec 40 0.1e9 10e9",
}
# three points about the centre, as tables need more than one row
NOISE_SWEEP = "lin 3 2.43e9 2.45e9"

# Nets of the whole circuit that join the blocks, as the benches name them.
NETS = ["rf_in", "g_p", "g_n", "vg", "vb_tail", "vb_fol", "out_p", "out_n", "vdd"]
OP_PROBES = {
    "rf_in":   "v(rf_in)",
    "g_p":     "v(xdut.g_p)",
    "g_n":     "v(xdut.g_n)",
    "vg":      "v(xdut.vg)",
    "vb_tail": "v(xdut.vb_tail)",
    "vb_fol":  "v(xdut.vb_fol)",
    "out_p":   "v(out_p)",
    "out_n":   "v(out_n)",
    "vdd":     "v(vdd)",
}
STAGE1_PROBES = ["xdut.xamp.xcore.d_p", "xdut.xamp.xcore.d_n"]

# ==============================================================================
# Blocks
# ==============================================================================


@dataclass
class Block:
    name:   str
    lines:  str
    ports:  list
    quiet:  list = field(default_factory=list)
    probes: list = field(default_factory=list)

    @property
    def noisy_ports(self):
        return [port for port in self.ports if port not in self.quiet]


# vdd is an ideal source in every bench, so the noise of its port goes
# nowhere and is not simulated. en stays a DC source, as in the benches.
BLOCKS = [
    Block("match",
          "XMATCH rf_in g_p g_n vg 0 wesplit_match",
          ["rf_in", "g_p", "g_n", "vg"]),
    Block("amp",
          "XAMP g_p g_n out_p out_n vb_tail vb_fol vdd 0 wesplit_amp",
          ["g_p", "g_n", "out_p", "out_n", "vb_tail", "vb_fol", "vdd"],
          quiet=["vdd"],
          probes=["xamp.xcore.d_p", "xamp.xcore.d_n"]),
    Block("bias",
          "XBIAS iref en vb_tail vb_fol vg vdd 0 wesplit_bias\n"
          "IREF vdd iref 20u\n"
          "VEN en 0 {vdd}",
          ["vb_tail", "vb_fol", "vg", "vdd"],
          quiet=["vdd"]),
    Block("load",
          "XMIX out_p out_n vmix vmixref 0 mixer_load\n"
          "VMIX vmix 0 1.8\n"
          "VMIXR vmixref 0 1.8",
          ["out_p", "out_n"]),
]

# ==============================================================================
# Decks
# ==============================================================================


class ModelError(Exception):
    pass


def includes(header, netlist):
    files = [header, netlist,
             os.path.join(ROOT, "spice", "wesplit.spice"),
             os.path.join(ROOT, "benches", "mixer_load.spice")]
    return "\n".join(f".include {path}" for path in files)


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale",
                      "set wr_vecnames", *lines, ".endc", ".end", ""])


def circuit_deck(header, netlist):
    saved = "v(out_p) v(out_n) v(rf_in) " + " ".join(f"v({probe})" for probe in STAGE1_PROBES)
    lines = ["op"]
    for net, probe in OP_PROBES.items():
        lines += [f"let op_{net} = {probe}", f'echo "op {net} $&op_{net}"']
    for sweep, spec in SWEEPS.items():
        lines += [f"ac {spec}", f"wrdata circuit_{sweep}.txt {saved}"]
    lines += [f"noise v(out_p,out_n) VS {NOISE_SWEEP}", "setplot previous",
              "wrdata circuit_noise.txt inoise_spectrum onoise_spectrum",
              "alter @vs[acmag]=0", "alter @vdd[acmag]=1"]
    for sweep, spec in SWEEPS.items():
        lines += [f"ac {spec}", f"wrdata circuit_ripple_{sweep}.txt v(out_p) v(out_n) v(vdd)"]

    return "\n".join([
        "wesplit model: whole circuit",
        includes(header, netlist),
        f".include {os.path.join(ROOT, 'benches', 'testbed.spice')}",
        "VDD vdd 0 dc {vdd} ac 0",
        "VEN en 0 {vdd}",
        "VS src 0 dc 0 ac 1",
        "RS src rf_in 50 noisy=0",
        control(lines),
    ])


# Each port is held by a source at the whole circuit's operating voltage, so
# the block keeps its bias. Driving one source at a time gives a column of
# the block's admittance matrix. The current of each source, copied to a node
# by a noiseless CCVS, gives the short-circuit noise currents, and a VCCS into
# an ideal coil turns one of a pair by 90 degrees for the imaginary part of
# their correlation.
def block_deck(block, header, netlist, bias):
    ports = block.ports
    noisy = block.noisy_ports
    omega = 2 * math.pi * CENTER_HZ
    body = [block.lines]
    for port in ports:
        body.append(f"VP_{port} {port} 0 dc {bias[port]:.9g} ac 0")
    for port in noisy:
        body += [f"HS_{port} s_{port} 0 VP_{port} 1",
                 f"GQ_{port} 0 q_{port} s_{port} 0 1",
                 f"LQ_{port} q_{port} 0 {1 / omega:.9g}"]

    saved = " ".join([f"i(vp_{port})" for port in ports] + [f"v({probe})" for probe in block.probes])
    lines = []
    for port in ports:
        lines.append(f"alter @vp_{port}[acmag]=1")
        for sweep, spec in SWEEPS.items():
            lines += [f"ac {spec}", f"wrdata {block.name}_{sweep}_{port}.txt {saved}"]
        lines.append(f"alter @vp_{port}[acmag]=0")

    # noise needs an input source with a gain; its value does not enter onoise
    lines.append(f"alter @vp_{noisy[0]}[acmag]=1")
    for index, first in enumerate(noisy):
        outputs = [(first, f"v(s_{first})")]
        for second in noisy[index + 1:]:
            outputs += [(f"{first}-{second}", f"v(s_{first},s_{second})"),
                        (f"{first}-q{second}", f"v(s_{first},q_{second})")]
        for name, output in outputs:
            lines += [f"noise {output} VP_{noisy[0]} {NOISE_SWEEP}", "setplot previous",
                      f"wrdata {block.name}_noise_{name}.txt onoise_spectrum"]

    return "\n".join([f"wesplit model: block {block.name}", includes(header, netlist),
                      *body, control(lines)])


def quadrature_factor(frequency):
    omega = 2 * math.pi * CENTER_HZ
    return 1j * 2 * math.pi * frequency / omega

# ==============================================================================
# ngspice
# ==============================================================================


def run_deck(directory, name, text):
    deck = os.path.join(directory, f"{name}.sp")
    log = os.path.join(directory, f"{name}.log")
    with open(deck, "w") as stream:
        stream.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=directory,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as stream:
        stream.write(result.stdout)
    failed = [line for line in result.stdout.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or failed:
        raise ModelError(f"ngspice failed on {deck} (exit {result.returncode}): "
                         + (failed[0] if failed else f"see {log}"))
    return result.stdout


def read_operating_point(text):
    bias = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "op":
            bias[words[1]] = float(words[2])
    missing = [net for net in OP_PROBES if net not in bias]
    if missing:
        raise ModelError(f"operating point lacks {', '.join(missing)}")
    return bias


def read(directory, name):
    path = os.path.join(directory, name)
    try:
        return measure.read_table(path, "frequency")
    except measure.DataError as error:
        raise ModelError(f"{path}: {error}") from None

# ==============================================================================
# Block networks
# ==============================================================================


@dataclass
class BlockResult:
    block:      Block
    frequency:  dict                      # sweep -> Hz
    admittance: dict                      # sweep -> f x N x N, into the block
    probes:     dict                      # sweep -> f x P x N, probe volts per port volt
    noise:      np.ndarray = None         # N' x N' short-circuit current correlation, A^2/Hz


def simulate_block(block, directory, header, netlist, bias):
    run_deck(directory, block.name, block_deck(block, header, netlist, bias))

    frequency, admittance, probes = {}, {}, {}
    count = len(block.ports)
    for sweep in SWEEPS:
        columns, probe_columns = [], []
        for port in block.ports:
            table = read(directory, f"{block.name}_{sweep}_{port}.txt")
            frequency.setdefault(sweep, table.scale)
            if not np.allclose(table.scale, frequency[sweep]):
                raise ModelError(f"{block.name}: the {sweep} sweeps differ in frequency")
            # a source's current flows out of the port node into the source
            columns.append([-table.complex(f"i(vp_{name})") for name in block.ports])
            probe_columns.append([table.complex(f"v({probe})") for probe in block.probes])
        points = len(frequency[sweep])
        admittance[sweep] = np.transpose(np.array(columns), (2, 1, 0))
        probes[sweep] = (np.transpose(np.array(probe_columns), (2, 1, 0)) if block.probes
                         else np.zeros((points, 0, count), dtype=complex))

    result = BlockResult(block, frequency, admittance, probes)
    result.noise = read_correlation(block, directory)
    return result


def noise_psd(directory, block, name):
    table = read(directory, f"{block.name}_noise_{name}.txt")
    center = measure.index_at(table.scale, CENTER_HZ)
    return float(table.real("onoise_spectrum")[center]) ** 2


# PSD(a - b) and PSD(a - alpha b) with alpha = j at the centre give both
# parts of E[a b*].
def correlation_from_psds(psd_a, psd_b, psd_difference, psd_quadrature, alpha):
    real = (psd_a + psd_b - psd_difference) / 2
    turned = (psd_a + abs(alpha) ** 2 * psd_b - psd_quadrature) / 2
    conj = np.conj(alpha)
    imag = (conj.real * real - turned) / conj.imag
    return real + 1j * imag


def read_correlation(block, directory):
    noisy = block.noisy_ports
    alpha = quadrature_factor(CENTER_HZ)
    matrix = np.zeros((len(noisy), len(noisy)), dtype=complex)
    for i, first in enumerate(noisy):
        matrix[i, i] = noise_psd(directory, block, first)
    for i, first in enumerate(noisy):
        for j in range(i + 1, len(noisy)):
            second = noisy[j]
            value = correlation_from_psds(matrix[i, i].real, matrix[j, j].real,
                                          noise_psd(directory, block, f"{first}-{second}"),
                                          noise_psd(directory, block, f"{first}-q{second}"),
                                          alpha)
            matrix[i, j] = value
            matrix[j, i] = np.conj(value)
    return matrix


def block_network(result, sweep):
    frequency = rf.Frequency.from_f(result.frequency[sweep], unit="hz")
    return rf.Network(frequency=frequency, s=rf.network.y2s(result.admittance[sweep], z0=Z0),
                      z0=Z0, name=result.block.name)

# ==============================================================================
# Joined circuit
# ==============================================================================


# Every net with more than one block, or a port of the whole, is one node.
# The whole is a four-port: rf_in, out_p, out_n and vdd.
def join(networks):
    frequency = networks["amp"].frequency
    ports = {name: Circuit.Port(frequency, name, z0=Z0) for name in ("rf_in", "out_p", "out_n", "vdd")}
    nodes = {}
    for block in BLOCKS:
        for index, net in enumerate(block.ports):
            nodes.setdefault(net, []).append((networks[block.name], index))
    connections = []
    for net, members in nodes.items():
        if net in ports:
            members = [(ports[net], 0)] + members
        connections.append(members)
    whole = Circuit(connections).network
    order = [whole.port_names.index(name) for name in ("rf_in", "out_p", "out_n", "vdd")]
    return subnetwork(whole, order)


def subnetwork(network, order):
    return rf.Network(frequency=network.frequency, s=network.s[:, order][:, :, order],
                      z0=network.z0[:, order])


def short(frequency):
    return rf.Network(frequency=frequency, s=-np.ones((len(frequency), 1, 1)), z0=Z0)


# vdd is an ideal source, a short at every frequency.
def three_port(whole):
    return connect(whole, 3, short(whole.frequency), 0)


# Ports out_p, out_n and rf_in become differential, common and single-ended.
def mixed_mode(network):
    reordered = subnetwork(network, [1, 2, 0])
    reordered.se2gmm(p=1)
    return reordered


def odd_two_port(mixed):
    return subnetwork(mixed, [2, 0])


def even_two_port(mixed):
    return subnetwork(mixed, [2, 1])


def delta(two_port):
    s = two_port.s
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def stability(two_port, low=STABLE_LOW_HZ, high=STABLE_HIGH_HZ):
    f = two_port.frequency.f
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    if not inside.any():
        raise ModelError(f"no point from {low:.4g} to {high:.4g} Hz")
    return float(np.min(two_port.stability[inside])), float(np.max(delta(two_port)[inside]))

# ==============================================================================
# Node voltages
# ==============================================================================


# Nodal admittance of the joined blocks over every net but vdd, with the 50
# ohm source at rf_in. vdd enters as a known voltage.
def nodal(results, sweep):
    nets = [net for net in NETS if net != "vdd"]
    points = len(results[0].frequency[sweep])
    matrix = np.zeros((points, len(nets), len(nets)), dtype=complex)
    supply = np.zeros((points, len(nets)), dtype=complex)
    for result in results:
        y = result.admittance[sweep]
        for i, row in enumerate(result.block.ports):
            if row == "vdd":
                continue
            for j, column in enumerate(result.block.ports):
                if column == "vdd":
                    supply[:, nets.index(row)] += y[:, i, j]
                else:
                    matrix[:, nets.index(row), nets.index(column)] += y[:, i, j]
    matrix[:, nets.index("rf_in"), nets.index("rf_in")] += 1 / Z0
    return nets, matrix, supply


def node_voltages(results, sweep, source=0.0, vdd=0.0):
    nets, matrix, supply = nodal(results, sweep)
    current = -supply * vdd
    current[:, nets.index("rf_in")] += source / Z0
    voltages = np.linalg.solve(matrix, current[..., None])[..., 0]
    named = {net: voltages[:, index] for index, net in enumerate(nets)}
    named["vdd"] = np.full(len(voltages), vdd, dtype=complex)
    return named


def probe_voltages(result, sweep, voltages):
    ports = np.array([voltages[port] for port in result.block.ports]).T
    return np.einsum("fpn,fn->fp", result.probes[sweep], ports)


# Output noise of v(out_p) - v(out_n) from every block, over that of a 50 ohm
# source at 290 K, at the single noise frequency.
def noise_factor(results):
    nets, matrix, _ = nodal(results, "band")
    frequency = results[0].frequency["band"]
    center = measure.index_at(frequency, CENTER_HZ)
    impedance = np.linalg.inv(matrix[center])
    output = impedance[nets.index("out_p")] - impedance[nets.index("out_n")]

    added = 0.0
    for result in results:
        transfer = np.array([output[nets.index(port)] for port in result.block.noisy_ports])
        added += float(np.real(transfer @ result.noise @ np.conj(transfer)))
    source = abs(output[nets.index("rf_in")]) ** 2 * 4 * measure.BOLTZMANN * T0 / Z0
    return 1 + added / source

# ==============================================================================
# Figures
# ==============================================================================


# Voltages at rf_in and the open outputs per ampere into rf_in; the mixer
# copy is inside the three-port, so the outputs are loaded as in the benches.
def loaded_outputs(three):
    z = three.z
    return z[:, 0, 0], z[:, 1, 0], z[:, 2, 0]


def output_figures(three):
    frequency = three.frequency.f
    center = measure.index_at(frequency, CENTER_HZ)
    band = measure.band_mask(frequency)
    v_in, v_p, v_n = loaded_outputs(three)
    return {
        "gain_db":             measure.differential_gain_db(v_p[center], v_n[center], v_in[center]),
        "cmrr_db":             measure.cmrr_db(v_p[center], v_n[center]),
        "phase_imbalance_deg": measure.worst_magnitude(measure.phase_imbalance_deg(v_p[band], v_n[band])),
        "amp_imbalance_db":    measure.worst_magnitude(measure.amp_imbalance_db(v_p[band], v_n[band])),
        "s11_db":              measure.worst_highest(measure.s11_db((v_in[band] - Z0) / (v_in[band] + Z0))),
    }


def model_figures(results):
    figures = {}
    networks = {sweep: {result.block.name: block_network(result, sweep) for result in results}
                for sweep in SWEEPS}

    # stability of the odd- and even-mode two-ports from rf_in
    mixed = mixed_mode(three_port(join(networks["wide"])))
    figures["k_odd_min"], figures["delta_odd_max"] = stability(odd_two_port(mixed))
    figures["k_even_min"], figures["delta_even_max"] = stability(even_two_port(mixed))

    # transfer to the loaded outputs, as the ac bench measures it
    figures.update(output_figures(three_port(join(networks["band"]))))

    # stage 1's share, from d_p and d_n in the joined circuit
    frequency = results[0].frequency["band"]
    center = measure.index_at(frequency, CENTER_HZ)
    amp = next(result for result in results if result.block.name == "amp")
    drains = probe_voltages(amp, "band", node_voltages(results, "band", source=1.0))
    figures["stage1_cmrr_db"] = measure.cmrr_db(drains[center, 0], drains[center, 1])

    # supply rejection, nominal
    wide = node_voltages(results, "wide", vdd=1.0)
    low = measure.index_at(results[0].frequency["wide"], RIPPLE_LOW_HZ)
    figures["ripple_100m_db"] = measure.ripple_db(wide["out_p"][low], wide["out_n"][low], 1.0)
    ripple = node_voltages(results, "band", vdd=1.0)
    figures["ripple_2g44_db"] = measure.ripple_db(ripple["out_p"][center], ripple["out_n"][center], 1.0)

    figures["nf_db"] = 10 * math.log10(noise_factor(results))
    return measure.finite(figures)


def circuit_figures(directory):
    band = read(directory, "circuit_band.txt")
    center = measure.index_at(band.scale, CENTER_HZ)
    mask = measure.band_mask(band.scale)
    v_in, v_p, v_n = (band.complex(name) for name in ("v(rf_in)", "v(out_p)", "v(out_n)"))
    d_p, d_n = (band.complex(f"v({probe})") for probe in STAGE1_PROBES)

    ripple_wide = read(directory, "circuit_ripple_wide.txt")
    ripple_band = read(directory, "circuit_ripple_band.txt")
    low = measure.index_at(ripple_wide.scale, RIPPLE_LOW_HZ)
    noise = read(directory, "circuit_noise.txt")

    def ripple(table, index):
        return measure.ripple_db(table.complex("v(out_p)")[index], table.complex("v(out_n)")[index],
                                 table.complex("v(vdd)")[index])

    return measure.finite({
        "gain_db":             measure.differential_gain_db(v_p[center], v_n[center], v_in[center]),
        "cmrr_db":             measure.cmrr_db(v_p[center], v_n[center]),
        "phase_imbalance_deg": measure.worst_magnitude(measure.phase_imbalance_deg(v_p[mask], v_n[mask])),
        "amp_imbalance_db":    measure.worst_magnitude(measure.amp_imbalance_db(v_p[mask], v_n[mask])),
        "stage1_cmrr_db":      measure.cmrr_db(d_p[center], d_n[center]),
        # a 1 V source behind 50 ohm gives S11 = 2 v(rf_in) - 1
        "s11_db":              measure.worst_highest(measure.s11_db(2 * v_in[mask] - 1)),
        "ripple_100m_db":      ripple(ripple_wide, low),
        "ripple_2g44_db":      ripple(ripple_band, center),
        "nf_db":               measure.noise_figure_db(
            noise.real("inoise_spectrum")[measure.index_at(noise.scale, CENTER_HZ)], Z0, T0),
    })

# ==============================================================================
# Run
# ==============================================================================

UNITS = {
    "gain_db": "dB", "cmrr_db": "dB", "phase_imbalance_deg": "deg", "amp_imbalance_db": "dB",
    "stage1_cmrr_db": "dB", "s11_db": "dB", "ripple_100m_db": "dB", "ripple_2g44_db": "dB", "nf_db": "dB",
}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"${name} is not set; the model runs as the sign-off's model bench")
    return value


def run(directory, header, netlist):
    text = run_deck(directory, "circuit", circuit_deck(header, netlist))
    bias = read_operating_point(text)
    results = [simulate_block(block, directory, header, netlist, bias) for block in BLOCKS]

    model = model_figures(results)
    transistors = circuit_figures(directory)
    saved = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "view": view(netlist),
             "bias": bias, "model": model, "transistors": transistors}
    with open(os.path.join(directory, "model.json"), "w") as stream:
        json.dump(saved, stream, indent=1)
    return model, transistors


# signoff writes the drawn core's extracted netlist under this title
def view(netlist):
    with open(netlist) as stream:
        text = stream.read()
    return "extracted core" if "extracted by Magic" in text else "schematic"


def command(args):
    directory = environment("SIGNOFF_DIR")
    model, transistors = run(directory, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    for name, value in model.items():
        print(f"{name} = {value!r}")
    for name, value in transistors.items():
        print(f"circuit_{name} = {value!r}")
    print(f"cmrr_error_db = {abs(model['cmrr_db'] - transistors['cmrr_db'])!r}")
    return 0


def table(args):
    path = os.path.join(args.directory, "model.json")
    try:
        with open(path) as stream:
            saved = json.load(stream)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None

    rows = [(name, saved["model"][name], saved["transistors"][name], unit)
            for name, unit in UNITS.items()]
    print(f"{'figure':<22}{'model':>10}{'transistors':>13}{'difference':>12}  unit")
    for name, model, transistors, unit in rows:
        print(f"{name:<22}{model:>10.3f}{transistors:>13.3f}{model - transistors:>12.1e}  {unit}")
    for name in ("k_odd_min", "delta_odd_max", "k_even_min", "delta_even_max"):
        print(f"{name:<22}{saved['model'][name]:>10.4g}")

    if args.csv:
        stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        with open(args.csv, "w", newline="") as stream:
            stream.write("# Generated by wesplit/model.py through `make model`; do not edit.\n"
                         f"# command: signoff sim signoff/wesplit.toml model --corner {saved['corner']}\n"
                         f"# view: model from block simulations ({saved['view']}) beside the whole "
                         "transistor circuit's ac and noise in the same run, nominal\n"
                         f"# date: {stamp}\n")
            writer = csv.writer(stream)
            writer.writerow(["figure", "model", "transistors", "difference", "unit"])
            for name, model, transistors, unit in rows:
                writer.writerow([name, f"{model:.4f}", f"{transistors:.4f}", f"{model - transistors:.2e}", unit])
            for name in ("k_odd_min", "delta_odd_max", "k_even_min", "delta_even_max"):
                writer.writerow([name, f"{saved['model'][name]:.5g}", "", "", ""])
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wesplit.model",
                                     description="Two-port model of the balun from block simulations.")
    parser.set_defaults(action=command)
    actions = parser.add_subparsers(dest="action_name")
    shown = actions.add_parser("table", help="print a model run beside the transistors")
    shown.add_argument("directory")
    shown.add_argument("--csv")
    shown.set_defaults(action=table)
    args = parser.parse_args(argv)
    try:
        return args.action(args)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
