# ------------------------------------------------------------------------------
# parameters.py
# Device and passive parameters from the balun's netlists
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field

import numpy as np

from wesplit import equations

GROUND = equations.GROUND

# ==============================================================================
# Roles
# ==============================================================================

# Each transistor by the nets at its drain, gate and source. The extracted
# netlist renumbers its devices and may draw a finger with drain and source
# swapped, so a finger is matched either way round.
TRANSISTORS = {
    "M1":  ("d_n",   "gate_p",  "tail"),
    "M2":  ("d_p",   "gate_n",  "tail"),
    "Mt":  ("tail",  "vb_tail", GROUND),
    "Mf1": ("dnode", "d_p",     "src_p"),
    "Mf2": ("dnode", "d_n",     "src_n"),
    "Ms1": ("src_p", "vb_fol",  GROUND),
    "Ms2": ("src_n", "vb_fol",  GROUND),
    "Mbyp": ("sw_a", "byp_g",  "sw_b"),
    "Msh": ("sh_d",  "sh_g",    GROUND),
}

# The gain control's inverters are left out. The model ties each of their
# outputs, gl and gl_b, to the rail that its on device joins it to.
CONTROL_NETS    = {"gain_low", "gl", "gl_b", "vdd_ctl", "vdd", GROUND}
CONTROL_OUTPUTS = ("gl", "gl_b")
CONTROL_SUPPLY  = "vdd_ctl"

# Each passive part by its kind and the nets at its two ends, in the order
# of its stamp. Wiring capacitors are read from the netlist by net pair.
PASSIVES = {
    ("res",  "vdd",      "vdd_ctl"):  "R_ctl",
    ("cap",  "vdd_ctl",  GROUND):     "C_ctl",
    ("cap",  "rf_in",    "sw_a"):     "C_a",
    ("res",  "gl",       "sw_a"):     "R_byp_bias",
    ("res",  "gl_b",     "byp_g"):    "R_byp_gate",
    ("poly", "sw_a",     "pad_m"):    "R_pad1",
    ("poly", "pad_m",    "sw_b"):     "R_pad2",
    ("poly", "pad_m",    "pad_k"):    "R_pad3",
    ("cap",  "pad_k",    "sh_d"):     "C_k",
    ("res",  "gl",       "sh_g"):     "R_sh_gate",
    ("res",  "gl_b",     "sh_d"):     "R_sh_bias",
    ("cap",  "sw_b",     "rf_x"):     "C_in",
    ("coil", "rf_x",     "g_p"):      "L_in",
    ("res",  "vg",       "g_p"):      "R_term",
    ("cap",  "g_p",      GROUND):     "C_sh",
    ("res",  "vg",       "g_n"):      "R_gn",
    ("cap",  "g_n",      GROUND):     "C_gn",
    ("cap",  "vg",       GROUND):     "C_vg",
    ("r",    "g_p",      "gate_p"):   "R_gate_p",
    ("r",    "g_n",      "gate_n"):   "R_gate_n",
    ("res",  "vdd_load", "d_n"):      "R_L1",
    ("res",  "vdd_load", "d_p"):      "R_L2",
    ("cap",  "tail",     "tail_x"):   "C_blk",
    ("cap",  "tail",     GROUND):     "C_tune",
    ("coil", "tail_x",   "tail_mid"): "L_tail1",
    ("coil", "tail_mid", GROUND):     "L_tail2",
    ("coil", "vdd_drn",  "dnode"):    "L_drn",
    ("cap",  "dnode",    "vdd_drn"):  "C_drn",
    ("cap",  "src_p",    "out_p"):    "C_c1",
    ("cap",  "src_n",    "out_n"):    "C_c2",
    ("res",  "vdd",      "vdd_load"): "R_fl",
    ("cap",  "vdd_load", GROUND):     "C_fl",
    ("res",  "vdd",      "vdd_drn"):  "R_fd",
    ("cap",  "vdd_drn",  GROUND):     "C_fd",
}

# Nets of the whole circuit and how the benches' top level names them.
NET_PROBES = {
    "rf_in":    "v(rf_in)",
    "rf_x":     "v(xdut.xmatch.rf_x)",
    "sw_a":     "v(xdut.xmatch.xinput.sw_a)",
    "sw_b":     "v(xdut.xmatch.xinput.sw_b)",
    "pad_m":    "v(xdut.xmatch.xinput.pad_m)",
    "pad_k":    "v(xdut.xmatch.xinput.pad_k)",
    "sh_d":     "v(xdut.xmatch.xinput.sh_d)",
    "byp_g":    "v(xdut.xmatch.xinput.byp_g)",
    "sh_g":     "v(xdut.xmatch.xinput.sh_g)",
    "gl":       "v(xdut.xmatch.xinput.gl)",
    "gl_b":     "v(xdut.xmatch.xinput.gl_b)",
    "vdd_ctl":  "v(xdut.xmatch.xinput.vdd_ctl)",
    "g_p":      "v(xdut.g_p)",
    "g_n":      "v(xdut.g_n)",
    "vg":       "v(xdut.vg)",
    "gate_p":   "v(xdut.xamp.gate_p)",
    "gate_n":   "v(xdut.xamp.gate_n)",
    "d_p":      "v(xdut.xamp.xcore.d_p)",
    "d_n":      "v(xdut.xamp.xcore.d_n)",
    "tail":     "v(xdut.xamp.xcore.tail)",
    "tail_x":   "v(xdut.xamp.tail_x)",
    "tail_mid": "v(xdut.xamp.tail_mid)",
    "dnode":    "v(xdut.xamp.dnode)",
    "src_p":    "v(xdut.xamp.xcore.src_p)",
    "src_n":    "v(xdut.xamp.xcore.src_n)",
    "out_p":    "v(out_p)",
    "out_n":    "v(out_n)",
    "vb_tail":  "v(xdut.vb_tail)",
    "vb_fol":   "v(xdut.vb_fol)",
    "vdd_load": "v(xdut.xamp.vdd_load)",
    "vdd_drn":  "v(xdut.xamp.vdd_drn)",
    "vdd":      "v(vdd)",
}

# Small-signal quantities read from each finger's operating point.
OP_QUANTITIES = ["gm", "gmbs", "gds", "cgs", "cgd", "cgb", "cdg", "capbd", "capbs",
                 "cgso", "cgdo", "cgbo", "cdb", "csb"]

KIT_KINDS = [("nfet_01v8", "mos"), ("pfet_01v8", "mos"), ("res_high_po", "res"),
             ("res_generic_po", "poly"), ("cap_mim_m3_1", "cap")]
TOP_BLOCKS = {
    "wesplit_match": ["rf_in", "g_p", "g_n", "vg", "gain_low", "vdd", GROUND],
    "wesplit_amp":   ["g_p", "g_n", "out_p", "out_n", "vb_tail", "vb_fol", "vdd", GROUND],
}
LUMPED = {"wesplit_coil": "coil"}


class ParameterError(Exception):
    pass

# ==============================================================================
# Netlist
# ==============================================================================


@dataclass
class Subcircuit:
    name:  str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Element:
    name:  str                   # path in the hierarchy
    kind:  str                   # mos, res, cap, coil, c, r
    nets:  list                  # leaf net names, vss as "0"
    model: str                   # kit or lumped cell, or the value of c and r
    rest:  str                   # instance parameters


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subcircuits(paths):
    cells = {}
    current = None
    for path in paths:
        with open(path) as stream:
            text = stream.read()
        for line in join_continuations(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = Subcircuit(words[1], ports)
                cells[words[1]] = current
            elif keyword == ".ends":
                current = None
            elif current is not None and not keyword.startswith("."):
                current.lines.append(line)
    return cells


def kit_kind(model):
    for marker, kind in KIT_KINDS:
        if marker in model:
            return kind
    return None


def instance_parts(words):
    plain = [word for word in words[1:] if "=" not in word]
    rest = " ".join(word for word in words[1:] if "=" in word)
    return plain[:-1], plain[-1], rest


# Flattens the blocks of the top level down to kit devices, lumped coils and
# plain capacitors and resistors. Nets keep their leaf names, which must be
# unique, because the benches' probes and the roles above use them.
def flatten(cells):
    elements = []
    owners = {}

    def leaf(net, path, mapping):
        if net in mapping:
            return mapping[net]
        if net.lower() in ("0", "vss", "gnd"):
            return GROUND
        owner = owners.setdefault(net, path)
        if owner != path:
            raise ParameterError(f"net {net} is inner to both {owner} and {path}")
        return net

    def walk(cell, path, mapping):
        for line in cell.lines:
            words = line.split()
            letter = words[0][0].upper()
            name = f"{path}.{words[0].lower()}"
            if letter in "CR":
                nets = [leaf(net, path, mapping) for net in words[1:3]]
                elements.append(Element(name, letter.lower(), nets, words[3], " ".join(words[4:])))
                continue
            if letter != "X":
                raise ParameterError(f"{cell.name}: cannot read '{line[:40]}'")
            nodes, model, rest = instance_parts(words)
            nets = [leaf(net, path, mapping) for net in nodes]
            if model in LUMPED:
                elements.append(Element(name, LUMPED[model], nets, model, rest))
            elif model in cells:
                child = cells[model]
                walk(child, name, dict(zip(child.ports, nets)))
            elif kit_kind(model):
                elements.append(Element(name, kit_kind(model), nets, model, rest))
            else:
                raise ParameterError(f"{cell.name}: unknown cell {model}")

    for block, nets in TOP_BLOCKS.items():
        if block not in cells:
            raise ParameterError(f"no subcircuit {block}")
        cell = cells[block]
        walk(cell, block, dict(zip(cell.ports, nets)))
    return elements


def transistor_role(element):
    drain, gate, source = element.nets[:3]
    if drain == source:
        return None, False
    for role, (d, g, s) in TRANSISTORS.items():
        if gate == g and (drain, source) == (d, s):
            return role, False
        if gate == g and (drain, source) == (s, d):
            return role, True
    raise ParameterError(f"transistor {element.name} on {drain} {gate} {source} has no role")


def passive_role(element):
    a, b = element.nets[:2]
    if a == b:
        return None, False
    if element.kind == "c":
        return "wire", False
    for (kind, first, second), role in PASSIVES.items():
        if kind == element.kind and (a, b) == (first, second):
            return role, False
        if kind == element.kind and (a, b) == (second, first):
            return role, True
    raise ParameterError(f"{element.kind} {element.name} on {a} {b} has no role")


@dataclass
class Design:
    transistors: dict            # role -> [(element, swapped)]
    passives:    dict            # role -> [(element, swapped)]
    wiring:      dict            # (net, net) -> F


def classify(elements):
    design = Design({role: [] for role in TRANSISTORS}, {}, {})
    for element in elements:
        if element.kind == "mos" and set(element.nets) <= CONTROL_NETS:
            continue
        if element.kind == "mos":
            role, swapped = transistor_role(element)
            if role:
                design.transistors[role].append((element, swapped))
            continue
        role, swapped = passive_role(element)
        if role == "wire":
            pair = tuple(sorted(element.nets[:2]))
            design.wiring[pair] = design.wiring.get(pair, 0.0) + spice_number(element.model)
        elif role:
            design.passives.setdefault(role, []).append((element, swapped))
    missing = [role for role, fingers in design.transistors.items() if not fingers]
    missing += [role for role in set(PASSIVES.values()) if role not in design.passives]
    if missing:
        raise ParameterError(f"netlist lacks {', '.join(sorted(missing))}")
    return design


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ParameterError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def read_design(netlist, top):
    return classify(flatten(read_subcircuits([netlist, top])))

# ==============================================================================
# Parameter deck
# ==============================================================================

def passive_ports(element, swapped):
    nets = element.nets[:2]
    return list(reversed(nets)) if swapped else list(nets)


def copy_line(element, name, nodes):
    if element.kind in "cr":
        return f"{element.kind.upper()}{name} {' '.join(nodes)} {element.model} {element.rest}"
    return f"X{name} {' '.join(nodes)} {element.model} {element.rest}"


# Every finger and every passive part is copied with its nets held at the
# whole circuit's operating voltages, so each keeps its own bias. Fingers
# drawn the other way round are copied with drain and source swapped, so
# that all the fingers of a transistor read in one orientation.
def parameter_deck(design, header, netlist, includes, bias, sweeps, noise_sweep):
    body, control = [], ["op"]
    held = set()

    def hold(node, net):
        if node not in held:
            body.append(f"V{node} {node} 0 dc {bias[net]:.9g} ac 0")
            held.add(node)

    for role, fingers in design.transistors.items():
        drain, gate, source = TRANSISTORS[role]
        hold(f"{role}_g", gate)
        hold(f"{role}_d", drain)
        hold(f"{role}_s", source)
        for index, (element, swapped) in enumerate(fingers):
            rest = swap_junctions(element.rest) if swapped else element.rest
            copy = Element(element.name, "mos", [], element.model, rest)
            body.append(copy_line(copy, f"{role}_{index}", [f"{role}_d", f"{role}_g", f"{role}_s", "0"]))
            instance = f"@m.x{role.lower()}_{index}.m{element.model.lower()}"
            for quantity in OP_QUANTITIES:
                control += [f"let q = {instance}[{quantity}]",
                            f'echo "device {role} {index} {quantity} $&q"']
        # the drain's noise current, through a unit transresistance
        body.append(f"HN_{role} n_{role} 0 V{role}_d 1")

    ports = []
    for role, parts in design.passives.items():
        for index, (element, swapped) in enumerate(parts):
            nets = passive_ports(element, swapped)
            nodes = []
            for side, net in enumerate(nets):
                if net == GROUND:
                    nodes.append("0")
                    continue
                node = f"p_{role}_{index}_{side}"
                body.append(f"V{node} {node} 0 dc {bias[net]:.9g} ac 0")
                nodes.append(node)
                ports.append((role, index, side, node))
            rest_nodes = ["0"] * (3 if element.kind in ("res", "coil") else 2)
            nodes = nodes + rest_nodes[len(nodes):]
            body.append(copy_line(element, f"{role}_{index}".replace("-", "_"), nodes))

    saved = " ".join(f"i(v{node})" for _, _, _, node in ports)
    for side in (0, 1):
        driven = [node for _, _, s, node in ports if s == side]
        control += [f"alter @v{node}[acmag]=1" for node in driven]
        for sweep, spec in sweeps.items():
            control += [f"ac {spec}", f"wrdata passive_{sweep}_{side}.txt {saved}"]
        control += [f"alter @v{node}[acmag]=0" for node in driven]

    # each terminal of every transistor driven in turn, at the centre
    currents = " ".join(f"i(v{role}_{terminal})" for role in design.transistors for terminal in "gds")
    for terminal in "gds":
        control += [f"alter @v{role}_{terminal}[acmag]=1" for role in design.transistors]
        control += [f"ac {noise_sweep}", f"wrdata device_{terminal}.txt {currents}"]
        control += [f"alter @v{role}_{terminal}[acmag]=0" for role in design.transistors]

    first = next(iter(design.transistors))
    control.append(f"alter @v{first}_g[acmag]=1")
    for role in design.transistors:
        control += [f"noise v(n_{role}) V{first}_g {noise_sweep}", "setplot previous",
                    f"wrdata device_noise_{role}.txt onoise_spectrum"]

    text = "\n".join(["wesplit model: device and passive parameters",
                      *[f".include {path}" for path in [header, netlist, *includes]],
                      *body,
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      *control, ".endc", ".end", ""])
    return text, ports


def swap_junctions(rest):
    words = dict(word.split("=", 1) for word in rest.split())
    for first, second in (("ad", "as"), ("pd", "ps")):
        if first in words or second in words:
            words[first], words[second] = words.get(second, "0"), words.get(first, "0")
    return " ".join(f"{key}={value}" for key, value in words.items())

# ==============================================================================
# Reading the deck's results
# ==============================================================================


def read_devices(text):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "device":
            values.setdefault(words[1], {}).setdefault(int(words[2]), {})[words[3]] = float(words[4])
    return values


# One transistor's small-signal parameters at its terminals, from the runs
# that drove its gate, drain and source in turn. Conductance and capacitance
# are split as G + jwC at the centre. The operating point's own gm is the
# channel's, inside the source and drain resistance of the diffusion, and
# reads about 1.5% above the terminals' for M1 at tt.
def device(role, tables, center, noise):
    omega = 2 * math.pi * tables[0].scale[center]
    admittance = np.zeros((3, 3), dtype=complex)
    for column, table in enumerate(tables):
        for row, terminal in enumerate("gds"):
            admittance[row, column] = -table.complex(f"i(v{role.lower()}_{terminal})")[center]
    conductance = admittance.real
    capacitance = admittance.imag / omega
    return equations.device_from_matrices(role, conductance, capacitance, noise)


# Admittance matrix of each passive part over its nets other than vss, from
# the runs that drove its first and its second end.
def read_passives(design, ports, tables):
    parts = {}
    for role, index, side, node in ports:
        parts.setdefault((role, index), []).append((side, node))
    admittance = {}
    for (role, index), sides in parts.items():
        count = len(sides)
        points = len(tables[0].scale)
        matrix = np.zeros((points, count, count), dtype=complex)
        for i, (_, node) in enumerate(sides):
            for j, (driven, _) in enumerate(sides):
                matrix[:, i, j] = -tables[driven].complex(f"i(v{node})")
        element, swapped = design.passives[role][index]
        nets = tuple(net for net in passive_ports(element, swapped) if net != GROUND)
        if role in admittance:
            admittance[role] = (nets, admittance[role][1] + matrix)
        else:
            admittance[role] = (nets, matrix)
    return admittance


def noise_density(table, center):
    return float(table.real("onoise_spectrum")[center]) ** 2
