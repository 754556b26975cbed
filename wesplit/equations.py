# ------------------------------------------------------------------------------
# equations.py
# Small-signal equations of the balun's stages
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
T0        = 290.0
GROUND    = "0"

# ==============================================================================
# Transistor
# ==============================================================================


# Small-signal parameters of one transistor (all its fingers), in its own
# drain, gate and source orientation, with the bulk at vss. Cm is the part of
# the drain's charge that follows the gate beyond Cgd, Cdg - Cgd of the
# charge model, which a reciprocal Cgd leaves out.
@dataclass
class Device:
    name: str
    gm:   float
    gmb:  float = 0.0
    gds:  float = 0.0
    cgs:  float = 0.0
    cgd:  float = 0.0
    cgb:  float = 0.0
    cdb:  float = 0.0
    csb:  float = 0.0
    cds:  float = 0.0
    cm:   float = 0.0
    noise: float = 0.0          # drain current noise, A^2/Hz
    conductance: np.ndarray = None   # gate, drain, source
    capacitance: np.ndarray = None


# Named parameters from a transistor's terminal matrices, bulk at vss. The
# source row of a charge model is not reciprocal either, so the stamps use
# the matrices whole and the names serve the half circuits.
def device_from_matrices(name, conductance, capacitance, noise=0.0):
    g, d, s = 0, 1, 2
    cgd = -capacitance[g, d]
    cgs = -capacitance[g, s]
    cm = -capacitance[d, g] - cgd
    cds = cm - capacitance[d, s]
    return Device(name,
                  gm=conductance[d, g],
                  gmb=-(conductance[d, g] + conductance[d, d] + conductance[d, s]),
                  gds=conductance[d, d],
                  cgs=cgs, cgd=cgd,
                  cgb=capacitance[g, g] - cgd - cgs,
                  cdb=capacitance[d, d] - cgd - cds,
                  csb=capacitance[s, s] - cgs - cds + cm,
                  cds=cds, cm=cm, noise=noise,
                  conductance=conductance, capacitance=capacitance)


# Two-port of the grounded-source device, gate port 1 and drain port 2.
def common_source_admittance(device, omega):
    jw = 1j * omega
    return np.array([
        [jw * (device.cgs + device.cgd + device.cgb), -jw * device.cgd],
        [device.gm - jw * (device.cgd + device.cm),   device.gds + jw * (device.cgd + device.cdb + device.cds)],
    ])


# Two-port of the grounded-drain device, gate port 1 and source port 2.
def common_drain_admittance(device, omega):
    jw = 1j * omega
    gm = device.gm - jw * device.cm
    return np.array([
        [jw * (device.cgs + device.cgd + device.cgb), -jw * device.cgs],
        [-gm - jw * device.cgs,
         gm + device.gmb + device.gds + jw * (device.cgs + device.csb + device.cds)],
    ])


def transfer_impedance(admittance):
    return -admittance[1, 0] / np.linalg.det(admittance)

# ==============================================================================
# Differential pair
# ==============================================================================


# Gate-to-drain gain of one half, with its load and with y_source from its
# source node to ground. A y_source of None grounds the source (odd mode).
def half_circuit_gain(device, omega, y_load, y_source=None):
    jw = 1j * omega
    gm = device.gm - jw * device.cm
    if y_source is None:
        return -(gm - jw * device.cgd) / (device.gds + jw * (device.cgd + device.cdb + device.cds) + y_load)

    # drain and source nodes, gate at 1 V
    gds = device.gds + jw * device.cds
    drain = [gds + jw * (device.cgd + device.cdb) + y_load,
             -(gm + device.gmb + gds)]
    source = [-gds,
              gm + device.gmb + gds + jw * (device.cgs + device.csb) + y_source]
    rhs = [-(gm - jw * device.cgd), gm + jw * device.cgs]
    voltage = np.linalg.solve(np.array([drain, source]), np.array(rhs))
    return voltage[0]


# A pair's even mode sees its common node doubled in each half.
def odd_gain(device, omega, y_load):
    return half_circuit_gain(device, omega, y_load)


def even_gain(device, omega, y_load, y_tail):
    return half_circuit_gain(device, omega, y_load, y_tail / 2)


# Zcp = -Z21odd/2: the common-node impedance for which the even mode's
# transfer impedance Z21odd + 2Zcp is zero.
def needed_zcp_source(device, omega):
    return -transfer_impedance(common_source_admittance(device, omega)) / 2


def needed_zcp_follower(device, omega):
    return -transfer_impedance(common_drain_admittance(device, omega)) / 2


# Stage 1 alone is bound by the conductance that no reactance cancels.
def conductance_bound_db(gm, g_node, g_element, needed):
    g_effective = g_node + g_element - (1 / needed).real
    return 20 * math.log10(2 * gm / g_effective)

# ==============================================================================
# Input match
# ==============================================================================


# L-section: a series arm into a shunt node, fed from z_source. Returns the
# input impedance and the step-up from the source's EMF to the shunt node.
def l_section(z_series, y_shunt, z_source):
    z_shunt = 1 / y_shunt
    z_in = z_series + z_shunt
    return z_in, z_shunt / (z_source + z_in)


def reflection(z_in, z0):
    return (z_in - z0) / (z_in + z0)

# ==============================================================================
# Gain pad
# ==============================================================================


# Two-port admittance of a T: an arm at each port and a shunt leg from their
# junction to ground, all as impedances.
def t_pad(z_arm_in, z_arm_out, z_shunt):
    z = np.array([[z_arm_in + z_shunt, z_shunt],
                  [z_shunt, z_arm_out + z_shunt]], dtype=complex)
    return np.linalg.inv(np.moveaxis(z, (0, 1), (-2, -1)))


# A series element straight from port to port, across the two-port
def bridged(admittance, y_bridge):
    y_bridge = np.asarray(y_bridge)[..., None, None]
    return admittance + y_bridge * np.array([[1, -1], [-1, 1]])


def terminated_input(admittance, y_load):
    y = admittance
    return y[..., 0, 0] - y[..., 0, 1] * y[..., 1, 0] / (y[..., 1, 1] + y_load)


# Voltage at the second port over the first, with y_load at the second
def terminated_transfer(admittance, y_load):
    return -admittance[..., 1, 0] / (admittance[..., 1, 1] + y_load)


# Transducer gain between resistive ends, as a voltage ratio: the load's
# voltage over the one that a matched load would take from the source.
def transducer_gain(admittance, r_source, r_load):
    y_in = terminated_input(admittance, 1 / r_load)
    v_in = 1 / (1 + r_source * y_in)
    v_out = v_in * terminated_transfer(admittance, 1 / r_load)
    return 2 * v_out * math.sqrt(r_source / r_load)

# ==============================================================================
# Nodal stamps
# ==============================================================================


# One named part of the circuit: an admittance matrix over the nets that it
# lists. vss is the net "0" and is left out of the solution.
@dataclass
class Stamp:
    name:       str
    nets:       tuple
    admittance: np.ndarray                      # f x n x n
    noise:      np.ndarray = None               # n x n current correlation at the centre, A^2/Hz


@dataclass
class Circuit:
    stamps: list = field(default_factory=list)

    def add(self, stamp):
        self.stamps.append(stamp)

    def nets(self):
        names = []
        for stamp in self.stamps:
            names += stamp.nets
        return sorted(set(names) - {GROUND})

    def matrix(self, points):
        nets = self.nets()
        index = {net: position for position, net in enumerate(nets)}
        matrix = np.zeros((points, len(nets), len(nets)), dtype=complex)
        for stamp in self.stamps:
            for i, row in enumerate(stamp.nets):
                for j, column in enumerate(stamp.nets):
                    if row != GROUND and column != GROUND:
                        matrix[:, index[row], index[column]] += stamp.admittance[:, i, j]
        return nets, matrix


# Node voltages with some nets held at given voltages and currents injected
# into others. Returns the voltage of every net and the current that each
# held net draws from its source.
def solve(circuit, points, held=None, injected=None):
    held = held or {}
    injected = injected or {}
    nets, matrix = circuit.matrix(points)
    free = [i for i, net in enumerate(nets) if net not in held]
    fixed = [nets.index(net) for net in held]

    current = np.zeros((points, len(nets)), dtype=complex)
    for net, value in injected.items():
        current[:, nets.index(net)] += value
    known = np.zeros((points, len(nets)), dtype=complex)
    for net, value in held.items():
        known[:, nets.index(net)] = value

    rhs = current[:, free] - np.einsum("fij,fj->fi", matrix[:, free][:, :, fixed], known[:, fixed])
    voltages = known.copy()
    voltages[:, free] = np.linalg.solve(matrix[:, free][:, :, free], rhs[..., None])[..., 0]
    drawn = np.einsum("fij,fj->fi", matrix, voltages) - current
    named = {net: voltages[:, i] for i, net in enumerate(nets)}
    named[GROUND] = np.zeros(points, dtype=complex)
    return named, {net: drawn[:, nets.index(net)] for net in held}


# Impedance matrix between the listed nets, every other net floating.
def impedance(circuit, points, nets):
    columns = []
    for net in nets:
        voltages, _ = solve(circuit, points, injected={net: np.ones(points)})
        columns.append([voltages[other] for other in nets])
    return np.transpose(np.array(columns), (2, 1, 0))

# ==============================================================================
# Noise
# ==============================================================================


# Thermal noise of a passive multiport, 4kT Re(Y) in its Hermitian part.
def thermal_noise(admittance, temperature):
    return 2 * BOLTZMANN * temperature * (admittance + np.conj(admittance.T))


# Noise factor from each source's output noise, over the source's own. Each
# contribution is t K t* for the transfer t from its injected currents.
def noise_factor(source_output, contributions):
    return 1 + sum(contributions.values()) / source_output


def output_noise(transfer, correlation):
    transfer = np.asarray(transfer)
    return float(np.real(transfer @ correlation @ np.conj(transfer)))
