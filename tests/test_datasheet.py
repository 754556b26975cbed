# ------------------------------------------------------------------------------
# test_datasheet.py
# Tests of the datasheet's tables
# ------------------------------------------------------------------------------

import hashlib
import json
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from wesplit import datasheet

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
WRITTEN = 946684800

# ==============================================================================
# Case project
# ==============================================================================


def draw_kit_spiral(kit):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(datasheet.KIT_SPIRAL_CELL)
    layer = layout.layer(*datasheet.KIT_SPIRAL_LAYER)
    cell.shapes(layer).insert(db.DBox(-50, -100, 50, 100))
    path = kit / datasheet.KIT_GDS
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def git(root, *arguments):
    return subprocess.run(["git", "-c", "user.name=case", "-c", "user.email=case@example.invalid",
                           *arguments], cwd=root, capture_output=True, text=True, check=True).stdout.strip()


def date_reports(root):
    for name in datasheet.RUNS:
        os.utime(root / "run" / name / "report.json", (WRITTEN, WRITTEN))


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(CASE, root)
    draw_kit_spiral(root / "kit")
    git(root, "init", "-q")
    git(root, "add", "-A")
    git(root, "commit", "-q", "-m", "case")
    date_reports(root)
    return root


def sources(root):
    return datasheet.Sources(root, root / "run", root / "records", root / "kit")


def fill(root):
    return datasheet.main(["--root", str(root), "--runs", "run", "--records", "records",
                           "--pdk-root", str(root / "kit"), "--doc", "doc/datasheet.md"])


def check(root):
    return datasheet.main(["--root", str(root), "--runs", "run", "--records", "records",
                           "--pdk-root", str(root / "kit"), "--doc", "doc/datasheet.md", "--check"])


def region(text, name):
    lines = text.splitlines()
    start = lines.index(f"<!-- table: {name} -->")
    end = lines.index(datasheet.END, start)
    return [line for line in lines[start + 1:end] if line.strip()]


def row_of(lines, name):
    found = [datasheet.split_table_line(line) for line in lines
             if line.startswith("|") and datasheet.split_table_line(line)[0] == name]
    assert len(found) == 1, name
    return found[0]


def cells_of(lines, name):
    headers = datasheet.split_table_line(next(line for line in lines if line.startswith("|")))
    return dict(zip(headers, row_of(lines, name)))

# ==============================================================================
# Case digests
# ==============================================================================


def test_case_reports_hash_the_case_netlists():
    for name in datasheet.RUNS:
        report = json.loads((CASE / "run" / name / "report.json").read_text())
        for path, digest in report["inputs"].items():
            assert hashlib.sha256((CASE / path).read_bytes()).hexdigest() == digest, path

# ==============================================================================
# Filled tables
# ==============================================================================


def test_run_table_figures(project):
    assert fill(project) == 0
    lines = region((project / "doc" / "datasheet.md").read_text(), "characteristics")

    gain = cells_of(lines, "gain")
    assert [gain[key] for key in ("Held at", "Least", "Typical", "Greatest", "Worst", "Where")] == \
        ["3 corners", "12.00", "15.00", "17.00", "12.00", "ss_cold"]
    assert gain["Limit"] == "at least 6" and gain["Status"] == "met"
    assert gain["View"] == "extracted wesplit_core, schematic wesplit_bias, wesplit_coil, wesplit_input"

    cmrr = cells_of(lines, "cmrr")
    assert [cmrr[key] for key in ("Held at", "Least", "Typical", "Greatest", "Worst", "Where")] == \
        ["3 corners, 3 samples", "31.50", "", "46.00", "31.50", "ss_cold sample 2"]

    ripple = cells_of(lines, "ripple")
    assert [ripple[key] for key in ("Held at", "Least", "Greatest", "Worst", "Where", "Limit")] == \
        ["tt, 3 samples", "-45.00", "-33.00", "-33.00", "tt sample 2", "at most -30"]

    assert cells_of(lines, "cmrr_typical")["Status"] == "missed (stretch)"
    model = cells_of(lines, "model_cmrr")
    assert model["Worst"] == "32.25" and model["Where"] == "ss_cold"
    assert model["View"].startswith("model of extracted wesplit_core")
    coil = cells_of(lines, "cmrr_coil")
    assert coil["Held at"] == "tt, 2 samples, c_wind 0.9 and 1.1"
    assert coil["Worst"] == "36.50" and coil["Where"] == "tt c_wind=0.9 sample 2"

    core = cells_of(region((project / "doc" / "datasheet.md").read_text(), "core"), "core_cmrr")
    assert core["Least"] == "36.00" and core["Typical"] == "41.00" and core["View"] == "extracted wesplit_core"


def test_run_stamp_names_command_commit_and_date(project):
    assert fill(project) == 0
    text = (project / "doc" / "datasheet.md").read_text()
    commit = git(project, "rev-parse", "HEAD")[:12]
    assert region(text, "characteristics")[0] == (
        "Generated by `make datasheet` from `signoff run signoff/wesplit.toml` (run/wesplit), "
        f"commit {commit}, report written 2000-01-01 00:00 UTC, SIGNOFF OPEN.")
    assert region(text, "core_area")[0].startswith(
        "Generated by `make datasheet` from `signoff run signoff/wesplit_core.toml` (run/wesplit_core), "
        f"commit {commit}, report written 2000-01-01 00:00 UTC, SIGNOFF PASS.")


def test_record_tables_and_stamps(project):
    assert fill(project) == 0
    text = (project / "doc" / "datasheet.md").read_text()
    iip3 = region(text, "iip3")
    assert iip3[0] == ("Generated by `make datasheet` from records/iip3.csv, made by `make twotone`, "
                       "commit 0123456789ab, 2000-01-01 00:00 UTC, view: extracted core, nominal, transient.")
    assert cells_of(iip3, "tt") == {"corner": "tt", "iip3_dbm": "-3.970",
                                    "fit_pin_dbm": "-50 -45 -40", "status": "ok"}
    model = region(text, "model")
    assert "no commit named in the record" in model[0]
    assert "`signoff sim signoff/wesplit.toml model --corner tt`" in model[0]
    assert cells_of(model, "k_odd_min")["transistors"] == ""
    mismatch = region(text, "mismatch")
    assert "made by `benches/mismatch.py --samples 4 --out build/mismatch -j 2`" in mismatch[0]
    assert "view: ac with mismatch on: Schematic of wesplit_bias" in mismatch[0]
    assert cells_of(mismatch, "ss_cold_c_wind_1.1")["cmrr_db_worst"] == "36.13"
    assert "stale text" not in text


def test_area_tables(project):
    assert fill(project) == 0
    text = (project / "doc" / "datasheet.md").read_text()
    assert row_of(region(text, "core_area"), "wesplit_core") == ["wesplit_core", "wesplit_core.area_um2", "1234"]

    outside = region(text, "outside_area")
    parts = {row[2]: (row[0], row[1], row[4], row[5]) for row in map(datasheet.split_table_line, outside[3:])}
    assert parts == {
        "XLIN":  ("Coil", "wesplit_match", "1", "10000"),
        "XLDRN": ("Coil", "wesplit_amp", "1", "20000"),
        "XCF":   ("MIM", "wesplit_amp", "4", "3600"),
        "XCIN":  ("MIM", "wesplit_input", "2", "1800"),
        "XCSH":  ("MIM", "wesplit_input", "1", "100.0"),
        "XCT":   ("MIM", "wesplit_bias", "3", "1200"),
        "":      ("Total", "", "", "36700"),
    }
    assert "100.0 x 200.0 um x 2.500 / 5.000 nH" in text


def outside_tables(text):
    lines = text.splitlines()
    kept, last = [], 0
    for _, start, end in datasheet.regions(lines):
        kept += lines[last:start + 1]
        last = end
    return kept + lines[last:]


def test_text_outside_the_tables_is_kept(project):
    before = (project / "doc" / "datasheet.md").read_text()
    assert fill(project) == 0
    after = (project / "doc" / "datasheet.md").read_text()
    assert outside_tables(after) == outside_tables(before)
    assert fill(project) == 0
    assert (project / "doc" / "datasheet.md").read_text() == after

# ==============================================================================
# Comparison with the runs
# ==============================================================================


def test_filled_tables_match_their_runs(project):
    assert fill(project) == 0
    assert check(project) == 0


@pytest.mark.parametrize("path, old, new, table", [
    ("run/wesplit/spec/values.csv", "gain,ff_hot,17.0", "gain,ff_hot,17.5", "characteristics"),
    ("run/wesplit/spec/values.csv", "cmrr,ff_hot sample 3,46.0", "cmrr,ff_hot sample 3,46.5", "characteristics"),
    ("run/wesplit_core/spec/values.csv", "core_cmrr,tt,41.0", "core_cmrr,tt,41.5", "core"),
    ("run/wesplit_core/report.json", "1234.5", "1240.5", "core_area"),
    ("records/iip3.csv", "ff_hot,-3.5,", "ff_hot,-3.25,", "iip3"),
    ("records/model.csv", "2000-01-01 00:00", "2000-01-02 00:00", "model"),
    ("run/wesplit/netlists/wesplit_bias.schematic.spice", "mult=3 m=3", "mult=4 m=4", "outside_area"),
])
def test_a_changed_figure_fails(project, capsys, path, old, new, table):
    assert fill(project) == 0
    file = project / path
    assert old in file.read_text()
    file.write_text(file.read_text().replace(old, new))
    date_reports(project)
    assert check(project) == 1
    assert f"table {table}" in capsys.readouterr().err


def test_an_edited_table_fails(project, capsys):
    assert fill(project) == 0
    doc = project / "doc" / "datasheet.md"
    doc.write_text(doc.read_text().replace("| 31.50 ", "| 31.60 ", 1))
    assert check(project) == 1
    assert "row 'cmrr'" in capsys.readouterr().err


@pytest.mark.parametrize("path", [
    "run/wesplit/report.json", "run/wesplit/spec/values.csv", "run/wesplit/spec/table.md",
    "run/wesplit_core/report.json", "records/mismatch.csv", "records/iip3.csv",
    "kit/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__ind_05_220.model.spice",
])
def test_a_missing_run_fails(project, capsys, path):
    assert fill(project) == 0
    (project / path).unlink()
    assert check(project) == 1
    assert fill(project) == 1
    assert Path(path).name in capsys.readouterr().err


def test_a_missing_table_region_fails(project, capsys):
    doc = project / "doc" / "datasheet.md"
    doc.write_text(doc.read_text().replace("<!-- table: iip3 -->\n<!-- end table -->\n", ""))
    assert fill(project) == 1
    assert "iip3" in capsys.readouterr().err


def test_a_changed_design_fails(project, capsys):
    netlist = project / "spice" / "wesplit.spice"
    netlist.write_text(netlist.read_text().replace("l_drn = 5n", "l_drn = 5.5n"))
    assert fill(project) == 1
    assert "spice/wesplit.spice" in capsys.readouterr().err


def test_uncommitted_inputs_fail(project, capsys):
    netlist = project / "spice" / "wesplit_core.spice"
    netlist.write_text(netlist.read_text() + "* changed\n")
    for name in datasheet.RUNS:
        path = project / "run" / name / "report.json"
        report = json.loads(path.read_text())
        report["inputs"]["spice/wesplit_core.spice"] = hashlib.sha256(netlist.read_bytes()).hexdigest()
        path.write_text(json.dumps(report))
    assert fill(project) == 1
    assert "not committed" in capsys.readouterr().err


@pytest.mark.parametrize("path, old, new, message", [
    ("run/wesplit/spec/values.csv", "gain,ss_cold,12.0,dB,schematic", "gain,ss_cold,12.0,dB,layout",
     "mixes the netlists"),
    ("run/wesplit/spec/values.csv", "gain,ss_cold,12.0,dB", "gain,ss_cold,twelve,dB", "not a number"),
    ("run/wesplit/spec/values.csv", "gain,ss_cold,12.0,dB,schematic", "gain,ss_cold,12.0,dB", "fields"),
    ("run/wesplit/spec/table.md", "| met on the schematic |", "| passed |", "not understood"),
    ("run/wesplit/spec/table.md", "| Gain at 2.44 GHz |", "| Gain |", "was expected"),
    ("run/wesplit/report.json", "\"spec.gain\": 12.0", "\"spec.gain\": 12.5", "not among"),
    ("run/wesplit/report.json", "simulated from the SPICE netlist", "simulated", "name no cell"),
    ("records/iip3.csv", "tt,-3.96981,-50 -45 -40,ok", "tt,-3.96981,ok", "fields"),
    ("records/model.csv", "# date: 2000-01-01 00:00 UTC", "# date: today", "no date"),
    ("spice/wesplit.spice", "l={l_in}", "l={l_input}", "not a plain .param"),
])
def test_a_garbled_run_fails(project, capsys, path, old, new, message):
    file = project / path
    assert old in file.read_text()
    file.write_text(file.read_text().replace(old, new, 1))
    if path.startswith("spice/"):
        git(project, "commit", "-q", "-a", "-m", "garbled")
        import hashlib
        report_path = project / "run" / "wesplit" / "report.json"
        report = json.loads(report_path.read_text())
        report["inputs"][path] = hashlib.sha256(file.read_bytes()).hexdigest()
        report_path.write_text(json.dumps(report))
    date_reports(project)
    assert fill(project) == 1
    assert message in capsys.readouterr().err

# ==============================================================================
# Parsing
# ==============================================================================


@pytest.mark.parametrize("text, value", [
    ("10n", 10e-9), ("6.05n", 6.05e-9), ("1meg", 1e6), ("1M", 1e-3), ("5.73", 5.73), ("1e-9", 1e-9),
])
def test_spice_numbers(text, value):
    assert datasheet.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("wheres, expected", [
    (["tt"], "tt"),
    (["tt", "ss_cold", "ff_hot"], "3 corners"),
    (["tt sample 2", "tt sample 20", "ss_cold sample 3"], "2 corners, 20 samples"),
    (["ff_hot, 3sigma of 20 samples", "tt, 3sigma of 20 samples"], "2 corners, 20 samples"),
    (["tt c_wind=1.1 sample 1", "tt c_wind=0.9 sample 2"], "tt, 2 samples, c_wind 1.1 and 0.9"),
])
def test_held_at(wheres, expected):
    assert datasheet.held_at([datasheet.Value(where, 0.0, "", "") for where in wheres]) == expected


@pytest.mark.parametrize("first, command", [
    ("generated by benches/crossings.py --out build/crossings -j 4 at 2026-12-23 17:12 UTC, commit 2e5",
     "benches/crossings.py --out build/crossings -j 4"),
    ("generated by benches/wideband.py (make wideband)", "benches/wideband.py"),
    ("generated by benches/twotone.py", "benches/twotone.py"),
])
def test_record_command(first, command):
    record = datasheet.Record(Path("x.csv"), [first], [], [])
    assert datasheet.record_command(record) == command


def test_number_keeps_four_figures():
    assert datasheet.number(40.12334) == "40.12"
    assert datasheet.number(0.9170) == "0.9170"
    assert datasheet.number(0.000004283) == "4.283e-06"
    assert datasheet.number(None) == ""

# ==============================================================================
# Committed datasheet
# ==============================================================================
# The sign-off runs under build/signoff/ do not exist when the tests run in
# continuous integration, because the sign-off runs after them. So the tables
# that come from a run are not compared with that run here. `make datasheet`
# fills them, and `.venv/bin/python -m wesplit.datasheet --check` compares
# them with the run where it is present. What is checked here without the
# run: every table that comes from a record in doc/records/ equals a fresh
# fill from that record, every table's line names its command, commit and
# date, the rows of the sign-off tables are those of the limits with their
# limits and a status that agrees with the worst figure, and the estimate of
# the area outside the core equals one made from the netlists in spice/ and
# the kit under $PDK_ROOT.

COMMITTED = ROOT / "doc" / "datasheet.md"
RUN_STAMP = re.compile(r"Generated by `make datasheet` from `signoff run (\S+)` \(build/signoff/\w+\), "
                       r"commit [0-9a-f]{12}, report written \d{4}-\d{2}-\d{2} \d{2}:\d{2} UTC, "
                       r"SIGNOFF (PASS|OPEN)\.")


def committed_sources():
    return datasheet.Sources(ROOT, ROOT / "build" / "signoff", ROOT / "doc" / "records",
                             Path(os.environ.get("PDK_ROOT", "")))


def test_committed_record_tables_match_the_records():
    text = COMMITTED.read_text()
    found = []
    for name, (kind, _) in datasheet.TABLES.items():
        if kind == "record":
            expected = [line for line in datasheet.region_body(name, committed_sources(), {}) if line.strip()]
            found += datasheet.compare(name, region(text, name), expected)
    assert found == []


def test_committed_tables_name_their_runs():
    text = COMMITTED.read_text()
    assert {name for name, _, _ in datasheet.regions(text.splitlines())} == set(datasheet.TABLES)
    for name, (kind, source) in datasheet.TABLES.items():
        stamp = region(text, name)[0]
        if kind == "record":
            assert stamp.startswith(f"Generated by `make datasheet` from doc/records/{source}, made by `"), name
            assert datasheet.DATE.search(stamp), name
        else:
            match = RUN_STAMP.fullmatch(stamp)
            assert match and match.group(1) == datasheet.RUNS[source], name


def limit_of(row):
    if "min" in row and "max" in row:
        return (f"at least {row['min']:g}, at most {row['max']:g}",
                lambda value: row["min"] <= value <= row["max"])
    if "min" in row:
        return f"at least {row['min']:g}", lambda value: value >= row["min"]
    return f"at most {row['max']:g}", lambda value: value <= row["max"]


@pytest.mark.parametrize("name, config", [("characteristics", "signoff/wesplit.toml"),
                                          ("core", "signoff/wesplit_core.toml")])
def test_committed_rows_are_the_limits(name, config):
    rows, _ = datasheet.config_rows(ROOT, config)
    lines = region(COMMITTED.read_text(), name)
    table = [dict(zip(datasheet.RUN_HEADERS, datasheet.split_table_line(line))) for line in lines[3:]]
    assert [entry["Row"] for entry in table] == [row["name"] for row in rows]
    for entry, row in zip(table, rows):
        text, meets = limit_of(row)
        assert entry["Limit"] == text, row["name"]
        status = "met" if meets(float(entry["Worst"])) else "missed"
        assert entry["Status"] == status + " (stretch)" * bool(row.get("stretch")), row["name"]


def test_low_gain_rows_are_those_run_in_low_gain_or_across_the_change():
    assert datasheet.low_gain_row({"name": "s11_low", "at": {"gain_low": 1}})
    assert datasheet.low_gain_row({"name": "gain_step"})
    assert not datasheet.low_gain_row({"name": "cmrr_coil_tolerance", "at": {"c_wind": [0.9, 1.1]}})
    assert not datasheet.low_gain_row({"name": "s11"})


def test_committed_low_gain_table_holds_every_low_gain_row():
    rows, _ = datasheet.config_rows(ROOT, "signoff/wesplit.toml")
    lines = region(COMMITTED.read_text(), "low_gain")
    table = [dict(zip(datasheet.RUN_HEADERS, datasheet.split_table_line(line))) for line in lines[3:]]
    assert [entry["Row"] for entry in table] == [row["name"] for row in rows if datasheet.low_gain_row(row)]


def test_committed_outside_area_matches_the_netlists():
    config = tomllib.loads((ROOT / "signoff" / "wesplit.toml").read_text())
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    netlists = [ROOT / datasheet.TOP_SPICE] + [ROOT / "spice" / f"{cell}.spice"
                                              for cell in sorted(config["library"]["cells"]) if cell not in drawn]
    expected = datasheet.outside_lines(netlists, committed_sources().pdk_root)
    assert datasheet.compare("outside_area", region(COMMITTED.read_text(), "outside_area")[1:], expected) == []
