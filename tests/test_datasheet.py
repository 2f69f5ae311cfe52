"""What the datasheet generator reads from a sign-off run and the model's files, on cases with known answers."""
import json
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
MAX_ROW = {"name": "noise_1k", "max": 1.0}
MIN_ROW = {"name": "psrr_10k", "min": 40}


def case(*parts):
    return os.path.join(CASES, *parts)


def copy_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(case("run"), folder)
    return folder


# where a value was taken

@pytest.mark.parametrize("text,corner,attributes", [
    ("tt", "tt", {}),
    ("ss_cold temp=27 sample 13", "ss_cold", {"temp": "27", "sample": "13"}),
    ("ss_cold temp=125 vdd=5.5", "ss_cold", {"temp": "125", "vdd": "5.5"}),
    ("tt, sigma/mean of 20 samples", "tt", {"statistic": "sigma/mean of 20 samples"}),
])
def test_where_is_read(text, corner, attributes):
    assert datasheet.parse_where(text, CORNERS) == (corner, attributes)


@pytest.mark.parametrize("text", ["nokit", "tt temp", "", "ff_hot sample"])
def test_garbled_where_fails(text):
    with pytest.raises(DatasheetError):
        datasheet.parse_where(text, CORNERS)


def test_run_folder_names():
    assert datasheet.folder_of("ff_hot temp=125") == "ff_hot_temp_125"
    assert datasheet.folder_of("ss_cold temp=27 sample 13") == "ss_cold_temp_27_sample_13"
    assert datasheet.folder_of("ss_cold temp=125 vdd=5.5") == "ss_cold_temp_125_vdd_5.5"


# the worst of a row

def entries(*values):
    return [{"value": value, "where": f"w{index}"} for index, value in enumerate(values)]


@pytest.mark.parametrize("values", [(1.2, 1.7), (1.7, 1.2)])
def test_worst_against_a_max_is_the_largest(values):
    assert datasheet.worst(entries(*values), MAX_ROW)["value"] == 1.7


@pytest.mark.parametrize("values", [(55.2, 65.4), (65.4, 55.2)])
def test_worst_against_a_min_is_the_smallest(values):
    assert datasheet.worst(entries(*values), MIN_ROW)["value"] == 55.2


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError):
        datasheet.worst([], MAX_ROW)


def test_limits_are_written_out():
    assert datasheet.limit_text({"min": 1.2, "max": 1.26, "unit": "V"}) == "1.2 to 1.26 V"
    assert datasheet.limit_text({"max": 50, "unit": "ppm/C"}) == "at most 50 ppm/C"
    assert datasheet.limit_text({"min": 40, "unit": "dB"}) == "at least 40 dB"


# a run's values and status

def test_run_values_and_status():
    run = datasheet.Run(case("run"), "case run", CORNERS)
    psrr = run.values["psrr_10k"]
    assert [entry["corner"] for entry in psrr] == CORNERS
    assert datasheet.worst(psrr, MIN_ROW)["corner"] == "ff_hot"
    margins = run.values["phase_margin"]
    assert datasheet.worst(margins, MIN_ROW)["where"] == "ff_hot temp=125"
    assert run.values["untrimmed_spread"][0]["value"] == pytest.approx(0.0099426, rel=1e-4)
    assert run.status["supply rejection at 10 kHz"] == ("met", False)
    assert run.status["untrimmed_spread"] == ("missed", True)
    assert run.status["code picked from one untrimmed reading against the brute-force best"] == ("not measured", False)


def test_a_row_of_a_sheet_is_collected_per_corner():
    run = datasheet.Run(case("run"), "case run", CORNERS)
    rows = {"psrr_10k": {"name": "psrr_10k", "figure": "psrr.psrr_10k_db", "min": 40, "unit": "dB",
                         "about": "supply rejection at 10 kHz"},
            "phase_margin": {"name": "phase_margin", "figure": "loop.pm_deg", "min": 50,
                             "about": "loop phase margin with 10 pF and 100 kOhm load"}}
    sheet = datasheet.Sheet([run], {}, rows, {}, CORNERS)
    result = sheet.row("psrr_10k")
    assert result["worst"]["value"] == pytest.approx(55.19386)
    assert result["source"] == "extracted core"
    assert {corner: entry["value"] for corner, entry in result["corners"].items()} == pytest.approx(
        {"tt": 65.44437, "ss_cold": 61.5271, "ff_hot": 55.19386})


def test_a_row_in_no_run_fails():
    run = datasheet.Run(case("run"), "case run", CORNERS)
    rows = {"line_recovery": {"name": "line_recovery", "figure": "line.recovery_us", "max": 20,
                              "about": "recovery"}}
    with pytest.raises(DatasheetError, match="line_recovery"):
        datasheet.Sheet([run], {}, rows, {}, CORNERS).row("line_recovery")


@pytest.mark.parametrize("line", ["psrr_10k,tt,high,dB,schematic", "psrr_10k,nokit,65,dB,schematic",
                                  "psrr_10k,tt,65"])
def test_garbled_values_fail(tmp_path, line):
    folder = copy_run(tmp_path)
    with open(folder / "spec" / "values.csv", "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(DatasheetError):
        datasheet.Run(str(folder), "case run", CORNERS)


def test_unknown_status_fails(tmp_path):
    folder = copy_run(tmp_path)
    table = folder / "spec" / "table.md"
    table.write_text(table.read_text().replace("| met on the schematic |", "| passed |", 1))
    with pytest.raises(DatasheetError, match="unknown status"):
        datasheet.Run(str(folder), "case run", CORNERS)


def test_missing_values_fail(tmp_path):
    folder = copy_run(tmp_path)
    os.remove(folder / "spec" / "values.csv")
    with pytest.raises(DatasheetError, match="values.csv"):
        datasheet.Run(str(folder), "case run", CORNERS)


# which netlist a bench used

def test_netlists_of_a_bench_run():
    sources = datasheet.cell_netlists(case("run"), case("run", "spec", "psrr", "tt"))
    assert sources == {"culvref_core": "extracted", "culvref_amp": "schematic"}
    assert datasheet.source_label(sources) == "extracted core"
    assert datasheet.source_label({"culvref_amp": "schematic"}) == "schematic"
    assert datasheet.source_label({"culvref_core": "extracted"}) == "extracted"
    drawn = {leaf: "extracted" for leaf in datasheet.LEAVES}
    assert datasheet.source_label({**drawn, "culvref_amp": "schematic"}) == "extracted leaves"
    assert datasheet.source_label({"culvref_core": "extracted", "culvref_bias": "extracted",
                                   "culvref_amp": "schematic"}) == "extracted culvref_bias, culvref_core"


def test_a_cell_matching_no_netlist_fails(tmp_path):
    folder = copy_run(tmp_path)
    cells = folder / "spec" / "psrr" / "tt" / "cells.spice"
    cells.write_text(cells.read_text().replace("C0 VS VSS 0.021f", "C0 VS VSS 0.042f"))
    with pytest.raises(DatasheetError, match="culvref_core matches 0"):
        datasheet.cell_netlists(str(folder), str(cells.parent))


def test_missing_cells_fail(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.cell_netlists(case("run"), str(tmp_path))


# command logs and curves

def test_tc_log():
    tc = datasheet.read_tc(case("tc_command.log"))
    assert tc["code"] == 33
    assert tc["temps"] == [-40, 27, 125]
    assert tc["vref"] == pytest.approx([1.21555, 1.21697, 1.21074])


def test_tc_log_without_a_code_fails(tmp_path):
    text = open(case("tc_command.log")).read().replace("code 33: ", "")
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_tc(str(tmp_path / "command.log"))


def test_walk_and_its_steps():
    walk = datasheet.read_walk(case("tc_walk.log"))
    assert walk[0] == pytest.approx(1.16)
    assert walk[63] == pytest.approx(1.16 + 0.0015 * 63 + 0.00001 * 63 * 63)
    low, high = datasheet.code_steps(walk)
    assert low == pytest.approx(0.00151, abs=2e-6)
    assert high == pytest.approx(0.00275, abs=2e-6)
    assert datasheet.code_steps(list(reversed(walk))) == pytest.approx((-high, -low), abs=1e-12)


@pytest.mark.parametrize("edit", [lambda lines: lines[:-1], lambda lines: lines + lines[:1]])
def test_walk_without_every_code_once_fails(tmp_path, edit):
    lines = open(case("tc_walk.log")).read().splitlines()
    (tmp_path / "walk.log").write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(DatasheetError):
        datasheet.read_walk(str(tmp_path / "walk.log"))


def test_tc2_log():
    tc2 = datasheet.read_tc2(case("tc2_command.log"))
    assert tc2["readings"] == pytest.approx((1.19664, 1.19664))
    assert (tc2["trim"], tc2["ctrim"]) == (47, 0)
    assert len(tc2["temps"]) == 12 and tc2["temps"][0] == -40
    assert tc2["vref"][-1] == pytest.approx(1.24551)
    assert tc2["supplies"] == [3.0, 3.3, 5.5]
    assert tc2["box2"] == pytest.approx(46.58)
    assert tc2["error2"] == pytest.approx(0.1423)


@pytest.mark.parametrize("drop", ["picked TRIM", "readings at", "box2_ppm", "at 3 V"])
def test_tc2_log_missing_a_line_fails(tmp_path, drop):
    lines = [line for line in open(case("tc2_command.log")).read().splitlines() if not line.startswith(drop)]
    if drop == "at 3 V":
        lines = [line for line in lines if not line.startswith("at 3.3 V")]
    (tmp_path / "command.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError):
        datasheet.read_tc2(str(tmp_path / "command.log"))


def test_tc2_log_of_a_failed_pick_fails(tmp_path):
    (tmp_path / "command.log").write_text(
        "readings at TRIM 32, CTRIM 32, 3.3 V: 1.19664 V at 27 C, 1.19664 V at 125 C\n"
        "trim_search: no code pair picked: the readings lie outside the span\n")
    with pytest.raises(DatasheetError, match="picked TRIM"):
        datasheet.read_tc2(str(tmp_path / "command.log"))


# noise split

def test_noise_split():
    noise = datasheet.read_noise(case("noise_post.log"))
    assert noise["total"] == pytest.approx(0.749474)
    assert noise["groups"]["amplifier"] == pytest.approx(0.561146)
    assert noise["groups"]["q1"] == pytest.approx(0.334399)
    assert set(noise["groups"]) == {group for group, _ in datasheet.NOISE_GROUPS}


@pytest.mark.parametrize("edit,message", [
    (lambda text: text.replace("vn_q2_uv = 0.363864\n", ""), "vn_q2_uv"),
    (lambda text: text + "vn_shift_uv = 0.01\n", "vn_shift_uv"),
    (lambda text: text.replace("vn_q2_uv = 0.363864", "vn_q2_uv = 0.036"), "add up"),
    (lambda text: text.replace("vn_1k_uv = 0.749474", "vn_1k_uv = high"), "vn_1k_uv"),
])
def test_noise_split_that_does_not_hold_fails(tmp_path, edit, message):
    (tmp_path / "post.log").write_text(edit(open(case("noise_post.log")).read()))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_noise(str(tmp_path / "post.log"))


# area estimate of the CTAT weight legs

def test_ctrim_area_from_the_committed_netlist():
    area = datasheet.read_ctrim_area(os.path.join(ROOT, "spice", "culvref_ctrim.spice"))
    assert area["r3a"] == pytest.approx(63 * 135.46 * 0.83, abs=1)
    assert area["r3b"] == pytest.approx(63 * 529.27 * 0.83, abs=1)
    assert area["switches"] == 380
    assert 35000 < area["area_estimate"] < 42000


@pytest.mark.parametrize("edit", [lambda text: text.replace("* dummies_um2 =", "* dummy_um2 ="),
                                  lambda text: text.replace("* switches_um2 = 380", "* switches_um2 = 3800")])
def test_ctrim_area_garbled_fails(tmp_path, edit):
    text = open(os.path.join(ROOT, "spice", "culvref_ctrim.spice")).read()
    (tmp_path / "ctrim.spice").write_text(edit(text))
    with pytest.raises(DatasheetError):
        datasheet.read_ctrim_area(str(tmp_path / "ctrim.spice"))


def test_loop_log_lowest_margin_in_both_orders(tmp_path):
    cases = datasheet.read_loop(case("loop_run.log"))
    assert len(cases) == 6
    for ordered in (cases, list(reversed(cases))):
        lowest = datasheet.lowest_margin(ordered)
        assert (lowest["code"], lowest["probe"]) == (63, "gate")
        assert lowest["pm"] == pytest.approx(61.4002)
        assert lowest["hz"] == pytest.approx(3.65243e6)


def test_loop_log_with_ctrim_pairs():
    cases = datasheet.read_loop(case("loop_ctrim_run.log"))
    assert len(cases) == 6
    lowest = datasheet.lowest_margin(cases)
    assert (lowest["code"], lowest["ctrim"], lowest["probe"]) == (63, 63, "gate")
    assert datasheet.code_label(lowest) == "63, CTRIM 63"
    assert datasheet.loop_curve_name(lowest) == "loop_gate_63_63.txt"
    reset = [entry for entry in cases if entry["code"] == 32][0]
    assert datasheet.loop_curve_name(reset) == "loop_vref_32.txt"


def test_loop_log_without_margins_fails(tmp_path):
    (tmp_path / "run.log").write_text("pm_deg = 6.14e+01\n")
    with pytest.raises(DatasheetError):
        datasheet.read_loop(str(tmp_path / "run.log"))


def test_curve():
    frequency, rejection = datasheet.read_curve(case("psrr_curve.txt"), ["frequency", "rejection_db"])
    assert frequency == [100.0, 1e4, 1e6]
    assert rejection[1] == pytest.approx(65.44437)


@pytest.mark.parametrize("text", [" frequency v(vref)\n 1 2\n 2 3\n", " frequency rejection_db\n 1 2\n 2\n",
                                  " frequency rejection_db\n 1 nan\n 2 3\n", ""])
def test_garbled_curve_fails(tmp_path, text):
    (tmp_path / "curve.txt").write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_curve(str(tmp_path / "curve.txt"), ["frequency", "rejection_db"])


def test_log_figures_take_the_last_printed_value(tmp_path):
    (tmp_path / "run.log").write_text("vref_v              =  1.2e+00 from=1e-4\nvref_v = 1.215\nidd_ua = 2.07e+01\n"
                                      "vref_v = 1.2149820000e+00\n")
    assert datasheet.log_figures(str(tmp_path / "run.log")) == {"vref_v": 1.214982, "idd_ua": 20.7}
    with pytest.raises(DatasheetError, match="psrr_100_db"):
        datasheet.log_figure(str(tmp_path / "run.log"), "psrr_100_db")


def test_spread_known_answer():
    result = datasheet.spread([1.20, 1.21, 1.22])
    assert result["mean"] == pytest.approx(1.21)
    assert result["sigma_pct"] == pytest.approx(100 * 0.01 / 1.21)
    assert (result["least"], result["greatest"]) == (1.20, 1.22)


# the model's files

def write_model(folder, name, **changes):
    model = json.load(open(case("model.json")))
    model.update(changes)
    path = folder / name / "model.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(model))
    return str(path)


def test_model_case_is_read():
    model = datasheet.read_model(case("model.json"))
    assert model["predicted_code"] == 33
    assert len(model["vref_code_27c_v"]) == 64


@pytest.mark.parametrize("changes", [
    {"source": "transistors"},
    {"vref_code_27c_v": [1.2] * 63},
    {"vref_trimmed_v": [1.2, 1.2]},
    {"transistor_vref_v": [1.2]},
    {"predicted_code": 64},
    {"predicted_code": True},
    {"box_ppm": {"simulated": 31.0}},
    {"vos_mv": "0.1"},
    {"vos_mv": None},
    {"seed": 1.5},
])
def test_model_against_its_schema_fails(tmp_path, changes):
    with pytest.raises(DatasheetError):
        datasheet.read_model(write_model(tmp_path, "case", **changes))


def test_model_missing_a_key_fails(tmp_path):
    model = json.load(open(case("model.json")))
    del model["noise_1k_uv"]
    (tmp_path / "model.json").write_text(json.dumps(model))
    with pytest.raises(DatasheetError, match="noise_1k_uv"):
        datasheet.read_model(str(tmp_path / "model.json"))


@pytest.mark.parametrize("text", ["", "{", "[]", '{"source": "model", "vos_mv": NaN}'])
def test_garbled_model_fails(tmp_path, text):
    (tmp_path / "model.json").write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_model(str(tmp_path / "model.json"))


def test_not_a_number_in_a_model_fails(tmp_path):
    path = write_model(tmp_path, "case")
    text = open(path).read().replace('"vos_mv": 0.12', '"vos_mv": NaN')
    open(path, "w").write(text)
    with pytest.raises(DatasheetError, match="vos_mv"):
        datasheet.read_model(path)


# the model's seed run

def copy_seeds(tmp_path):
    folder = tmp_path / "seeds"
    shutil.copytree(case("seeds"), folder)
    return folder


def test_seed_run_by_corner():
    by_corner = datasheet.read_seed_run(case("seeds"), CORNERS)
    assert {corner: [record["seed"] for record in records] for corner, records in by_corner.items()} == {
        "tt": [1, 2, 3], "ss_cold": [1, 2], "ff_hot": [2, 4, 7]}
    label = datasheet.seed_run_label(by_corner, "seeds")
    assert "2 or 3 seeds a corner" in label and "c2274f9" in label


def test_seed_summary_of_both_routes():
    by_corner = datasheet.read_seed_run(case("seeds"), CORNERS)
    tt = datasheet.seed_summary(by_corner["tt"])
    assert tt["two_readings"]["median"] == pytest.approx(32.4)
    assert (tt["two_readings"]["worst"], tt["two_readings"]["seed"]) == (61.2, 2)
    assert tt["two_readings"]["over"] == 1
    assert tt["one_reading"]["unpicked"] == [3]
    assert tt["one_reading"]["median"] == pytest.approx((120.5 + 95.0) / 2)
    assert tt["one_reading"]["over"] == 2
    hot = datasheet.seed_summary(by_corner["ff_hot"])
    assert (hot["two_readings"]["worst"], hot["two_readings"]["seed"], hot["two_readings"]["over"]) == (55.5, 2, 2)


def test_seed_worst_in_both_orders():
    records = datasheet.read_seed_run(case("seeds"), CORNERS)["ff_hot"]
    for ordered in (records, list(reversed(records))):
        assert datasheet.seed_summary(ordered)["one_reading"]["seed"] == 7


def test_seed_run_missing_a_corner_fails(tmp_path):
    folder = copy_seeds(tmp_path)
    shutil.rmtree(folder / "ss_cold")
    with pytest.raises(DatasheetError, match="ss_cold"):
        datasheet.read_seed_run(str(folder), CORNERS)


def test_empty_seed_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="make model-seeds"):
        datasheet.read_seed_run(str(tmp_path), CORNERS)


def edit_seed(folder, corner, seed, change):
    path = folder / corner / f"seed{seed:02d}" / "seed_trim.json"
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    return path


@pytest.mark.parametrize("change,message", [
    (lambda record: record.pop("temps_c"), "temps_c"),
    (lambda record: record["two_readings"].pop("vref_v"), "vref_v"),
    (lambda record: record["one_reading"].update(vref_v=[1.2]), "vref_v"),
    (lambda record: record["two_readings"].update(ctrim=64), "two_readings"),
    (lambda record: record.pop("one_reading"), "one_reading"),
    (lambda record: record.update(source="transistors"), "source"),
    (lambda record: record.update(corner="ff_hot"), "corner"),
    (lambda record: record.update(seed=2), "twice"),
])
def test_seed_file_against_its_schema_fails(tmp_path, change, message):
    folder = copy_seeds(tmp_path)
    edit_seed(folder, "tt", 1, change)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_seed_run(str(folder), CORNERS)


def test_seed_plot_is_drawn(tmp_path):
    by_corner = datasheet.read_seed_run(case("seeds"), CORNERS)
    datasheet.plot_seeds(by_corner, 1.244, "model, case seeds", str(tmp_path / "vref_seeds.png"))
    assert (tmp_path / "vref_seeds.png").stat().st_size > 0


def test_signoff_models_need_every_corner_and_agreement(tmp_path):
    models = [datasheet.read_model(write_model(tmp_path, corner, corner=corner)) for corner in CORNERS[:2]]
    with pytest.raises(DatasheetError, match="ff_hot"):
        datasheet.model_corners(models, CORNERS)
    models.append(datasheet.read_model(write_model(tmp_path, "ff_hot", corner="ff_hot", agree_mv=None)))
    with pytest.raises(DatasheetError, match="agree_mv"):
        datasheet.model_corners(models, CORNERS)


def test_section_left_out_says_so():
    text = "\n".join(datasheet.render_model(None, CORNERS))
    assert "not generated" in text
    assert "0 ppm" not in text


def test_missing_model_files_stop_the_datasheet(tmp_path):
    for name in ["culvref", *datasheet.LEAVES]:
        shutil.copytree(case("run"), tmp_path / "signoff" / name)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "datasheet.py"),
                             "--run", str(tmp_path / "signoff"), "--label", "case run",
                             "--seeds", str(tmp_path / "seeds"), "--out", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "sign-off model files" in result.stderr
    assert "model.json" in result.stderr
    assert not (tmp_path / "datasheet.rst").exists()


def test_number_parse_rejects_infinity():
    with pytest.raises(DatasheetError):
        datasheet.number("inf", "case")
    assert datasheet.number("1.5e-3", "case") == pytest.approx(1.5e-3)
    assert not math.isnan(datasheet.number("-0", "case"))


def test_peak_and_time_above_the_final_value():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 3.0, 1.5, 1.0, 1.0, 1.0]
    assert datasheet.peak(time, values) == (3.0, 1.0, 2.0)
    assert datasheet.peak(time, list(reversed(values[:3])) + values[3:])[:2] == (3.0, 1.0)


def test_missing_seed_run_stops_the_datasheet(tmp_path):
    for name in ["culvref", *datasheet.LEAVES]:
        shutil.copytree(case("run"), tmp_path / "signoff" / name)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "datasheet.py"),
                             "--run", str(tmp_path / "signoff"), "--label", "case run", "--no-model",
                             "--seeds", str(tmp_path / "seeds"), "--out", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "seed run" in result.stderr
    assert not (tmp_path / "datasheet.rst").exists()
