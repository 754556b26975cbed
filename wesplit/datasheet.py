# ------------------------------------------------------------------------------
# datasheet.py
# Tables of the datasheet from their runs
# ------------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import datetime
import hashlib
import io
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

# ==============================================================================
# Tables
# ==============================================================================

COMMAND = "make datasheet"
BEGIN   = re.compile(r"<!-- table: (\w+) -->")
END     = "<!-- end table -->"

RUNS = {
    "wesplit":      "signoff/wesplit.toml",
    "wesplit_core": "signoff/wesplit_core.toml",
}

# name            source
TABLES = {
    "characteristics": ("run",     "wesplit"),
    "low_gain":        ("run_low", "wesplit"),
    "core":            ("run",     "wesplit_core"),
    "core_area":       ("area",    "wesplit_core"),
    "outside_area":    ("outside", "wesplit"),
    "mismatch":        ("record",  "mismatch.csv"),
    "iip3":            ("record",  "iip3.csv"),
    "model":           ("record",  "model.csv"),
}

# The low-gain mode's rows: those run with gain_low high, and those that
# judge the change between the modes
MODE_ROWS = ("gain_step", "gain_step_coil_tolerance", "gain_settle", "bypass_ron")

CORE_CELL   = "wesplit_core"
COIL_CELL   = "wesplit_coil"
TOP_SPICE   = "spice/wesplit.spice"
MIM_MODEL   = "sky130_fd_pr__cap_mim_m3_1"

# The kit draws sky130_fd_pr__ind_05_220 as this cell, whose inductor marker
# (layer 82/24) bounds the spiral.
KIT_SPIRAL       = "sky130_fd_pr__ind_05_220"
KIT_SPIRAL_CELL  = "sky130_fd_pr__rf_test_coil3"
KIT_SPIRAL_LAYER = (82, 24)
KIT_GDS          = "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
KIT_SPICE        = "sky130A/libs.ref/sky130_fd_pr/spice/{cell}.model.spice"

SPICE_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                  "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class DatasheetError(Exception):
    pass


def need(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: {what} is missing")
    return path

# ==============================================================================
# Formatting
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


def cell_text(text):
    try:
        value = float(text)
    except ValueError:
        return text
    if not math.isfinite(value) or re.fullmatch(r"[-+]?\d+", text.strip()):
        return text
    return number(value)


def table(headers, rows):
    rows = [[str(cell).replace("|", r"\|") for cell in row] for row in rows]
    widths = [max([len(header)] + [len(row[index]) for row in rows])
              for index, header in enumerate(headers)]
    lines = ["| " + " | ".join(header.ljust(width) for header, width in zip(headers, widths)) + " |",
             "|" + "|".join("-" * (width + 2) for width in widths) + "|"]
    for row in rows:
        lines.append("| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |")
    return lines


def split_table_line(line):
    return [cell.strip().replace(r"\|", "|")
            for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]

# ==============================================================================
# Sign-off runs
# ==============================================================================


@dataclasses.dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str


@dataclasses.dataclass
class Run:
    name: str
    config: str
    folder: Path
    report: dict
    values: dict
    table: list
    netlists: list

    @property
    def command(self):
        return f"signoff run {self.config}"

    def notes(self):
        return self.report["checks"].get("spec", {}).get("notes", [])


def read_values(path):
    values = {}
    with open(need(path, "the run's values"), newline="", encoding="utf-8") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header {header} is not row,where,value,unit,netlist")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise DatasheetError(f"{path}: line {line} has {len(fields)} fields, expected 5")
            try:
                value = float(fields[2])
            except ValueError:
                raise DatasheetError(f"{path}: line {line}: '{fields[2]}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: line {line}: '{fields[2]}' is not finite")
            values.setdefault(fields[0], []).append(Value(fields[1].strip(), value, fields[3], fields[4]))
    return values


def read_run_table(path):
    lines = [line for line in need(path, "the run's table").read_text().splitlines()
             if line.strip().startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = split_table_line(lines[0])
    expected = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if header != expected:
        raise DatasheetError(f"{path}: header {header} is not {expected}")
    return [dict(zip(header, split_table_line(line))) for line in lines[2:]]


def read_run(folder, name):
    folder = Path(folder) / name
    path = need(folder / "report.json", "the sign-off run's report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}' in the report")
    netlists = sorted(entry.name for entry in (folder / "netlists").glob("*.spice"))
    return Run(name, RUNS[name], folder, report, read_values(folder / "spec" / "values.csv"),
               read_run_table(folder / "spec" / "table.md"), netlists)

# ------------------------------------------------------------------------------
# Commit and date of a run
# ------------------------------------------------------------------------------
# A sign-off run records neither, so the commit is the last one that changed
# a tracked input of the run, once every input is found as the run hashed it,
# and the date is the report's modification time. The run does not hash the
# project's own readers and model or the configurations, so those count as
# inputs too. A run copied from another
# tree must keep its times (cp -p) to keep its date.


COMMANDS = ["signoff/*.toml", "wesplit/*.py", ":!wesplit/datasheet.py"]


def git(root, *arguments):
    try:
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(arguments)} failed in {root}: {error}") from None


def run_commit(root, run):
    inputs = run.report["inputs"]
    changed = []
    for name, digest in sorted(inputs.items()):
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise DatasheetError(f"{run.folder}: the design has changed since the run "
                             f"({', '.join(changed)}); run `{COMMAND} DATASHEET_RUN=1`")

    tracked = git(root, "ls-files", "--", *inputs, *COMMANDS).split()
    if not tracked:
        raise DatasheetError(f"{run.folder}: no input of the run is committed")
    if git(root, "status", "--porcelain", "--untracked-files=no", "--", *tracked):
        raise DatasheetError(f"{run.folder}: inputs of the run are not committed")
    return git(root, "log", "-1", "--format=%H", "--", *tracked)[:12]


def run_date(run):
    written = (run.folder / "report.json").stat().st_mtime
    return datetime.datetime.fromtimestamp(written, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def relative(root, path):
    try:
        return Path(path).resolve().relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return Path(path).as_posix()


def run_stamp(root, run):
    return (f"Generated by `{COMMAND}` from `{run.command}` ({relative(root, run.folder)}), "
            f"commit {run_commit(root, run)}, report written {run_date(run)}, "
            f"SIGNOFF {run.report['verdict']}.")

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

SCHEMATIC_NOTE = re.compile(r"(.+): simulated from the SPICE netlist")
COMMANDS_NOTE  = re.compile(r"the project's own commands, whose figures are taken as printed: (.+)")


def listed(text):
    return [name.strip() for name in text.split(",") if name.strip()]


def run_views(run):
    extracted = [name.removesuffix(".spice") for name in run.netlists
                 if not name.endswith(".schematic.spice")]
    schematic, commands = set(), set()
    for note in run.notes():
        if match := SCHEMATIC_NOTE.match(note):
            schematic |= set(listed(match.group(1)))
        if match := COMMANDS_NOTE.fullmatch(note):
            commands |= set(listed(match.group(1)))
    return extracted, sorted(schematic), commands


def view_of(run, row, bench):
    netlists = {entry.netlist for entry in run.values[row]}
    if len(netlists) != 1:
        raise DatasheetError(f"{run.folder}: row {row} mixes the netlists {sorted(netlists)}")
    netlist = netlists.pop()
    extracted, schematic, commands = run_views(run)
    if netlist == "layout":
        if not extracted:
            raise DatasheetError(f"{run.folder}: row {row} is on the layout, but the run holds no extracted netlist")
        view = f"extracted {', '.join(extracted)}"
    elif netlist == "schematic":
        if extracted and not schematic:
            raise DatasheetError(f"{run.folder}: row {row} is on the schematic, but the run's notes "
                                 "name no cell simulated from its SPICE netlist")
        parts = [f"extracted {', '.join(extracted)}"] if extracted else []
        view = ", ".join(parts + [f"schematic {', '.join(schematic)}" if schematic else "schematic"])
    else:
        raise DatasheetError(f"{run.folder}: row {row} has netlist '{netlist}'")
    return f"model of {view}" if bench in commands else view

# ------------------------------------------------------------------------------
# Rows of a run
# ------------------------------------------------------------------------------

SAMPLE    = re.compile(r"\bsample (\d+)$")
STATISTIC = re.compile(r"^(\w+), (\w+) of (\d+) samples$")
SETTING   = re.compile(r"\b(\w+)=(\S+)")
STATUS    = re.compile(r"(met|missed)(?: on the schematic)?( \(stretch\))?|not measured")


def config_rows(root, config):
    data = tomllib.loads(need(Path(root) / config, "the configuration").read_text())
    included = {}
    if "include" in data:
        included = tomllib.loads(need(Path(root) / data["include"], "the limits").read_text())
    corners = included.get("corner", []) + data.get("corner", [])
    typical = next((corner["name"] for corner in corners if corner.get("process") == "tt"), None)
    return included.get("spec", []) + data.get("spec", []), typical


def held_at(entries):
    corners, samples, settings = [], 0, {}
    for entry in entries:
        corner = re.split(r"[ ,]", entry.where, maxsplit=1)[0]
        if corner not in corners:
            corners.append(corner)
        if match := SAMPLE.search(entry.where):
            samples = max(samples, int(match.group(1)))
        if match := STATISTIC.match(entry.where):
            samples = max(samples, int(match.group(3)))
        for key, value in SETTING.findall(entry.where):
            if value not in settings.setdefault(key, []):
                settings[key].append(value)
    text = corners[0] if len(corners) == 1 else f"{len(corners)} corners"
    if samples:
        text += f", {samples} samples"
    for key, found in settings.items():
        text += f", {key} {' and '.join(found)}"
    return text


def low_gain_row(row):
    return "gain_low" in row.get("at", {}) or row["name"] in MODE_ROWS


def run_rows(root, run, keep=lambda row: True):
    rows, typical = config_rows(root, run.config)
    if len(rows) != len(run.table):
        raise DatasheetError(f"{run.folder}: the run's table has {len(run.table)} rows, "
                             f"the limits of {run.config} {len(rows)}")
    lines = []
    for row, printed in zip(rows, run.table):
        if not keep(row):
            continue
        name = row["name"]
        if printed["Row"] != row.get("about", name):
            raise DatasheetError(f"{run.folder}: row '{printed['Row']}' where '{row.get('about', name)}' was expected")
        status = STATUS.fullmatch(printed["Status"])
        if not status:
            raise DatasheetError(f"{run.folder}: status '{printed['Status']}' of row {name} is not understood")
        entries = run.values.get(name, [])
        if status.group(0) == "not measured":
            if entries:
                raise DatasheetError(f"{run.folder}: row {name} is not measured but has values")
            lines.append([name, printed["Row"], "", "", "", "", "", "", printed["Limit"],
                          printed["Unit"], "not measured", ""])
            continue
        if not entries:
            raise DatasheetError(f"{run.folder}: row {name} is {printed['Status']} but has no values")

        worst = run.report["figures"].get(f"spec.{name}")
        if worst is None:
            raise DatasheetError(f"{run.folder}: the report has no figure spec.{name}")
        where = [entry.where for entry in entries if entry.value == worst]
        if not where:
            raise DatasheetError(f"{run.folder}: figure spec.{name} is not among the row's values")
        values = [entry.value for entry in entries]
        nominal = [entry.value for entry in entries if entry.where == typical]
        lines.append([
            name, printed["Row"], held_at(entries),
            number(min(values)), number(nominal[0]) if len(nominal) == 1 else "", number(max(values)),
            number(worst), where[0], printed["Limit"], printed["Unit"],
            status.group(1) + (status.group(2) or ""),
            view_of(run, name, row.get("figure", "").split(".")[0]),
        ])
    return lines


RUN_HEADERS = ["Row", "Parameter", "Held at", "Least", "Typical", "Greatest", "Worst",
               "Where", "Limit", "Unit", "Status", "View"]

# ==============================================================================
# Records
# ==============================================================================

DATE   = re.compile(r"\d{4}-\d{2}-\d{2} \d{2}:\d{2}(?: UTC)?")
COMMIT = re.compile(r"\bcommit ([0-9a-f]{7,40}(?: with local changes)?|unknown)")


@dataclasses.dataclass
class Record:
    path: Path
    header: list
    columns: list
    rows: list


def read_record(path):
    text = need(path, "the record").read_text(encoding="utf-8")
    header = [line.lstrip("#").strip() for line in text.splitlines() if line.startswith("#")]
    body = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not header or not body:
        raise DatasheetError(f"{path}: the record has no '#' header or no columns")
    reader = csv.reader(io.StringIO("\n".join(body)))
    columns = [name.strip() for name in next(reader)]
    rows = []
    for line, fields in enumerate(reader, start=2):
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}: data line {line} has {len(fields)} fields, expected {len(columns)}")
        rows.append([field.strip() for field in fields])
    if not rows:
        raise DatasheetError(f"{path}: the record has no data rows")
    return Record(Path(path), header, columns, rows)


def record_command(record):
    for line in record.header:
        if line.startswith("command:"):
            return line.removeprefix("command:").strip()
    match = re.match(r"generated by (.+?)(?: at \d{4}-| \(|[,;]|$)", record.header[0], re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{record.path}: the record names no command")
    return match.group(1).strip()


def record_view(record):
    for line in record.header:
        if line.startswith("view:"):
            return line.removeprefix("view:").strip()
    parts = [part.strip() for part in record.header[0].split(";") if " on: " in part]
    if not parts:
        raise DatasheetError(f"{record.path}: the record names no view")
    return "; ".join(parts)


def record_stamp(root, record):
    header = " ".join(record.header)
    date = DATE.search(header)
    if not date:
        raise DatasheetError(f"{record.path}: the record names no date")
    commit = COMMIT.search(header)
    revision = f"commit {commit.group(1)}" if commit else "no commit named in the record"
    return (f"Generated by `{COMMAND}` from {relative(root, record.path)}, made by `{record_command(record)}`, "
            f"{revision}, {date.group(0)}, view: {record_view(record)}.")


def record_lines(record):
    return table(record.columns, [[cell_text(cell) for cell in row] for row in record.rows])

# ==============================================================================
# Area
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


@dataclasses.dataclass
class Instance:
    name: str
    block: str
    model: str
    params: dict


def read_instances(path, top):
    instances, block, params = [], top, {}
    for statement in spice_statements(path):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", statement[6:]):
                if not value.startswith("{"):
                    params[name.lower()] = spice_number(value)
        elif keyword == ".subckt":
            block = words[1]
        elif keyword == ".ends":
            block = top
        elif keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            found = {key.lower(): value for key, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", statement)}
            instances.append(Instance(words[0], block, positional[-1], found))
    return instances, params


def resolve(text, params, where):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        key = text[1:-1].strip().lower()
        if key not in params:
            raise DatasheetError(f"{where}: {text} is not a plain .param")
        return params[key]
    return spice_number(text)


def kit_spiral(pdk_root):
    spice = need(Path(pdk_root) / KIT_SPICE.format(cell=KIT_SPIRAL), "the kit spiral's model")
    henries = 0.0
    for statement in spice_statements(spice):
        if re.match(r"l\w*\s", statement, re.IGNORECASE):
            match = re.search(r"l\s*=\s*'?([^'\s]+)", statement.split(None, 3)[3], re.IGNORECASE)
            if not match:
                raise DatasheetError(f"{spice}: '{statement}' gives no inductance")
            henries += spice_number(match.group(1))
    if henries <= 0:
        raise DatasheetError(f"{spice}: no inductor")

    import klayout.db as db
    layout = db.Layout()
    layout.read(str(need(Path(pdk_root) / KIT_GDS, "the kit's GDS")))
    cell = layout.cell(KIT_SPIRAL_CELL)
    layer = layout.find_layer(*KIT_SPIRAL_LAYER)
    if cell is None or layer is None:
        raise DatasheetError(f"{KIT_GDS}: no cell {KIT_SPIRAL_CELL} or layer {KIT_SPIRAL_LAYER}")
    box = cell.dbbox_per_layer(layer)
    if box.empty():
        raise DatasheetError(f"{KIT_GDS}: {KIT_SPIRAL_CELL} has nothing on layer {KIT_SPIRAL_LAYER}")
    return henries, box.width(), box.height()


# The top level and the netlists of the cells that the run simulated without
# a layout, which hold every part outside the drawn core.
def outside_netlists(root, run):
    _, schematic, _ = run_views(run)
    if not schematic:
        raise DatasheetError(f"{run.folder}: the run's notes name no cell simulated from its SPICE netlist")
    if TOP_SPICE not in run.report["inputs"]:
        raise DatasheetError(f"{run.folder}: the run does not name {TOP_SPICE} among its inputs")
    return [Path(root) / TOP_SPICE] + [run.folder / "netlists" / f"{cell}.schematic.spice"
                                       for cell in schematic]


def outside_lines(netlists, pdk_root):
    henries_kit, width_kit, height_kit = kit_spiral(pdk_root)
    rows, total = [], 0.0
    for path in netlists:
        instances, params = read_instances(path, "wesplit")
        for instance in instances:
            where = f"{path}: {instance.name}"
            if instance.model == MIM_MODEL:
                width = resolve(instance.params.get("w", "0"), params, where)
                length = resolve(instance.params.get("l", "0"), params, where)
                counts = {int(resolve(instance.params[key], params, where))
                          for key in ("mult", "m") if key in instance.params}
                if len(counts) > 1:
                    raise DatasheetError(f"{where}: mult and m differ")
                count = counts.pop() if counts else 1
                area = width * length * count
                rows.append(["MIM", instance.block, instance.name,
                             f"{number(width)} x {number(length)} um", str(count), number(area)])
            elif instance.model == COIL_CELL:
                henries = resolve(instance.params.get("l", ""), params, where)
                area = width_kit * height_kit * henries / henries_kit
                rows.append(["Coil", instance.block, instance.name,
                             f"{number(width_kit)} x {number(height_kit)} um x "
                             f"{number(henries * 1e9)} / {number(henries_kit * 1e9)} nH",
                             "1", number(area)])
            else:
                continue
            total += area
    if not rows:
        raise DatasheetError("no MIM capacitor or coil outside the drawn core")
    rows.append(["Total", "", "", "", "", number(total)])
    return table(["Part", "Block", "Instance", "Geometry", "Units", "Area (um2)"], rows)


def core_area_lines(run):
    figure = f"{CORE_CELL}.area_um2"
    if figure not in run.report["figures"]:
        raise DatasheetError(f"{run.folder}: the report has no figure {figure}")
    return table(["Cell", "Figure", "Area (um2)"], [[CORE_CELL, figure, number(run.report["figures"][figure])]])

# ==============================================================================
# Document
# ==============================================================================


@dataclasses.dataclass
class Sources:
    root: Path
    runs: Path
    records: Path
    pdk_root: Path


def regions(lines):
    found, start = [], None
    for index, line in enumerate(lines):
        if match := BEGIN.fullmatch(line.strip()):
            if start is not None:
                raise DatasheetError(f"line {index + 1}: table {match.group(1)} opens inside another")
            if match.group(1) not in TABLES:
                raise DatasheetError(f"line {index + 1}: no table is called {match.group(1)}")
            start, name = index, match.group(1)
        elif line.strip() == END:
            if start is None:
                raise DatasheetError(f"line {index + 1}: a table ends that was never opened")
            found.append((name, start, index))
            start = None
    if start is not None:
        raise DatasheetError(f"line {start + 1}: table {name} is not closed")
    missing = sorted(set(TABLES) - {name for name, _, _ in found})
    if missing:
        raise DatasheetError(f"no region for the tables {', '.join(missing)}")
    return found


def region_body(name, sources, cache):
    kind, source = TABLES[name]
    if kind == "record":
        record = read_record(sources.records / source)
        return [record_stamp(sources.root, record), ""] + record_lines(record)

    if source not in cache:
        cache[source] = read_run(sources.runs, source)
    run = cache[source]
    stamp = run_stamp(sources.root, run)
    if kind == "run":
        body = table(RUN_HEADERS, run_rows(sources.root, run))
    elif kind == "run_low":
        body = table(RUN_HEADERS, run_rows(sources.root, run, low_gain_row))
    elif kind == "area":
        body = core_area_lines(run)
    else:
        body = outside_lines(outside_netlists(sources.root, run), sources.pdk_root)
    return [stamp, ""] + body


def fill(text, sources):
    lines = text.splitlines()
    cache, out, last = {}, [], 0
    for name, start, end in regions(lines):
        out += lines[last:start + 1] + [""] + region_body(name, sources, cache) + [""]
        last = end
    out += lines[last:]
    return "\n".join(out) + "\n"


def differences(text, sources):
    lines = text.splitlines()
    found, cache = [], {}
    for name, start, end in regions(lines):
        written = [line for line in lines[start + 1:end] if line.strip()]
        expected = [line for line in region_body(name, sources, cache) if line.strip()]
        found += compare(name, written, expected)
    return found


def compare(name, written, expected):
    found = []
    for index in range(max(len(written), len(expected))):
        have = written[index] if index < len(written) else "(nothing)"
        want = expected[index] if index < len(expected) else "(nothing)"
        if have.startswith("|") and want.startswith("|"):
            have_cells, want_cells = split_table_line(have), split_table_line(want)
            if have_cells != want_cells:
                found.append(f"table {name}, row '{want_cells[0]}': {have_cells} in the datasheet, "
                             f"{want_cells} from its run")
        elif have.strip() != want.strip():
            found.append(f"table {name}: '{have}' in the datasheet, '{want}' from its run")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fill the datasheet's tables from their runs")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--runs", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--records", default="doc/records", help="folder of the records")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""), help="kit folder")
    parser.add_argument("--doc", default="doc/datasheet.md", help="datasheet whose tables are filled")
    parser.add_argument("--check", action="store_true",
                        help="compare the tables with their runs and write nothing")
    options = parser.parse_args(argv)

    root = Path(options.root)

    def place(text):
        return Path(text) if Path(text).is_absolute() else root / text

    doc = place(options.doc)
    sources = Sources(root, place(options.runs), place(options.records), Path(options.pdk_root))
    try:
        text = need(doc, "the datasheet").read_text()
        if options.check:
            found = differences(text, sources)
            for line in found:
                print(f"datasheet: {line}", file=sys.stderr)
            return 1 if found else 0
        filled = fill(text, sources)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    temporary = doc.with_name(doc.name + ".tmp")
    temporary.write_text(filled)
    temporary.replace(doc)
    print(f"datasheet: filled {len(TABLES)} tables of {doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
