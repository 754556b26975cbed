# ------------------------------------------------------------------------------
# datasheet.py
# Datasheet of the balun from its sign-off run
# ------------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import hashlib
import io
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

# ==============================================================================
# Constants
# ==============================================================================

GENERATOR     = "wesplit/datasheet.py"
COMMAND       = "make datasheet"
CONFIG        = "signoff/wesplit.toml"
CORE_CONFIG   = "signoff/wesplit_core.toml"
TOP_SPICE     = "spice/wesplit.spice"
PENDING       = "signoff/pending"
CORE_CELL     = "wesplit_core"
TOP_CELL      = "wesplit"
COIL_CELL     = "wesplit_coil"
VERDICTS_USED = ("PASS", "OPEN")

# every record that the datasheet reads, with the columns that it needs
RECORDS = {
    "wideband.csv":  ["corner", "frequency_hz", "gain_db", "cmrr_db", "amp_imbalance_db",
                      "phase_imbalance_deg", "s11_db", "nf_db"],
    "twotone.csv":   ["corner", "pin_dbm", "fundamental_dbm", "im3_dbm"],
    "iip3.csv":      ["corner", "iip3_dbm"],
    "model.csv":     ["figure", "model", "transistors", "difference", "unit"],
    "crossings.csv": ["crossing", "corner", "misses", "failures"],
}
PLOTS = ["wideband.png", "twotone.png"]

# records whose captions name the extracted core
EXTRACTED_RECORDS = ["wideband.csv", "twotone.csv"]

# name    direction  description
PINS = [
    ("rf_in", "input",  "50 ohm single-ended RF input, DC-blocked inside"),
    ("out_p", "output", "In-phase output, AC-coupled to the mixer's gate"),
    ("out_n", "output", "Anti-phase output, AC-coupled to the mixer's gate"),
    ("en",    "input",  "Enable, CMOS level, high is on"),
    ("iref",  "input",  "20 uA bias current, shunted to vss while en is low"),
    ("vdd",   "supply", "{vdd_low} to {vdd_high} V, {vdd_typical} V nominal"),
    ("vss",   "ground", ""),
]

BLOCK_DIAGRAM = r"""
                     L_in (coil)
                  +--^^^^^^^--+
                  | rf_x      | g_p    r_gate
 rf_in --->+------+-------+   +------/\/\---+-->+-------------------------+--> out_p
           | wesplit_input|                     | wesplit_core            |
           | Cin, R_term  |----------/\/\------>| stage 1: M1 M2, RL,     |--> out_n
           +--------------+   g_n    r_gate     |   Mt, C_blk             |
                 ^ vg                           | stage 2: Mf1 Mf2, Ms1   |
                 |                              |   Ms2, C_drn, Cc1 Cc2   |
 iref, en --->+--------------+                  +----+--------------+-----+
              | wesplit_bias |--> vb_tail,           | tail_x       | dnode
              +--------------+    vb_fol, vg    L_tail to vss    L_drn and RC filter to vdd
""".strip("\n")

# ------------------------------------------------------------------------------
# Area estimate
# ------------------------------------------------------------------------------
# Square spiral on met5, the kit's thickest metal (1.26 um, 29 mohm/sq in
# Magic's extraction), from the modified Wheeler expression.

MU0              = 4e-7 * math.pi
WHEELER_K1       = 2.34
WHEELER_K2       = 2.75
CENTER_HZ        = 2.44e9
MET5_OHMS_SQ     = 0.029
COIL_SPACING_UM  = 2.0
COIL_HOLLOW      = 0.4
COIL_CLEARANCE   = 25.0
COIL_MAX_TURNS   = 40

# case   share of the coil's loss that met5 may take at DC
COIL_CASES = [
    ("least",    1.0),
    ("greatest", 0.5),
]

MIM_FF_PER_UM2   = 2.0
MIM_SPACING_UM   = 0.84
MIM_WIRING       = 1.25
DEVICE_FACTORS   = (4.0, 8.0)

SPICE_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                  "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# ==============================================================================
# Errors
# ==============================================================================


class DatasheetError(Exception):
    pass


def need(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: {what} is missing")
    return path

# ==============================================================================
# Limits and configurations
# ==============================================================================


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = ""
    cap: str = ""


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    samples: int
    corners: list
    config: str

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def margin(self, value):
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins) if margins else 0.0


@dataclasses.dataclass
class Config:
    path: str
    corners: list
    rows: list
    drawn: list
    undrawn: list
    schematic: str


def read_toml(path):
    try:
        with open(need(path, "the configuration"), "rb") as stream:
            return tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(root, path):
    data = read_toml(root / path)
    included = read_toml(root / data["include"]) if "include" in data else {}
    merged = dict(included)
    for key, value in data.items():
        if key == "include":
            continue
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        else:
            merged[key] = value

    corners = []
    for entry in merged.get("corner", []):
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                              float(entry["temp"]), entry.get("res", ""), entry.get("cap", "")))
    if not corners:
        raise DatasheetError(f"{path}: no corner is given")
    names = [corner.name for corner in corners]
    typical = typical_corner(corners).name

    rows = []
    for entry in merged.get("spec", []):
        samples = int(entry.get("samples", 0))
        if "corners" in entry:
            held = list(entry["corners"])
        elif samples:
            held = [typical]
        else:
            held = names
        rows.append(Row(entry["name"], entry.get("figure", ""), entry.get("about", ""),
                        entry.get("unit", ""), entry.get("min"), entry.get("max"),
                        bool(entry.get("stretch", False)), samples, held, path))

    library = merged.get("library", {})
    cells = list(library.get("cells", []))
    drawn = [cell for cell in cells if "layout" in library]
    drawn += [entry["name"] for entry in merged.get("cell", [])
              if "layout" in entry and entry["name"] not in drawn]
    undrawn = [cell for cell in cells if cell not in drawn]
    schematic = library.get("schematic", "spice/{cell}.spice")
    if not isinstance(schematic, str):
        schematic = "spice/{cell}.spice"
    return Config(path, corners, rows, drawn, undrawn, schematic)


def typical_corner(corners):
    for corner in corners:
        if corner.process == "tt":
            return corner
    return corners[0]


def view_of(row, config):
    if row.bench == "model":
        return "model"
    if CORE_CELL in config.drawn:
        return "extracted core"
    return "schematic"

# ==============================================================================
# Sign-off run
# ==============================================================================

# rows that carry their own settings name them after the corner
WHERE = re.compile(r"(\w+(?: \w+=[^ ]+)*)(?: sample (\d+)|, 3sigma of \d+ samples)?")
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")


def split_where(where):
    match = WHERE.fullmatch(where.strip())
    if not match:
        raise DatasheetError(f"'{where}' is neither a corner nor 'CORNER [NAME=VALUE ...] sample N'")
    sample = int(match.group(2)) if match.group(2) else None
    return match.group(1), sample


def read_values(path):
    values = {}
    with open(need(path, "the run's values"), newline="", encoding="utf-8") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header {header} is not row,where,value,unit,netlist")
        for line, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != 5:
                raise DatasheetError(f"{path}: line {line} has {len(fields)} fields, expected 5")
            row, where, text = fields[0], fields[1], fields[2]
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}: line {line}: '{text}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: line {line}: '{text}' is not finite")
            try:
                corner, sample = split_where(where)
            except DatasheetError as error:
                raise DatasheetError(f"{path}: line {line}: {error}") from None
            values.setdefault(row, []).append((corner, sample, value))
    return values


def read_statuses(path, rows):
    lines = [line.strip() for line in need(path, "the run's table").read_text().splitlines()
             if line.strip().startswith("|")]
    body = lines[2:]
    if len(body) != len(rows):
        raise DatasheetError(f"{path}: {len(body)} rows, expected {len(rows)} as in the limits")
    statuses = {}
    for line, row in zip(body, rows):
        cells = [cell.strip().replace(r"\|", "|")
                 for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        expected = row.about or row.name
        if cells[0] != expected:
            raise DatasheetError(f"{path}: row '{cells[0]}' where '{expected}' was expected")
        match = STATUS.fullmatch(cells[-1])
        if not match:
            raise DatasheetError(f"{path}: status '{cells[-1]}' of row {row.name} is not understood")
        statuses[row.name] = match.group(1) + " (stretch)" * bool(match.group(3))
    return statuses


def read_report(path):
    try:
        report = json.loads(need(path, "the run's report").read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("verdict", "figures", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}' in the report")
    return report


def changed_inputs(root, report):
    changed = []
    for name, digest in sorted(report["inputs"].items()):
        path = root / name
        if not path.is_file():
            changed.append(f"{name} (missing)")
        elif hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed

# ------------------------------------------------------------------------------
# Row summaries
# ------------------------------------------------------------------------------


@dataclasses.dataclass
class Summary:
    least: tuple | None = None
    typical: float | None = None
    greatest: tuple | None = None
    worst_sample: tuple | None = None
    corners: int = 0


def summarize(row, entries, typical):
    nominal = [(value, corner) for corner, sample, value in entries if sample is None]
    samples = [(value, f"{corner} sample {sample}") for corner, sample, value in entries
               if sample is not None]
    summary = Summary(corners=len(nominal))
    if nominal:
        summary.least = min(nominal)
        summary.greatest = max(nominal)
        summary.typical = next((value for value, corner in nominal if corner == typical), None)
    if samples:
        summary.worst_sample = min(samples, key=lambda pair: row.margin(pair[0]))
    return summary

# ==============================================================================
# Records
# ==============================================================================


@dataclasses.dataclass
class Record:
    path: Path
    comments: list
    columns: list
    rows: list


def read_record(path, columns):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"record {path} is missing")
    text = path.read_text(encoding="utf-8")
    comments = [line.lstrip("#").strip() for line in text.splitlines() if line.startswith("#")]
    body = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not comments:
        raise DatasheetError(f"record {path} has no '#' lines giving its command, view and date")
    if not body:
        raise DatasheetError(f"record {path} has no header")
    reader = csv.reader(io.StringIO("\n".join(body)))
    header = [name.strip() for name in next(reader)]
    lacking = [name for name in columns if name not in header]
    if lacking:
        raise DatasheetError(f"record {path} lacks the columns {', '.join(lacking)}")
    rows = []
    for line, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise DatasheetError(f"record {path}: data line {line} has {len(fields)} fields, "
                                 f"expected {len(header)}")
        rows.append(dict(zip(header, (field.strip() for field in fields))))
    if not rows:
        raise DatasheetError(f"record {path} has no data rows")
    return Record(path, comments, header, rows)


def read_records(folder):
    records, missing = {}, []
    for name, columns in RECORDS.items():
        if not (folder / name).is_file():
            missing.append(str(folder / name))
            continue
        records[name] = read_record(folder / name, columns)
    missing += [str(folder / name) for name in PLOTS if not (folder / name).is_file()]
    if missing:
        raise DatasheetError("missing record: " + ", ".join(missing))
    for name in EXTRACTED_RECORDS:
        if not any("extract" in line.lower() for line in records[name].comments):
            raise DatasheetError(f"record {folder / name} does not name the extracted core in its '#' lines")
    return records

# ==============================================================================
# SPICE sources
# ==============================================================================


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise DatasheetError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SPICE_SUFFIXES.get(match.group(2) or "", 1.0)


def spice_statements(path):
    statements = []
    for line in need(path, "the netlist").read_text().splitlines():
        line = line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line.strip())
    return statements


def read_params(path):
    params = {}
    for statement in spice_statements(path):
        if statement.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", statement[6:]):
                if not value.startswith("{"):
                    params[name.lower()] = spice_number(value)
    return params


@dataclasses.dataclass
class Instance:
    name: str
    block: str
    model: str
    params: dict


def read_instances(path):
    instances, block = [], TOP_CELL
    for statement in spice_statements(path):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            block = words[1]
        elif keyword == ".ends":
            block = TOP_CELL
        elif keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(re.findall(r"(\w+)=(\{[^}]*\}|\S+)", statement))
            instances.append(Instance(words[0], block, positional[-1],
                                      {key.lower(): value for key, value in params.items()}))
    return instances


def subckt_pins(path, name):
    for statement in spice_statements(path):
        words = statement.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise DatasheetError(f"{path}: no .subckt {name}")


def resolve(text, params, where):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        key = text[1:-1].strip().lower()
        if key not in params:
            raise DatasheetError(f"{where}: {text} is not a plain .param")
        return params[key]
    return spice_number(text)

# ==============================================================================
# Area estimate
# ==============================================================================


def spiral_inductance(outer_um, turns, width_um, spacing_um):
    inner_um = outer_um - 2 * turns * width_um - 2 * (turns - 1) * spacing_um
    if inner_um <= 0:
        return None
    average = (outer_um + inner_um) / 2
    fill = (outer_um - inner_um) / (outer_um + inner_um)
    return WHEELER_K1 * MU0 * turns ** 2 * average * 1e-6 / (1 + WHEELER_K2 * fill)


def spiral_outer(henries, turns, width_um, spacing_um):
    low = 2 * turns * width_um + 2 * (turns - 1) * spacing_um + 1e-6
    if spiral_inductance(low, turns, width_um, spacing_um) >= henries:
        return None
    high = low + 1.0
    while spiral_inductance(high, turns, width_um, spacing_um) < henries:
        high *= 2
    for _ in range(100):
        middle = (low + high) / 2
        if spiral_inductance(middle, turns, width_um, spacing_um) < henries:
            low = middle
        else:
            high = middle
    return high


@dataclasses.dataclass
class Spiral:
    width_um: float
    turns: int
    outer_um: float
    inner_um: float
    dc_ohms: float


def smallest_spiral(henries, width_um, spacing_um=COIL_SPACING_UM, hollow=COIL_HOLLOW):
    best = None
    for turns in range(1, COIL_MAX_TURNS + 1):
        outer = spiral_outer(henries, turns, width_um, spacing_um)
        if outer is None:
            break
        inner = outer - 2 * turns * width_um - 2 * (turns - 1) * spacing_um
        if inner < hollow * outer or (best and outer >= best.outer_um):
            continue
        length = 4 * turns * (outer + inner) / 2
        best = Spiral(width_um, turns, outer, inner, MET5_OHMS_SQ * length / width_um)
    return best


def coil_for_loss(henries, quality, share):
    allowed = share * 2 * math.pi * CENTER_HZ * henries / quality
    for width in range(2, 101):
        spiral = smallest_spiral(henries, float(width))
        if spiral and spiral.dc_ohms <= allowed:
            return spiral
    raise DatasheetError(f"no met5 spiral of up to 100 um width gives {henries * 1e9:.3g} nH "
                         f"within {allowed:.3g} ohm")


def coils_of(root):
    path = root / TOP_SPICE
    params = read_params(path)
    coils = []
    for instance in read_instances(path):
        if instance.model != COIL_CELL:
            continue
        where = f"{path}: {instance.name}"
        if "l" not in instance.params or "q" not in instance.params:
            raise DatasheetError(f"{where}: the coil has no l or q")
        coils.append((instance, resolve(instance.params["l"], params, where),
                      resolve(instance.params["q"], params, where)))
    if not coils:
        raise DatasheetError(f"{path}: no {COIL_CELL} instance")
    return coils


def parts_outside_core(root, config):
    files = [root / TOP_SPICE] + [root / config.schematic.format(cell=cell)
                                   for cell in config.undrawn if cell != COIL_CELL]
    capacitors, devices = [], []
    for path in files:
        for instance in read_instances(path):
            if not instance.model.startswith("sky130_fd_pr__"):
                continue
            where = f"{path}: {instance.name}"
            width = resolve(instance.params.get("w", "0"), {}, where)
            length = resolve(instance.params.get("l", "0"), {}, where)
            # copies are counted by m, since the kit's mult only scales the mismatch
            count = int(resolve(instance.params.get("m", "1"), {}, where))
            if width <= 0 or length <= 0:
                raise DatasheetError(f"{where}: no w or l")
            entry = (instance, width, length, count)
            if "cap_mim" in instance.model:
                capacitors.append(entry)
            else:
                devices.append(entry)
    return capacitors, devices


def mim_pitch_area(width, length):
    return (width + MIM_SPACING_UM) * (length + MIM_SPACING_UM)

# ==============================================================================
# Markdown
# ==============================================================================


def number(value, digits=4):
    if value is None:
        return ""
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    if magnitude < -3:
        return f"{value:.{digits - 1}e}"
    decimals = max(0, digits - 1 - magnitude)
    return f"{value:.{decimals}f}"


def plain(value):
    return f"{value:g}"


def record_cell(text):
    try:
        value = float(text)
    except ValueError:
        return text
    if not math.isfinite(value) or re.fullmatch(r"[-+]?\d+", text):
        return text
    return number(value)


def table(headers, rows):
    rows = [[str(cell).replace("|", r"\|") for cell in row] for row in rows]
    widths = [max(len(header), *(len(row[index]) for row in rows)) if rows else len(header)
              for index, header in enumerate(headers)]
    lines = ["| " + " | ".join(header.ljust(width) for header, width in zip(headers, widths)) + " |",
             "|" + "|".join("-" * (width + 2) for width in widths) + "|"]
    for row in rows:
        lines.append("| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |")
    return "\n".join(lines)


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{plain(row.low)} to {plain(row.high)}"
    if row.low is not None:
        return f"at least {plain(row.low)}"
    if row.high is not None:
        return f"at most {plain(row.high)}"
    return "none"


def conditions(row, corners):
    every = [corner.name for corner in corners]
    held = f"{len(every)} corners" if row.corners == every else ", ".join(row.corners)
    if row.samples:
        each = " each" if len(row.corners) > 1 else ""
        held += f", {row.samples} samples{each}"
    return held


def joined(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def with_where(pair):
    return f"{number(pair[0])} ({pair[1]})" if pair else ""

# ==============================================================================
# Document
# ==============================================================================


@dataclasses.dataclass
class Inputs:
    root: Path
    out: Path
    records_folder: Path
    layout_png: Path
    config: Config
    core: Config
    values: dict
    statuses: dict
    report: dict
    core_report: dict
    records: dict
    changed: list
    core_size: tuple | None


def link(inputs, path):
    return Path(os.path.relpath(path.resolve(), inputs.out.parent.resolve())).as_posix()


def records_name(inputs):
    try:
        return inputs.records_folder.resolve().relative_to(inputs.root.resolve()).as_posix()
    except ValueError:
        return inputs.records_folder.as_posix()


def command_of(config):
    return f"`signoff run {config.path}`"


def all_rows(inputs):
    return [(row, inputs.config) for row in inputs.config.rows] + \
           [(row, inputs.core) for row in inputs.core.rows]


def summaries(inputs):
    typical = typical_corner(inputs.config.corners).name
    found = {}
    for row, config in all_rows(inputs):
        found[row.name] = summarize(row, inputs.values.get(row.name, []), typical)
    return found


def headline(found, name, pick):
    summary = found.get(name)
    value = pick(summary) if summary else None
    return number(value[0] if isinstance(value, tuple) else value) if value is not None else None


def section_description(inputs, found):
    gain = headline(found, "gain", lambda summary: summary.least)
    cmrr = headline(found, "cmrr", lambda summary: summary.worst_sample)
    noise = headline(found, "noise_figure", lambda summary: summary.greatest)
    current = headline(found, "supply_current", lambda summary: summary.typical)
    features = [
        "Single-ended 50 ohm input, balanced AC-coupled outputs, 2.40 to 2.48 GHz",
        f"Gain of {gain} dB or more at every corner" if gain else
        "Gain not measured in the run",
        f"CMRR at 2.44 GHz of {cmrr} dB or more over mismatch samples at every corner" if cmrr else
        "CMRR not measured in the run",
        f"Noise figure of {noise} dB or less at 2.44 GHz" if noise else
        "Noise figure not measured in the run",
        f"Supply current of {current} mA at the typical corner" if current else
        "Supply current not measured in the run",
        "Enable pin and a 20 uA reference, with no trim and no logic",
    ]
    return "\n".join([
        "## 1 Description",
        "",
        "wesplit is an active balun for the 2.44 GHz receiver of a Bluetooth Low Energy "
        "microcontroller on SKY130. It takes the single-ended 50 ohm antenna-side signal and "
        "drives the balanced RF port of a double-balanced mixer, with common-mode rejection "
        "held against supply ripple from the CPU and radio logic.",
        "",
        "Balance comes from even-mode transmission cancellation. Each differential pair's common "
        "node is given the impedance Zcp = -Z21odd/2 at 2.44 GHz rather than the highest impedance "
        "available (Viallon et al., *An Original SiGe Active Differential Output Power Splitter "
        "for Millimetre-wave Applications*, sections II and III.B). The input network steps 50 ohm "
        "up to a poly gate termination through a series coil. A common-source pair, driven on one "
        "gate, sets the gain and converts the signal, and its tail is tuned by a coil in series "
        "with a MIM DC block. A source-follower pair with a shared drain node drives the mixer "
        "through coupling capacitors, and the coil that feeds that node tunes it.",
        "",
        "Its features are:",
        "",
        *[f"- {feature}" for feature in features],
    ])


def section_interface(inputs):
    corners = inputs.config.corners
    typical = typical_corner(corners)
    supplies = [corner.vdd for corner in corners]
    temperatures = [corner.temp for corner in corners]
    fill = {"vdd_low": number(min(supplies), 3), "vdd_high": number(max(supplies), 3),
            "vdd_typical": number(typical.vdd, 2)}

    pins = subckt_pins(inputs.root / TOP_SPICE, TOP_CELL)
    if pins != [pin for pin, _, _ in PINS]:
        raise DatasheetError(f"{TOP_SPICE}: pins {' '.join(pins)} differ from the datasheet's "
                             f"{' '.join(pin for pin, _, _ in PINS)}")
    pin_rows = [(pin, direction, text.format(**fill)) for pin, direction, text in PINS]

    conditions_rows = [
        ("Supply voltage (vdd)", number(min(supplies), 3), number(typical.vdd, 2),
         number(max(supplies), 3), "V"),
        ("Temperature", number(min(temperatures), 2), number(typical.temp, 2),
         number(max(temperatures), 2), "C"),
        ("Reference current (iref)", "", "20", "", "uA"),
        ("Source impedance at rf_in", "", "50", "", "ohm"),
        ("Band", "2.40", "2.44", "2.48", "GHz"),
    ]
    corner_rows = [(corner.name, corner.process, number(corner.vdd, 3), number(corner.temp, 2),
                    corner.res or "nominal", corner.cap or "nominal") for corner in corners]

    return "\n".join([
        "## 2 Interface",
        "",
        "### 2.1 Pins",
        "",
        "The pins are listed in the table below.",
        "",
        table(["Pin", "Direction", "Description"], pin_rows),
        "",
        "### 2.2 Block diagram",
        "",
        "The blocks and the nets between them are shown below. The coils lie outside the drawn "
        "core and are lumped models with their Q.",
        "",
        "```",
        BLOCK_DIAGRAM,
        "```",
        "",
        "### 2.3 Operating conditions",
        "",
        "The balun is specified over the conditions in the table below.",
        "",
        table(["Parameter", "Least", "Typical", "Greatest", "Unit"], conditions_rows),
        "",
        "Every figure is taken with the outputs loaded by a transistor copy of the mixer's input "
        "pair at its bias (benches/mixer_load.spice). It is two nfet_01v8 devices of 24 by 0.15 um "
        "in 12 fingers that share a 3 mA tail, with their gates biased through 5 kohm from a "
        "replica.",
        "",
        "### 2.4 Corners",
        "",
        "The corners of process, supply and temperature at which the rows of section 3 are held "
        "are listed below.",
        "",
        table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors", "Capacitors"],
              corner_rows),
    ])


def section_characteristics(inputs, found):
    table_rows = []
    for row, config in all_rows(inputs):
        summary = found[row.name]
        single = summary.corners < 2
        source = f"{view_of(row, config)}, {command_of(config)}"
        table_rows.append([
            f"`{row.name}`",
            row.about or row.name,
            conditions(row, inputs.config.corners),
            "" if single else with_where(summary.least),
            number(summary.typical),
            "" if single else with_where(summary.greatest),
            with_where(summary.worst_sample),
            limit_text(row),
            row.unit,
            inputs.statuses[row.name],
            source,
        ])

    undrawn = [cell for cell in inputs.config.undrawn if cell != CORE_CELL]
    notes = [
        "The least and greatest values are nominal (no mismatch) over the corners at which the "
        "row is held, with the corner in parentheses, and the typical value is the nominal one "
        f"at {typical_corner(inputs.config.corners).name}. A row held over mismatch samples has "
        "no nominal run, so only the worst of its fixed-seed samples is given, worst in the "
        "row's own direction. A row held at one corner gives its value as typical only.",
        "",
        f"Every bench row of {inputs.config.path} is simulated with the extracted netlist of "
        f"{CORE_CELL}, which has a layout key in that configuration, and with the schematics of "
        f"{joined(undrawn)}. The run's own table labels these rows \"on the schematic\" "
        "because those blocks have no layout. The rows whose figure comes from the two-port "
        "model (figures model.\\*) are marked model. A stretch row is printed and gates nothing.",
    ]
    crossings = inputs.records["crossings.csv"]
    misses = [entry["crossing"] for entry in crossings.rows if entry["misses"] or entry["failures"]]
    if misses:
        notes += ["", f"The range crossings in {crossings.path.name} (`make crossings`) record a "
                      f"miss or a failure at {', '.join(misses)}."]
    else:
        notes += ["", f"The range crossings in {crossings.path.name} (`make crossings`) record no "
                      f"miss and no failure at any of their {len(crossings.rows)} crossings."]

    return "\n".join([
        "## 3 Electrical characteristics",
        "",
        "The table below holds one row for each limit of the specification, from the last "
        "sign-off runs.",
        "",
        table(["Row", "Parameter", "Conditions", "Least", "Typical", "Greatest",
               "Worst sample", "Limit", "Unit", "Status", "Source"], table_rows),
        "",
        *notes,
    ])


def record_table(record):
    return table(record.columns, [[record_cell(entry[column]) for column in record.columns]
                                  for entry in record.rows])


def section_curves(inputs):
    records = inputs.records
    wideband = records["wideband.csv"]
    frequencies = [float(entry["frequency_hz"]) for entry in wideband.rows]
    wide_corners = list(dict.fromkeys(entry["corner"] for entry in wideband.rows))
    iip3 = records["iip3.csv"]
    tone_corners = list(dict.fromkeys(entry["corner"] for entry in iip3.rows))
    folder = inputs.records_folder

    headers = []
    for name in RECORDS:
        headers += [f"{name}:", *[f"    # {line}" for line in records[name].comments]]

    return "\n".join([
        "## 4 Typical curves",
        "",
        "### 4.1 Wideband response",
        "",
        f"![Wideband response]({link(inputs, folder / 'wideband.png')})",
        "",
        f"*Figure 1. Gain, CMRR, phase imbalance, S11 and noise figure from "
        f"{min(frequencies) / 1e9:.3g} to {max(frequencies) / 1e9:.3g} GHz at "
        f"{joined(wide_corners)}, from `make wideband` (benches/wideband.py) on the extracted "
        f"core, nominal.*",
        "",
        "### 4.2 Two-tone linearity",
        "",
        f"![Two-tone linearity]({link(inputs, folder / 'twotone.png')})",
        "",
        f"*Figure 2. Fundamental and third-order output against input power per tone at "
        f"{joined(tone_corners)}, from `make twotone` (benches/twotone.py), a transient of the "
        f"extracted core, nominal.*",
        "",
        f"The input third-order intercept at each corner is given below, from {iip3.path.name}.",
        "",
        record_table(iip3),
        "",
        "### 4.3 Model against the transistors",
        "",
        f"The figures predicted by the two-port model are compared with the transistors in the "
        f"table below, from {records['model.csv'].path.name}.",
        "",
        record_table(records["model.csv"]),
        "",
        "### 4.4 Layout of the core",
        "",
        f"![Layout of the core]({link(inputs, inputs.layout_png)})",
        "",
        f"*Figure 3. Layout of {CORE_CELL}, drawn by `make layout` (layout/wesplit_core.py) and "
        f"plotted by layout/plot.py from the drawn GDS.*",
        "",
        "### 4.5 Record headers",
        "",
        "Each record states its command, view and date in its own header, which is quoted below.",
        "",
        "```",
        *headers,
        "```",
    ])


def section_area(inputs):
    area = inputs.core_report["figures"].get(f"{CORE_CELL}.area_um2")
    if area is None:
        raise DatasheetError(f"the core's report has no figure {CORE_CELL}.area_um2")

    if inputs.core_size:
        width, height = inputs.core_size
        size = f"It is {number(width)} by {number(height)} um, read from the drawn GDS that the run judged."
    else:
        size = ("Its width and height are not given, because the run does not print them and "
                "the drawn GDS at hand is not the one that the run judged.")
    core_text = (f"The drawn core, {CORE_CELL}, covers {number(area)} um2 ({CORE_CELL}.area_um2 from "
                 f"{command_of(inputs.core)}). {size}")

    coils = coils_of(inputs.root)
    coil_rows, coil_areas = [], {case: 0.0 for case, _ in COIL_CASES}
    for instance, henries, quality in coils:
        cells = [instance.name, number(henries * 1e9, 3), number(quality, 2)]
        for case, share in COIL_CASES:
            spiral = coil_for_loss(henries, quality, share)
            footprint = (spiral.outer_um + 2 * COIL_CLEARANCE) ** 2
            coil_areas[case] += footprint
            cells += [f"{spiral.width_um:.0f} um, {spiral.turns} turns, {spiral.outer_um:.0f} um",
                      number(footprint)]
        coil_rows.append(cells)

    capacitors, devices = parts_outside_core(inputs.root, inputs.config)
    mim_rows, plate, pitched = [], 0.0, 0.0
    for instance, width, length, count in capacitors:
        plate += width * length * count
        pitched += mim_pitch_area(width, length) * count
        mim_rows.append([instance.block, instance.name, f"{plain(width)} x {plain(length)}",
                         str(count), number(width * length * count),
                         number(width * length * count * MIM_FF_PER_UM2 / 1000)])
    mim_low, mim_high = pitched, pitched * MIM_WIRING
    drawn = sum(width * length * count for _, width, length, count in devices)
    device_low, device_high = (drawn * factor for factor in DEVICE_FACTORS)

    totals = [
        ("Drawn core", number(area), number(area)),
        ("Coils with clearance", number(coil_areas["least"]), number(coil_areas["greatest"])),
        ("MIM capacitors outside the core", number(mim_low), number(mim_high)),
        ("Transistors and resistors outside the core", number(device_low), number(device_high)),
    ]
    total_low = area + coil_areas["least"] + mim_low + device_low
    total_high = area + coil_areas["greatest"] + mim_high + device_high
    totals.append(("Whole IP", number(total_low), number(total_high)))

    return "\n".join([
        "## 5 Area",
        "",
        "### 5.1 Drawn core",
        "",
        core_text,
        "",
        "### 5.2 Whole IP, estimated",
        "",
        "Only the core is drawn. No coil is drawn, and the Q of 10 at 2.44 GHz with which the "
        "coils are simulated is an assumption of the specification. The area of the whole IP is "
        "therefore an estimate, given as a range, from the parts in the netlists and the rules "
        "of thumb below.",
        "",
        "Each coil is taken as a square spiral on met5, the kit's thickest metal (1.26 um, "
        f"{MET5_OHMS_SQ * 1000:.0f} mohm/sq), sized by the modified Wheeler expression of Mohan et al. "
        "(*Simple Accurate Expressions for Planar Spiral Inductances*) with a spacing "
        f"of {plain(COIL_SPACING_UM)} um and an inner diameter of at least {COIL_HOLLOW:.1f} of "
        "the outer one. The trace is the narrowest whole micrometre at which the spiral's DC "
        "resistance on met5 takes at most all (least area) or half (greatest area) of the series "
        "loss that the coil's Q allows at 2.44 GHz, so the other half is left for skin effect "
        f"and substrate loss. Each coil keeps {plain(COIL_CLEARANCE)} um of clearance on every "
        "side. The coil values are read from the netlist's .param lines.",
        "",
        "The coils are estimated in the table below.",
        "",
        table(["Coil", "L (nH)", "Q", "Least: width, turns, outer",
               "Least area (um2)", "Greatest: width, turns, outer", "Greatest area (um2)"],
              coil_rows),
        "",
        "The MIM capacitors (cap_mim_m3_1, about 2 fF/um2) outside the core are listed below. "
        f"Their least area places the units at the kit's {MIM_SPACING_UM} um MIM spacing, and "
        f"their greatest area adds {100 * (MIM_WIRING - 1):.0f}% for plate wiring.",
        "",
        table(["Block", "Instance", "Unit (um)", "Units", "Plate area (um2)", "About (pF)"], mim_rows),
        "",
        f"The transistors and resistors outside the core (the bias block, the gate terminations "
        f"and the supply filters' resistors) have {number(drawn)} um2 of drawn gate and body "
        f"area, taken {DEVICE_FACTORS[0]:.0f} to {DEVICE_FACTORS[1]:.0f} times over for their "
        "diffusions, contacts, wells and wiring.",
        "",
        "The parts add up as in the table below. Wiring between the blocks and pads is not "
        "included.",
        "",
        table(["Part", "Least (um2)", "Greatest (um2)"], totals),
        "",
        f"The whole IP is therefore estimated at {total_low / 1e6:.2f} to {total_high / 1e6:.2f} mm2, "
        "of which the coils take most.",
    ])


def section_scope():
    return "\n".join([
        "## 6 What is not in the IP",
        "",
        "The specification asks for no logic. The enable pin drives transistor switches inside "
        "wesplit_bias, so the IP has no RTL, no reset test and no OpenROAD flow. The coils are "
        "not drawn (section 5.2), and the mixer whose input pair loads the outputs is not part "
        "of the IP.",
    ])


def section_signoff(inputs):
    verdicts = [(f"`{inputs.config.path}`", command_of(inputs.config), f"SIGNOFF {inputs.report['verdict']}"),
                (f"`{inputs.core.path}`", command_of(inputs.core), f"SIGNOFF {inputs.core_report['verdict']}")]
    pending = inputs.root / PENDING
    if pending.is_file() and pending.read_text().strip():
        open_items = ["The open items are the rows of signoff/pending, printed as they stand.",
                      "", "```", pending.read_text().rstrip("\n"), "```"]
    else:
        open_items = ["There is no open item, since signoff/pending is absent or empty."]
    text = [
        "## 7 Sign-off",
        "",
        "The verdicts of the last runs are given below. Only SIGNOFF PASS is signed off, and "
        "SIGNOFF OPEN means that everything that failed is on the pending list.",
        "",
        table(["Configuration", "Command", "Verdict"], verdicts),
        "",
        *open_items,
    ]
    if inputs.changed:
        text += ["", "The files below have changed since the run, so the run's figures may not "
                     "be those of the design as it stands. The datasheet was written with "
                     "--allow-changed-inputs.", "",
                 *[f"- {name}" for name in inputs.changed]]
    return "\n".join(text)


def render(inputs):
    found = summaries(inputs)
    parts = [
        "# wesplit",
        "Active balun for a 2.44 GHz Bluetooth Low Energy receiver on SKY130",
        f"This datasheet is generated by `{COMMAND}` ({GENERATOR}) from the last sign-off runs "
        f"and the records in {records_name(inputs)}. It must not be edited by hand.",
        section_description(inputs, found),
        section_interface(inputs),
        section_characteristics(inputs, found),
        section_curves(inputs),
        section_area(inputs),
        section_scope(),
        section_signoff(inputs),
    ]
    return "\n\n".join(parts) + "\n"

# ==============================================================================
# Inputs
# ==============================================================================


def core_size(root, core, report):
    figures = report["figures"]
    width, height = f"{CORE_CELL}.width_um", f"{CORE_CELL}.height_um"
    if width in figures and height in figures:
        return figures[width], figures[height]
    layout = read_toml(root / core.path).get("library", {}).get("layout", "")
    layout = layout.format(cell=CORE_CELL)
    digest = report["inputs"].get(layout)
    if not layout or not digest or not (root / layout).is_file():
        return None
    if hashlib.sha256((root / layout).read_bytes()).hexdigest() != digest:
        return None
    import klayout.db as db
    drawing = db.Layout()
    drawing.read(str(root / layout))
    box = drawing.top_cell().dbbox()
    return box.width(), box.height()


def gather(root, run, records_folder, layout_png, out, allow_changed):
    config = read_config(root, CONFIG)
    core = read_config(root, CORE_CONFIG)

    name = Path(CONFIG).stem
    core_name = Path(CORE_CONFIG).stem
    report = read_report(run / name / "report.json")
    core_report = read_report(run / core_name / "report.json")
    for path, entry in ((run / name, report), (run / core_name, core_report)):
        if entry["verdict"] not in VERDICTS_USED:
            raise DatasheetError(f"{path}: verdict SIGNOFF {entry['verdict']}; the datasheet needs "
                                 "a whole run that ended in SIGNOFF PASS or OPEN "
                                 "(`make datasheet DATASHEET_RUN=1`)")

    values = read_values(run / name / "spec" / "values.csv")
    core_values = read_values(run / core_name / "spec" / "values.csv")
    known = {row.name for row in config.rows}
    core_known = {row.name for row in core.rows}
    for found, rows, path in ((values, known, CONFIG), (core_values, core_known, CORE_CONFIG)):
        unknown = sorted(set(found) - rows)
        if unknown:
            raise DatasheetError(f"the run of {path} holds rows that it has no limit for: {', '.join(unknown)}")
    statuses = read_statuses(run / name / "spec" / "table.md", config.rows)
    statuses |= read_statuses(run / core_name / "spec" / "table.md", core.rows)
    for row in config.rows + core.rows:
        measured = row.name in values or row.name in core_values
        if measured == (statuses[row.name] == "not measured"):
            raise DatasheetError(f"row {row.name} is '{statuses[row.name]}' in the run's table "
                                 f"but {'has' if measured else 'has no'} values")

    changed = sorted(set(changed_inputs(root, report)) | set(changed_inputs(root, core_report)))
    if changed and not allow_changed:
        raise DatasheetError("the design has changed since the last sign-off run ("
                             + ", ".join(changed) + "); run `make datasheet DATASHEET_RUN=1`")

    records = read_records(records_folder)
    need(layout_png, "the layout plot")
    return Inputs(root, out, records_folder, layout_png, config, core, values | core_values,
                  statuses, report, core_report, records, changed,
                  core_size(root, core, core_report))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from the last sign-off runs")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--run", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--records", default="doc/records", help="folder of the records")
    parser.add_argument("--layout-png", default="doc/layout.png", help="plot of the drawn core")
    parser.add_argument("--out", default="doc/datasheet.md", help="datasheet to write")
    parser.add_argument("--allow-changed-inputs", action="store_true",
                        help="write the datasheet although the design changed since the run, and say so in it")
    options = parser.parse_args(argv)

    root = Path(options.root)

    def place(text):
        return Path(text) if Path(text).is_absolute() else root / text

    out = place(options.out)
    try:
        inputs = gather(root, place(options.run), place(options.records), place(options.layout_png),
                        out, options.allow_changed_inputs)
        text = render(inputs)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(out.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(out)
    print(f"datasheet: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
