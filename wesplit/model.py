# ------------------------------------------------------------------------------
# model.py
# Equation model of the balun beside its transistors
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

from wesplit import equations, measure, parameters, records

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

OP_PROBES     = parameters.NET_PROBES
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
    noisy:  bool = True

    @property
    def noisy_ports(self):
        return [port for port in self.ports if port not in self.quiet]


# The match and the core are simulated as multiports for the stability
# rows alone, in high gain, with gain_low held low through the benches' own
# 1 kohm driver. The bias and the mixer copy also enter the equation model as
# multiports with their noise. vdd is an ideal source in every bench, so the
# noise of its port goes nowhere and is not simulated. en stays a DC source,
# as in the benches.
BLOCKS = [
    Block("match",
          "XMATCH rf_in g_p g_n vg gain_low vdd 0 wesplit_match\n"
          "VGL gain_drv 0 0\n"
          "RGL gain_drv gain_low 1k",
          ["rf_in", "g_p", "g_n", "vg", "vdd"],
          quiet=["vdd"],
          noisy=False),
    Block("amp",
          "XAMP g_p g_n out_p out_n vb_tail vb_fol vdd 0 wesplit_amp",
          ["g_p", "g_n", "out_p", "out_n", "vb_tail", "vb_fol", "vdd"],
          quiet=["vdd"],
          noisy=False),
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


# In low gain the deck sets gain_low before its operating point and runs
# the band and the noise alone.
def circuit_deck(header, netlist, low_gain=False):
    saved = "v(out_p) v(out_n) v(rf_in) " + " ".join(f"v({probe})" for probe in STAGE1_PROBES)
    name = "circuit_low" if low_gain else "circuit"
    lines = ["alterparam gain_low = 1", "reset"] if low_gain else []
    lines += ["op"]
    for net, probe in OP_PROBES.items():
        lines += [f"let op_{net} = {probe}", f'echo "op {net} $&op_{net}"']
    sweeps = {"band": SWEEPS["band"]} if low_gain else SWEEPS
    for sweep, spec in sweeps.items():
        lines += [f"ac {spec}", f"wrdata {name}_{sweep}.txt {saved}"]
    lines += [f"noise v(out_p,out_n) VS {NOISE_SWEEP}", "setplot previous",
              f"wrdata {name}_noise.txt inoise_spectrum onoise_spectrum"]
    if not low_gain:
        lines += ["alter @vs[acmag]=0", "alter @vdd[acmag]=1"]
        for sweep, spec in SWEEPS.items():
            lines += [f"ac {spec}", f"wrdata circuit_ripple_{sweep}.txt v(out_p) v(out_n) v(vdd)"]

    return "\n".join([
        f"wesplit model: whole circuit{', low gain' if low_gain else ''}",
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

    saved = " ".join(f"i(vp_{port})" for port in ports)
    lines = []
    for port in ports:
        lines.append(f"alter @vp_{port}[acmag]=1")
        for sweep, spec in SWEEPS.items():
            lines += [f"ac {spec}", f"wrdata {block.name}_{sweep}_{port}.txt {saved}"]
        lines.append(f"alter @vp_{port}[acmag]=0")

    if not block.noisy:
        noisy = []
    # noise needs an input source with a gain; its value does not enter onoise
    if noisy:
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
    noise:      np.ndarray = None         # N' x N' short-circuit current correlation, A^2/Hz


def simulate_block(block, directory, header, netlist, bias):
    run_deck(directory, block.name, block_deck(block, header, netlist, bias))

    frequency, admittance = {}, {}
    for sweep in SWEEPS:
        columns = []
        for port in block.ports:
            table = read(directory, f"{block.name}_{sweep}_{port}.txt")
            frequency.setdefault(sweep, table.scale)
            if not np.allclose(table.scale, frequency[sweep]):
                raise ModelError(f"{block.name}: the {sweep} sweeps differ in frequency")
            # a source's current flows out of the port node into the source
            columns.append([-table.complex(f"i(vp_{name})") for name in block.ports])
        admittance[sweep] = np.transpose(np.array(columns), (2, 1, 0))

    result = BlockResult(block, frequency, admittance)
    if block.noisy:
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
# The whole circuit is a four-port: rf_in, out_p, out_n and vdd.
OUTER = ("rf_in", "out_p", "out_n", "vdd")


def join(networks, blocks=None, outer=OUTER):
    blocks = blocks or [(block.name, block.ports) for block in BLOCKS]
    frequency = networks[blocks[0][0]].frequency
    ports = {name: Circuit.Port(frequency, name, z0=Z0) for name in outer}
    nodes = {}
    for name, nets in blocks:
        for index, net in enumerate(nets):
            nodes.setdefault(net, []).append((networks[name], index))
    connections = []
    for net, members in nodes.items():
        if net in ports:
            members = [(ports[net], 0)] + members
        connections.append(members)
    whole = Circuit(connections).network
    order = [whole.port_names.index(name) for name in outer]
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
# Equation model
# ==============================================================================


@dataclass
class Parts:
    devices:     dict                         # role -> equations.Device
    passives:    dict                         # sweep -> role -> (nets, f x n x n)
    wiring:      dict                         # (net, net) -> F
    blocks:      dict                         # name -> BlockResult
    frequency:   dict                         # sweep -> Hz
    temperature: float                        # K
    channel_gm:  dict                         # role -> gm of its operating point, S
    rails:       dict                         # control output -> net it is tied to


def corner_temperature(header):
    with open(header) as stream:
        for line in stream:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".temp":
                return float(words[1]) + 273.15
    raise ModelError(f"{header} sets no .temp")


def simulate_parts(directory, header, netlist, bias, blocks):
    design = parameters.read_design(netlist, os.path.join(ROOT, "spice", "wesplit.spice"))
    includes = [os.path.join(ROOT, "spice", "wesplit.spice")]
    text, ports = parameters.parameter_deck(design, header, netlist, includes,
                                            {**bias, parameters.GROUND: 0.0}, SWEEPS, NOISE_SWEEP)
    output = run_deck(directory, "parts", text)

    operating = parameters.read_devices(output)
    terminals = [read(directory, f"device_{terminal}.txt") for terminal in "gds"]
    center = measure.index_at(terminals[0].scale, CENTER_HZ)
    devices = {}
    for role in parameters.TRANSISTORS:
        if set(operating.get(role, {})) != set(range(len(design.transistors[role]))):
            raise ModelError(f"the parameter run lacks fingers of {role}")
        table = read(directory, f"device_noise_{role}.txt")
        noise = parameters.noise_density(table, measure.index_at(table.scale, CENTER_HZ))
        devices[role] = parameters.device(role, terminals, center, noise)

    passives, frequency = {}, {}
    for sweep in SWEEPS:
        tables = [read(directory, f"passive_{sweep}_{side}.txt") for side in (0, 1)]
        frequency[sweep] = tables[0].scale
        if not np.allclose(frequency[sweep], blocks[0].frequency[sweep]):
            raise ModelError(f"the parts' {sweep} sweep differs from the blocks'")
        passives[sweep] = parameters.read_passives(design, ports, tables)

    channel_gm = {role: sum(finger["gm"] for finger in operating[role].values()) for role in devices}
    return Parts(devices, passives, design.wiring, {block.block.name: block for block in blocks},
                 frequency, corner_temperature(header), channel_gm, control_rails(bias))

# ------------------------------------------------------------------------------
# Stamps
# ------------------------------------------------------------------------------


def capacitor(name, first, second, farads, omega):
    y = 1j * omega * farads
    admittance = np.array([[y, -y], [-y, y]]).transpose(2, 0, 1)
    return equations.Stamp(name, (first, second), admittance)


# One transistor on its drain, gate and source nets, bulk at vss, as
# G + jwC over its gate, drain and source.
def transistor(device, nets, omega):
    drain, gate, source = nets
    admittance = device.conductance[None] + 1j * omega[:, None, None] * device.capacitance[None]
    return equations.Stamp(device.name, (gate, drain, source), admittance)


# The switches' gate and channel feeds return to the inverters' outputs,
# which are joined to the rail of their on device. Its channel is small
# beside the 10 kohm feeds.
def control_rails(bias):
    supply = parameters.CONTROL_SUPPLY
    return {net: supply if bias[net] > bias[supply] / 2 else equations.GROUND
            for net in parameters.CONTROL_OUTPUTS}


def on_rails(nets, rails):
    return tuple(rails.get(net, net) for net in nets)


# The whole small-signal circuit over one sweep, stage by stage: the source
# and match, stage 1, stage 2 with the mixer copy, the bias and the supply
# filters. Each stamp names its part.
def build_circuit(parts, sweep):
    frequency = parts.frequency[sweep]
    omega = 2 * math.pi * frequency
    circuit = equations.Circuit()

    circuit.add(equations.Stamp("R_source", ("rf_in",), np.full((len(frequency), 1, 1), 1 / Z0, dtype=complex)))
    for role, (nets, admittance) in parts.passives[sweep].items():
        circuit.add(equations.Stamp(role, on_rails(nets, parts.rails), admittance))
    for (first, second), farads in parts.wiring.items():
        circuit.add(capacitor(f"C_wire {first}-{second}", first, second, farads, omega))
    for role, device in parts.devices.items():
        circuit.add(transistor(device, parameters.TRANSISTORS[role], omega))
    for name in ("bias", "load"):
        block = parts.blocks[name]
        circuit.add(equations.Stamp(name, tuple(block.block.ports), block.admittance[sweep]))
    return circuit


def stamp_noise(circuit, parts, center):
    noise = {}
    for stamp in circuit.stamps:
        if stamp.name == "R_source" or stamp.name in parts.devices:
            continue
        if stamp.name in ("bias", "load"):
            block = parts.blocks[stamp.name]
            nets = tuple(block.block.noisy_ports)
            noise[stamp.name] = (nets, block.noise)
            continue
        correlation = equations.thermal_noise(stamp.admittance[center], parts.temperature)
        if np.abs(correlation).max() > 0:
            noise[stamp.name] = (stamp.nets, correlation)
    for role, device in parts.devices.items():
        drain, _, source = parameters.TRANSISTORS[role]
        noise[f"{role} channel"] = ((drain, source), np.array([[device.noise, -device.noise],
                                                                [-device.noise, device.noise]]))
    return noise

# ------------------------------------------------------------------------------
# Common nodes
# ------------------------------------------------------------------------------


# A device as the designer's half circuit sees it, with the wiring that the
# drawing adds between its own terminals.
def with_wiring(device, nets, wiring):
    drain, gate, source = nets

    def between(first, second):
        return wiring.get(tuple(sorted((first, second))), 0.0)

    return equations.Device(device.name, device.gm, device.gmb, device.gds,
                            cgs=device.cgs + between(gate, source),
                            cgd=device.cgd + between(gate, drain),
                            cgb=device.cgb, cdb=device.cdb, csb=device.csb,
                            cds=device.cds + between(drain, source), cm=device.cm,
                            noise=device.noise)


# Admittance at a common node from its own parts, every net but the node
# and the element's inner nets grounded. Wiring that reaches an inner net
# belongs to the element, and the rest at the node to the node itself.
def node_circuit(parts, node, inner, roles, devices, exclude, element_only):
    frequency = parts.frequency["band"]
    omega = 2 * math.pi * frequency
    own = {node} | set(inner)
    circuit = equations.Circuit()

    def local(net):
        return net if net in own else equations.GROUND

    for role in roles:
        nets, admittance = parts.passives["band"][role]
        kept = [i for i, net in enumerate(nets) if net in own]
        circuit.add(equations.Stamp(role, tuple(nets[i] for i in kept), admittance[:, kept][:, :, kept]))
    for pair, farads in parts.wiring.items():
        if pair in exclude or not own & set(pair):
            continue
        if element_only and not set(inner) & set(pair):
            continue
        circuit.add(capacitor(f"C_wire {pair[0]}-{pair[1]}", local(pair[0]), local(pair[1]), farads, omega))
    for role in devices:
        nets = [local(net) for net in parameters.TRANSISTORS[role]]
        circuit.add(transistor(parts.devices[role], nets, omega))
    return 1 / equations.impedance(circuit, len(frequency), [node])[:, 0, 0]


def presented(parts, node, inner, element_roles, node_roles, devices, exclude):
    whole = node_circuit(parts, node, inner, element_roles + node_roles, devices, exclude, False)
    element = node_circuit(parts, node, inner, element_roles, [], exclude, True)
    return whole, element


def common_nodes(parts, center):
    omega = 2 * math.pi * CENTER_HZ
    m1 = with_wiring(parts.devices["M1"], parameters.TRANSISTORS["M1"], parts.wiring)
    mf1 = with_wiring(parts.devices["Mf1"], parameters.TRANSISTORS["Mf1"], parts.wiring)

    # stage 1: Mt and the pair's sources at the tail, the element beyond it
    pair_terminals = {("d_n", "tail"), ("d_p", "tail"), ("gate_p", "tail"), ("gate_n", "tail")}
    tail_y, tail_element = presented(parts, "tail", ["tail_x", "tail_mid"],
                                     ["C_blk", "L_tail1", "L_tail2"], ["C_tune"], ["Mt"],
                                     pair_terminals)
    sources = 1j * omega * (parts.devices["M1"].csb + parts.devices["M2"].csb)
    tail_y = tail_y[center] + sources
    tail_element = tail_element[center]

    # stage 2: the followers' drains at dnode, the coil, C_drn and the filter
    follower_terminals = {("d_p", "dnode"), ("d_n", "dnode"), ("dnode", "src_n"), ("dnode", "src_p")}
    dnode_y, dnode_element = presented(parts, "dnode", ["vdd_drn"],
                                       ["L_drn", "C_drn", "R_fd", "C_fd"], [], [],
                                       follower_terminals)
    drains = 1j * omega * (parts.devices["Mf1"].cdb + parts.devices["Mf2"].cdb)
    dnode_y = dnode_y[center] + drains
    dnode_element = dnode_element[center]

    tail_need = equations.needed_zcp_source(m1, omega)
    dnode_need = equations.needed_zcp_follower(mf1, omega)
    g_node = (tail_y - tail_element).real

    # a symmetric pair on the mean load, before the loads' compensation
    loads = [parts.passives["band"][role][1][center] for role in ("R_L1", "R_L2")]
    y_load = np.mean([load[1, 1] for load in loads])
    residual = (equations.even_gain(m1, omega, y_load, tail_y)
                / equations.odd_gain(m1, omega, y_load))
    return {
        "tail_zcp_need": tail_need, "tail_zcp_pres": 1 / tail_y,
        "dnode_zcp_need": dnode_need, "dnode_zcp_pres": 1 / dnode_y,
        "tail_residual": residual,
        "stage1_bound_db": equations.conductance_bound_db(m1.gm, g_node, tail_element.real, tail_need),
    }

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


PAD = ("R_ctl", "C_ctl", "C_a", "R_byp_bias", "R_byp_gate", "R_pad1", "R_pad2", "R_pad3", "C_k",
       "R_sh_gate", "R_sh_bias", "Mbyp", "Msh")


# The L-section as seen from sw_b, through C_in.
def l_section_input(parts, circuit, points):
    series_nets, series = parts.passives["band"]["C_in"]
    coil_nets, coil = parts.passives["band"]["L_in"]
    arm = equations.Circuit([equations.Stamp("C_in", series_nets, series),
                             equations.Stamp("L_in", coil_nets, coil)])
    # pi of the series arm, between sw_b and g_p
    z_arm = equations.impedance(arm, points, ["sw_b", "g_p"])
    y_arm = np.linalg.inv(z_arm)
    z_series = -1 / y_arm[:, 0, 1]
    y_in_end = y_arm[:, 0, 0] + y_arm[:, 0, 1]
    y_gate_end = y_arm[:, 1, 1] + y_arm[:, 0, 1]

    rest = equations.Circuit([stamp for stamp in circuit.stamps
                              if stamp.name not in ("C_in", "L_in", "R_source") + PAD])
    y_shunt = 1 / equations.impedance(rest, points, ["g_p"])[:, 0, 0] + y_gate_end
    z_in, step_up = equations.l_section(z_series, y_shunt, Z0)
    z_in = 1 / (1 / z_in + y_in_end)
    return z_in, step_up


# The switches, the pad and the port's DC block as one two-port from rf_in
# to sw_b, in whichever state the parts were read.
def pad_admittance(circuit, points):
    pad = equations.Circuit([stamp for stamp in circuit.stamps if stamp.name in PAD])
    return np.linalg.inv(equations.impedance(pad, points, ["rf_in", "sw_b"]))


def input_figures(parts, circuit, points):
    band = measure.band_mask(parts.frequency["band"])
    center = measure.index_at(parts.frequency["band"], CENTER_HZ)
    z_match, _ = l_section_input(parts, circuit, points)
    y_pad = pad_admittance(circuit, points)
    z_in = 1 / equations.terminated_input(y_pad, 1 / z_match)
    transfer = equations.terminated_transfer(y_pad, 1 / z_match)
    return {
        "s11_db":      measure.worst_highest(measure.s11_db(equations.reflection(z_in[band], Z0))),
        "pad_gain_db": 20 * math.log10(abs(transfer[center])),
    }


def output_figures(frequency, v_in, v_p, v_n):
    center = measure.index_at(frequency, CENTER_HZ)
    band = measure.band_mask(frequency)
    return {
        "gain_db":             measure.differential_gain_db(v_p[center], v_n[center], v_in[center]),
        "cmrr_db":             measure.cmrr_db(v_p[center], v_n[center]),
        "phase_imbalance_deg": measure.worst_magnitude(measure.phase_imbalance_deg(v_p[band], v_n[band])),
        "amp_imbalance_db":    measure.worst_magnitude(measure.amp_imbalance_db(v_p[band], v_n[band])),
    }


def equation_figures(parts):
    figures = {}
    frequency = parts.frequency["band"]
    points = len(frequency)
    center = measure.index_at(frequency, CENTER_HZ)
    band = measure.band_mask(frequency)
    circuit = build_circuit(parts, "band")

    # signal from a 1 V source behind 50 ohm
    voltages, _ = equations.solve(circuit, points, held={"vdd": np.zeros(points)},
                                  injected={"rf_in": np.full(points, 1 / Z0)})
    v_in, v_p, v_n = voltages["rf_in"], voltages["out_p"], voltages["out_n"]
    figures.update(output_figures(frequency, v_in, v_p, v_n))
    figures["stage1_cmrr_db"] = measure.cmrr_db(voltages["d_p"][center], voltages["d_n"][center])

    figures.update(input_figures(parts, circuit, points))

    # the cascade, stage by stage, at the centre
    drains = voltages["d_p"][center] - voltages["d_n"][center]
    figures["match_gain_db"] = 20 * math.log10(abs(voltages["g_p"][center]))
    figures["stage1_gain_db"] = 20 * math.log10(abs(drains / voltages["g_p"][center]))
    figures["stage2_gain_db"] = 20 * math.log10(abs((v_p[center] - v_n[center]) / drains))

    # supply paths
    ripple, _ = equations.solve(circuit, points, held={"vdd": np.ones(points)})
    figures["ripple_2g44_db"] = measure.ripple_db(ripple["out_p"][center], ripple["out_n"][center], 1.0)
    wide_frequency = parts.frequency["wide"]
    wide_points = len(wide_frequency)
    wide, _ = equations.solve(build_circuit(parts, "wide"), wide_points, held={"vdd": np.ones(wide_points)})
    low = measure.index_at(wide_frequency, RIPPLE_LOW_HZ)
    figures["ripple_100m_db"] = measure.ripple_db(wide["out_p"][low], wide["out_n"][low], 1.0)

    # noise factor, summed from each source
    contributions = noise_contributions(circuit, parts, center)
    source = noise_transfer(circuit, points, center, ("rf_in",))
    source_noise = abs(source[0]) ** 2 * 4 * measure.BOLTZMANN * T0 / Z0
    figures["nf_db"] = 10 * math.log10(equations.noise_factor(source_noise, contributions))

    # needed and presented Zcp at 2.44 GHz
    nodes = common_nodes(parts, center)
    for name in ("tail", "dnode"):
        for kind in ("need", "pres"):
            value = nodes[f"{name}_zcp_{kind}"]
            figures[f"{name}_zcp_{kind}_re_ohm"] = value.real
            figures[f"{name}_zcp_{kind}_im_ohm"] = value.imag
    figures["stage1_bound_db"] = nodes["stage1_bound_db"]
    figures["stage1_symmetric_cmrr_db"] = -20 * math.log10(abs(nodes["tail_residual"]))
    return figures, contributions, source_noise


# Transfer from unit currents injected at nets to v(out_p) - v(out_n).
def noise_transfer(circuit, points, center, nets):
    transfer = []
    for net in nets:
        if net == equations.GROUND:
            transfer.append(0.0)
            continue
        voltages, _ = equations.solve(circuit, points, held={"vdd": np.zeros(points)},
                                      injected={net: np.ones(points)})
        transfer.append(voltages["out_p"][center] - voltages["out_n"][center])
    return np.array(transfer)


def noise_contributions(circuit, parts, center):
    points = len(parts.frequency["band"])
    nets = circuit.nets()
    transfers = dict(zip(nets, noise_transfer(circuit, points, center, nets)))
    transfers[equations.GROUND] = 0.0
    transfers["vdd"] = 0.0
    contributions = {}
    for name, (stamp_nets, correlation) in stamp_noise(circuit, parts, center).items():
        transfer = np.array([transfers[net] for net in stamp_nets])
        contributions[name] = equations.output_noise(transfer, correlation)
    return contributions


def stability_figures(results):
    figures = {}
    networks = {result.block.name: block_network(result, "wide") for result in results}
    mixed = mixed_mode(three_port(join(networks)))
    figures["k_odd_min"], figures["delta_odd_max"] = stability(odd_two_port(mixed))
    figures["k_even_min"], figures["delta_even_max"] = stability(even_two_port(mixed))
    return figures

def circuit_figures(directory):
    band = read(directory, "circuit_band.txt")
    center = measure.index_at(band.scale, CENTER_HZ)
    mask = measure.band_mask(band.scale)
    v_p, v_n = (band.complex(probe) for probe in ("v(out_p)", "v(out_n)"))
    d_p, d_n = (band.complex(f"v({probe})") for probe in STAGE1_PROBES)

    ripple_wide = read(directory, "circuit_ripple_wide.txt")
    ripple_band = read(directory, "circuit_ripple_band.txt")
    low = measure.index_at(ripple_wide.scale, RIPPLE_LOW_HZ)

    def ripple(table, index):
        return measure.ripple_db(table.complex("v(out_p)")[index], table.complex("v(out_n)")[index],
                                 table.complex("v(vdd)")[index])

    return measure.finite({
        **band_figures(directory, "circuit"),
        "phase_imbalance_deg": measure.worst_magnitude(measure.phase_imbalance_deg(v_p[mask], v_n[mask])),
        "amp_imbalance_db":    measure.worst_magnitude(measure.amp_imbalance_db(v_p[mask], v_n[mask])),
        "stage1_cmrr_db":      measure.cmrr_db(d_p[center], d_n[center]),
        "ripple_100m_db":      ripple(ripple_wide, low),
        "ripple_2g44_db":      ripple(ripple_band, center),
    })


# The figures that both modes share, from one run's band and noise
def band_figures(directory, name):
    band = read(directory, f"{name}_band.txt")
    center = measure.index_at(band.scale, CENTER_HZ)
    mask = measure.band_mask(band.scale)
    v_in, v_p, v_n = (band.complex(probe) for probe in ("v(rf_in)", "v(out_p)", "v(out_n)"))
    noise = read(directory, f"{name}_noise.txt")
    return {
        "gain_db": measure.differential_gain_db(v_p[center], v_n[center], v_in[center]),
        "cmrr_db": measure.cmrr_db(v_p[center], v_n[center]),
        # a 1 V source behind 50 ohm gives S11 = 2 v(rf_in) - 1
        "s11_db":  measure.worst_highest(measure.s11_db(2 * v_in[mask] - 1)),
        "nf_db":   measure.noise_figure_db(
            noise.real("inoise_spectrum")[measure.index_at(noise.scale, CENTER_HZ)], Z0, T0),
    }


LOW_GAIN = ("gain_db", "cmrr_db", "s11_db", "nf_db")


def low_gain_name(name):
    return name.replace("_db", "_low_db")


# Low-gain figures beside the high-gain ones, and the step between them
def with_low_gain(high, low):
    figures = dict(high)
    for name in LOW_GAIN:
        figures[low_gain_name(name)] = low[name]
    figures["gain_step_db"] = high["gain_db"] - low["gain_db"]
    return figures


# ==============================================================================
# Run
# ==============================================================================

UNITS = {
    "gain_db": "dB", "cmrr_db": "dB", "phase_imbalance_deg": "deg", "amp_imbalance_db": "dB",
    "stage1_cmrr_db": "dB", "s11_db": "dB", "ripple_100m_db": "dB", "ripple_2g44_db": "dB", "nf_db": "dB",
    "gain_low_db": "dB", "gain_step_db": "dB", "cmrr_low_db": "dB", "s11_low_db": "dB", "nf_low_db": "dB",
}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"${name} is not set; the model runs as the sign-off's model bench")
    return value


# The bypass is on in high gain and off in low gain, where its gate floats
# behind 10 kohm and couples the channel's ends through Cgd and Cgs in series.
def switch_figures(high, low):
    bypass = low["Mbyp"]
    return {
        "bypass_ron_ohm": 1 / high["Mbyp"].gds,
        "bypass_off_ff":  1e15 * (bypass.cds + bypass.cgd * bypass.cgs / (bypass.cgd + bypass.cgs)),
        "shunt_ron_ohm":  1 / low["Msh"].gds,
    }


# The parts are read again at the low-gain operating point, in a folder of
# their own because the parameter run's records keep fixed names.
def run(directory, header, netlist):
    text = run_deck(directory, "circuit", circuit_deck(header, netlist))
    bias = read_operating_point(text)
    low_bias = read_operating_point(run_deck(directory, "circuit_low",
                                             circuit_deck(header, netlist, low_gain=True)))
    results = [simulate_block(block, directory, header, netlist, bias) for block in BLOCKS]
    parts = simulate_parts(directory, header, netlist, bias, results)
    low_directory = os.path.join(directory, "low_gain")
    os.makedirs(low_directory, exist_ok=True)
    low_parts = simulate_parts(low_directory, header, netlist, low_bias, results)

    model, contributions, source_noise = equation_figures(parts)
    low_model, low_contributions, low_source_noise = equation_figures(low_parts)
    model["pad_gain_low_db"] = low_model["pad_gain_db"]
    model.update(switch_figures(parts.devices, low_parts.devices))
    model = with_low_gain(model, low_model)
    model.update(stability_figures(results))
    model = measure.finite(model)
    transistors = measure.finite(with_low_gain(circuit_figures(directory),
                                               band_figures(directory, "circuit_low")))
    saved = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "view": view(netlist),
             "bias": bias, "model": model, "transistors": transistors,
             "devices": {role: {name: value for name, value in vars(device).items()
                                if not isinstance(value, np.ndarray)}
                         for role, device in parts.devices.items()},
             "channel_gm": parts.channel_gm,
             "low_gain_bias": low_bias,
             "noise": {"source": source_noise, **contributions},
             "low_gain_noise": {"source": low_source_noise, **low_contributions}}
    with open(os.path.join(directory, "model.json"), "w") as stream:
        json.dump(saved, stream, indent=1)
    return model, transistors


# signoff writes the drawn core's extracted netlist under this title
def view(netlist):
    with open(netlist) as stream:
        text = stream.read()
    return "extracted core" if "extracted by Magic" in text else "schematic"


UNPRINTED = ("gain_low_db", "cmrr_low_db", "s11_low_db", "pad_gain_db", "pad_gain_low_db",
             "bypass_ron_ohm", "bypass_off_ff", "shunt_ron_ohm")


def command(args):
    directory = environment("SIGNOFF_DIR")
    model, transistors = run(directory, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    # The transistors' other figures and a few of the model's stay in
    # model.json for the table, because signoff sim shortens a line of more
    # than 30 figures.
    for name, value in model.items():
        if name not in UNPRINTED:
            print(f"{name} = {value!r}")
    print(f"circuit_cmrr_db = {transistors['cmrr_db']!r}")
    print(f"cmrr_error_db = {abs(model['cmrr_db'] - transistors['cmrr_db'])!r}")
    return 0


READOUTS = {
    "tail_zcp_need": "ohm", "tail_zcp_pres": "ohm", "dnode_zcp_need": "ohm", "dnode_zcp_pres": "ohm",
    "stage1_bound_db": "dB", "stage1_symmetric_cmrr_db": "dB",
    "match_gain_db": "dB", "stage1_gain_db": "dB", "stage2_gain_db": "dB",
    "pad_gain_db": "dB", "pad_gain_low_db": "dB",
    "bypass_ron_ohm": "ohm", "bypass_off_ff": "fF", "shunt_ron_ohm": "ohm",
}
STABILITY = ("k_odd_min", "delta_odd_max", "k_even_min", "delta_even_max")


def load_run(directory):
    path = os.path.join(directory, "model.json")
    try:
        with open(path) as stream:
            return json.load(stream)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None


def readout(figures, name):
    if name.endswith(("_need", "_pres")):
        real, imag = figures[f"{name}_re_ohm"], figures[f"{name}_im_ohm"]
        return f"{real:.0f} {'+-'[imag < 0]} j{abs(imag):.0f}"
    return f"{figures[name]:.2f}"


# The first run is printed beside its transistors, and every run given is
# recorded, the first being tt.
def table(args):
    runs = [load_run(directory) for directory in args.directories]
    first = runs[0]

    print(f"{'figure':<26}{'model':>10}{'transistors':>13}{'difference':>12}  unit   ({first['corner']})")
    for name, unit in UNITS.items():
        model, transistors = first["model"][name], first["transistors"][name]
        print(f"{name:<26}{model:>10.3f}{transistors:>13.3f}{model - transistors:>12.1e}  {unit}")
    for name, unit in READOUTS.items():
        print(f"{name:<26}{readout(first['model'], name):>16}  {unit}")
    for name in STABILITY:
        print(f"{name:<26}{first['model'][name]:>10.4g}")

    if args.csv:
        corners = [run["corner"] for run in runs]
        stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        with open(args.csv, "w", newline="") as stream:
            stream.write("# Generated by wesplit/model.py through `make model`; do not edit.\n"
                         "# command: signoff sim signoff/wesplit.toml model --corner C --samples 0, "
                         f"for C in {' '.join(corners)}\n"
                         f"# view: equation model from block simulations ({first['view']}) beside the "
                         "whole transistor circuit's ac and noise in both gain modes in the same run, "
                         "nominal\n"
                         f"# {records.commit(ROOT)}, {stamp}\n")
            writer = csv.writer(stream)
            writer.writerow(["figure", "unit"] + [f"{corner} {side}" for corner in corners
                                                  for side in ("model", "transistors")])
            for name, unit in UNITS.items():
                writer.writerow([name, unit] + [f"{run[side][name]:.4f}" for run in runs
                                                for side in ("model", "transistors")])
            for name, unit in READOUTS.items():
                writer.writerow([name, unit] + [value for run in runs for value in (readout(run["model"], name), "")])
            for name in STABILITY:
                writer.writerow([name, ""] + [value for run in runs
                                              for value in (f"{run['model'][name]:.5g}", "")])
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wesplit.model",
                                     description="Equation model of the balun beside its transistors.")
    parser.set_defaults(action=command)
    actions = parser.add_subparsers(dest="action_name")
    shown = actions.add_parser("table", help="print a model run beside the transistors")
    shown.add_argument("directories", nargs="+")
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
