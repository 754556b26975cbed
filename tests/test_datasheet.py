# ------------------------------------------------------------------------------
# test_datasheet.py
# Tests of the datasheet generator
# ------------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from wesplit import datasheet

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
PNG = b"\x89PNG\r\n\x1a\n"

# ==============================================================================
# Case project
# ==============================================================================


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(CASE, root)
    for name in datasheet.PLOTS:
        (root / "records" / name).write_bytes(PNG)
    (root / "layout.png").write_bytes(PNG)
    return root


def generate(root, *extra):
    out = root / "out" / "datasheet.md"
    code = datasheet.main(["--root", str(root), "--run", "run", "--records", "records",
                           "--layout-png", "layout.png", "--out", str(out), *extra])
    return code, out


def row_of(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| `{name}` ")]
    assert len(lines) == 1, name
    return [cell.strip() for cell in lines[0].strip("|").split(" | ")]


def limit_row(low=None, high=None, samples=0):
    return datasheet.Row("row", "ac.x", "", "dB", low, high, False, samples, ["tt"], "case")

# ==============================================================================
# Parsing
# ==============================================================================


@pytest.mark.parametrize("where, expected", [
    ("tt", ("tt", None)),
    ("ss_cold sample 4", ("ss_cold", 4)),
    (" ff_hot sample 20 ", ("ff_hot", 20)),
])
def test_where_splits_corner_and_sample(where, expected):
    assert datasheet.split_where(where) == expected


@pytest.mark.parametrize("where", ["tt sample", "tt sample x", "tt, sample 2", ""])
def test_garbled_where_fails(where):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.split_where(where)


@pytest.mark.parametrize("text, value", [
    ("10n", 10e-9), ("24.5n", 24.5e-9), ("20u", 20e-6), ("1meg", 1e6),
    ("1M", 1e-3), ("5.73", 5.73), ("3.6p", 3.6e-12), ("1e-9", 1e-9),
])
def test_spice_numbers(text, value):
    assert datasheet.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spice_number("ten")


def test_values_split_nominal_from_samples():
    values = datasheet.read_values(CASE / "run" / "wesplit" / "spec" / "values.csv")
    assert values["gain"] == [("tt", None, 15.0), ("ss_cold", None, 12.0), ("ff_hot", None, 17.0)]
    assert all(sample for _, sample, _ in values["cmrr"])
    assert len(values["cmrr"]) == 9
    assert "model_cmrr" not in values


def test_garbled_values_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,fifteen,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="line 2"):
        datasheet.read_values(path)


def test_short_values_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,15.0\n")
    with pytest.raises(datasheet.DatasheetError, match="3 fields"):
        datasheet.read_values(path)


def test_limits_give_corners_and_samples():
    config = datasheet.read_config(CASE, "signoff/wesplit.toml")
    rows = {row.name: row for row in config.rows}
    assert rows["gain"].corners == ["tt", "ss_cold", "ff_hot"]
    assert rows["ripple"].corners == ["tt"]
    assert rows["cmrr"].samples == 3
    assert rows["cmrr_typical"].stretch
    assert config.drawn == ["wesplit_core"]
    assert datasheet.view_of(rows["gain"], config) == "extracted core"
    assert datasheet.view_of(rows["model_cmrr"], config) == "model"


def test_statuses_read_and_stretch_marked():
    config = datasheet.read_config(CASE, "signoff/wesplit.toml")
    statuses = datasheet.read_statuses(CASE / "run" / "wesplit" / "spec" / "table.md", config.rows)
    assert statuses["gain"] == "met"
    assert statuses["cmrr_typical"] == "met (stretch)"
    assert statuses["model_cmrr"] == "not measured"


def test_unknown_status_fails(tmp_path):
    config = datasheet.read_config(CASE, "signoff/wesplit.toml")
    text = (CASE / "run" / "wesplit" / "spec" / "table.md").read_text()
    path = tmp_path / "table.md"
    path.write_text(text.replace("| met on the schematic |", "| passed |", 1))
    with pytest.raises(datasheet.DatasheetError, match="passed"):
        datasheet.read_statuses(path, config.rows)

# ==============================================================================
# Table arithmetic
# ==============================================================================


@pytest.mark.parametrize("order", [1, -1])
def test_least_typical_greatest_over_corners(order):
    entries = [("tt", None, 15.0), ("ss_cold", None, 12.0), ("ff_hot", None, 17.0)][::order]
    summary = datasheet.summarize(limit_row(low=6), entries, "tt")
    assert summary.least == (12.0, "ss_cold")
    assert summary.typical == 15.0
    assert summary.greatest == (17.0, "ff_hot")
    assert summary.worst_sample is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_of_a_min_row_is_the_least(order):
    entries = [("tt", 1, 40.0), ("ss_cold", 2, 31.5), ("ff_hot", 3, 45.0)][::order]
    summary = datasheet.summarize(limit_row(low=30, samples=3), entries, "tt")
    assert summary.worst_sample == (31.5, "ss_cold sample 2")
    assert summary.least is None and summary.typical is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_of_a_max_row_is_the_greatest(order):
    entries = [("tt", 1, -40.0), ("tt", 2, -33.0), ("tt", 3, -45.0)][::order]
    summary = datasheet.summarize(limit_row(high=-30, samples=3), entries, "tt")
    assert summary.worst_sample == (-33.0, "tt sample 2")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_of_a_two_sided_row_is_nearest_a_limit(order):
    entries = [("tt", 1, 5.5), ("tt", 2, 1.2), ("tt", 3, 3.0)][::order]
    summary = datasheet.summarize(limit_row(low=1, high=6, samples=3), entries, "tt")
    assert summary.worst_sample == (1.2, "tt sample 2")


def test_nominal_and_samples_kept_apart():
    entries = [("tt", None, 40.0), ("tt", 1, 35.0), ("tt", 2, 45.0)]
    summary = datasheet.summarize(limit_row(low=30, samples=2), entries, "tt")
    assert summary.typical == 40.0
    assert summary.least == summary.greatest == (40.0, "tt")
    assert summary.worst_sample == (35.0, "tt sample 1")

# ==============================================================================
# Area estimate
# ==============================================================================


def test_spiral_inductance_known_answer():
    # 5 turns of 10 um at 2 um spacing, 200 um outer and 84 um inner diameter
    assert datasheet.spiral_inductance(200, 5, 10, 2) == pytest.approx(4.9165e-9, rel=1e-4)


def test_spiral_outer_inverts_inductance():
    outer = datasheet.spiral_outer(10e-9, 6, 9, 2)
    assert datasheet.spiral_inductance(outer, 6, 9, 2) == pytest.approx(10e-9, rel=1e-6)


def test_tighter_loss_share_gives_a_wider_larger_coil():
    loose = datasheet.coil_for_loss(10e-9, 10, 1.0)
    tight = datasheet.coil_for_loss(10e-9, 10, 0.5)
    allowed = 2 * 3.14159265 * 2.44e9 * 10e-9 / 10
    assert loose.dc_ohms <= allowed and tight.dc_ohms <= allowed / 2
    assert tight.width_um > loose.width_um and tight.outer_um > loose.outer_um
    assert loose.inner_um >= datasheet.COIL_HOLLOW * loose.outer_um


def test_coils_and_parts_read_from_netlists():
    coils = datasheet.coils_of(CASE)
    assert [(instance.name, henries, quality) for instance, henries, quality in coils] == \
        [("XLIN", pytest.approx(10e-9), 10), ("XLTAIL", pytest.approx(24.5e-9), 10)]
    config = datasheet.read_config(CASE, "signoff/wesplit.toml")
    capacitors, devices = datasheet.parts_outside_core(CASE, config)
    assert [(entry[0].name, entry[0].block, entry[3]) for entry in capacitors] == \
        [("XCF", "wesplit_amp", 4), ("XCIN", "wesplit_input", 1)]
    assert sum(width * length * count for _, width, length, count in devices) == \
        pytest.approx(5.73 * 2 + 5 * 1)

# ==============================================================================
# Whole datasheet
# ==============================================================================


def test_datasheet_written(project):
    code, out = generate(project)
    assert code == 0
    text = out.read_text()

    assert "generated by `make datasheet` (wesplit/datasheet.py)" in text
    assert "must not be edited by hand" in text

    gain = row_of(text, "gain")
    assert gain[3:6] == ["12.00 (ss_cold)", "15.00", "17.00 (ff_hot)"]
    assert gain[9] == "met"
    assert gain[10] == "extracted core, `signoff run signoff/wesplit.toml`"
    s11 = row_of(text, "s11")
    assert s11[3:6] == ["-25.00 (ff_hot)", "-20.00", "-12.50 (ss_cold)"]
    cmrr = row_of(text, "cmrr")
    assert cmrr[2] == "3 corners, 3 samples each"
    assert cmrr[3:7] == ["", "", "", "31.50 (ss_cold sample 2)"]
    assert row_of(text, "ripple")[6] == "-33.00 (tt sample 2)"
    assert row_of(text, "ripple")[2] == "tt, 3 samples"
    assert row_of(text, "cmrr_typical")[9] == "met (stretch)"
    model = row_of(text, "model_cmrr")
    assert model[9] == "not measured" and model[10].startswith("model, ")
    core = row_of(text, "core_cmrr")
    assert core[3] == "36.00 (ss_cold)"
    assert core[10] == "extracted core, `signoff run signoff/wesplit_core.toml`"

    assert "It is 40.00 by 30.00 um" in text
    assert "SIGNOFF OPEN" in text and "SIGNOFF PASS" in text
    assert "the model bench is not built in this case" in text
    assert "records/wideband.png" in text and "../layout.png" in text
    assert "| ss_cold | -9.250   |" in text


def test_missing_record_fails_naming_it(project, capsys):
    (project / "records" / "iip3.csv").unlink()
    code, out = generate(project)
    assert code == 1
    assert "iip3.csv" in capsys.readouterr().err
    assert not out.exists()


def test_missing_plot_fails_naming_it(project, capsys):
    (project / "records" / "twotone.png").unlink()
    code, out = generate(project)
    assert code == 1
    assert "twotone.png" in capsys.readouterr().err


def test_record_without_columns_fails(project, capsys):
    path = project / "records" / "iip3.csv"
    path.write_text(path.read_text().replace("iip3_dbm", "intercept"))
    code, _ = generate(project)
    assert code == 1
    assert "iip3_dbm" in capsys.readouterr().err


def test_missing_values_fail(project, capsys):
    (project / "run" / "wesplit" / "spec" / "values.csv").unlink()
    code, _ = generate(project)
    assert code == 1
    assert "values.csv" in capsys.readouterr().err


def test_partial_run_fails(project, capsys):
    path = project / "run" / "wesplit" / "report.json"
    report = json.loads(path.read_text())
    report["verdict"] = "PARTIAL"
    path.write_text(json.dumps(report))
    code, _ = generate(project)
    assert code == 1
    assert "PARTIAL" in capsys.readouterr().err


def test_row_without_values_but_met_fails(project, capsys):
    path = project / "run" / "wesplit" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("ripple,")))
    code, _ = generate(project)
    assert code == 1
    assert "ripple" in capsys.readouterr().err


def test_changed_design_fails_unless_allowed(project, capsys):
    path = project / "run" / "wesplit" / "report.json"
    report = json.loads(path.read_text())
    report["inputs"] = {"spice/wesplit.spice": "0" * 64}
    path.write_text(json.dumps(report))

    code, out = generate(project)
    assert code == 1
    assert "spice/wesplit.spice" in capsys.readouterr().err
    assert not out.exists()

    code, out = generate(project, "--allow-changed-inputs")
    assert code == 0
    assert "- spice/wesplit.spice" in out.read_text()


def test_number_keeps_four_figures_and_writes_small_values_in_powers_of_ten():
    assert datasheet.number(40.12334) == "40.12"
    assert datasheet.number(0.9170) == "0.9170"
    assert datasheet.number(0.000004283) == "4.283e-06"
    assert datasheet.number(None) == ""
