# ============================================================================
# test_datasheet.py: tests of the datasheet generator's inputs and output
# ============================================================================
import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
import datasheet as ds  # noqa: E402

CASES = Path(__file__).parent / "cases"
RUN = CASES / "datasheet_run"
ROOT = Path(__file__).parents[1]


def generate(tmp_path, run=RUN, **extra):
    out = tmp_path / "datasheet.md"
    argv = ["--commit", "abc1234", "--report", str(run), "--out", str(out),
            "--pending", str(CASES / "datasheet_pending.txt"),
            "--coil", str(CASES / "coil_ok.spice"),
            "--gds", str(tmp_path / "no.gds"),
            "--readme", str(CASES / "datasheet_readme.md")]
    for key, value in extra.items():
        argv += [f"--{key}", str(value)]
    status = ds.main(argv)
    return status, out.read_text() if out.exists() else None


def row(text, label):
    lines = [line for line in text.splitlines() if re.match(rf"\| {re.escape(label)} +\|", line)]
    assert len(lines) == 1, label
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


# ---- values.csv

def test_values_read():
    values = ds.read_values(RUN / "spec" / "values.csv")
    assert values["lowband_fmin"][0] == ("typ", 2.0, "GHz")
    assert len(values["lowband_fmin"]) == 5
    assert values["logic_bench"] == [("typ", 0.0, "")]


def test_values_missing_file(tmp_path):
    with pytest.raises(ds.DatasheetError, match="no such file"):
        ds.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("case, message", [
    ("datasheet_values_garbled.csv", r":3: value '2\.5x8' is not a number"),
    ("datasheet_values_short.csv", r":2: 4 fields, 5 expected"),
    ("datasheet_values_twice.csv", r":3: power at typ given twice"),
    ("datasheet_values_nan.csv", r":2: value 'nan' is not finite"),
    ("datasheet_values_header.csv", r":1: header"),
])
def test_values_garbled(case, message):
    with pytest.raises(ds.DatasheetError, match=message):
        ds.read_values(CASES / case)


# ---- report.json

def test_report_read():
    report = ds.read_report(RUN / "report.json")
    assert report["verdict"] == "OPEN"
    assert ds.spec_items(report)["model_agreement"]["status"] == "fail"


def test_report_truncated():
    with pytest.raises(ds.DatasheetError, match="not valid JSON"):
        ds.read_report(CASES / "datasheet_report_truncated.json")


def test_report_without_benches():
    with pytest.raises(ds.DatasheetError, match="did not run its benches .*PARTIAL"):
        ds.read_report(CASES / "datasheet_report_partial.json")


def test_report_missing(tmp_path):
    with pytest.raises(ds.DatasheetError, match="no such file"):
        ds.read_report(tmp_path / "report.json")


def test_values_and_report_must_agree(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    with (run / "spec" / "values.csv").open("a") as handle:
        handle.write("highband_fmax,typ,6.2,GHz,schematic\n")
    with pytest.raises(ds.DatasheetError, match="highband_fmax, which report.json does not judge"):
        ds.Run(run, ROOT / "signoff" / "cuprix.toml")


def test_passed_row_needs_a_value(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    lines = (run / "spec" / "values.csv").read_text().splitlines()
    (run / "spec" / "values.csv").write_text("\n".join(l for l in lines if not l.startswith("power,")) + "\n")
    with pytest.raises(ds.DatasheetError, match="passes row power, but values.csv has no figure"):
        ds.Run(run, ROOT / "signoff" / "cuprix.toml")


# ---- worst of a row

@pytest.mark.parametrize("order", [1, -1])
def test_worst_under_a_max_is_the_largest(order):
    values = [("typ", 418.3), ("slow_cold", 418.4), ("fast_hot", 400.0)][::order]
    assert ds.worst(values, {"name": "wake_ready", "max": 500}) == ("slow_cold", 418.4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_a_min_is_the_smallest(order):
    values = [("typ", 1.08), ("slow_hot", 0.70), ("fast_cold", 1.31)][::order]
    assert ds.worst(values, {"name": "startup", "min": 0.4}) == ("slow_hot", 0.70)


# ---- other inputs

def test_pending_garbled():
    with pytest.raises(ds.DatasheetError, match=":3: datasheet has no reason"):
        ds.read_pending(CASES / "datasheet_pending_garbled.txt")


def test_band_log_short(tmp_path):
    log = tmp_path / "post.log"
    lines = (RUN / "spec" / "lowband" / "typ" / "post.log").read_text().splitlines()
    log.write_text("\n".join(lines[:15]) + "\n")
    with pytest.raises(ds.DatasheetError, match="does not hold 16 points"):
        ds.read_points(log)


def test_counts_missing(tmp_path):
    rtl = tmp_path / "seq.sv"
    rtl.write_text("module seq #(parameter int unsigned N_BIAS = 3, parameter int unsigned N_CORE = 12);\n")
    with pytest.raises(ds.DatasheetError, match="no parameter N_BAND"):
        ds.read_counts(rtl)


def test_number_keeps_four_digits_without_exponent():
    assert ds.number(2.05177) == "2.052"
    assert ds.number(418.394) == "418.4"
    assert ds.number(7.06565e-05) == "0.00007066"
    assert ds.number(-110.27) == "-110.3"


# ---- the whole datasheet

def test_datasheet_from_case_run(tmp_path):
    status, text = generate(tmp_path)
    assert status == 0
    first = text.splitlines()[0]
    assert "Generated by tools/datasheet.py" in first
    assert "doc/datasheet_template.md" in first
    assert "commit abc1234" in first
    assert "{{" not in text

    assert row(text, "Low band, lowest frequency")[1:6] == ["2.000", "1.990", "1.980", "2.030", "2.050"]
    assert row(text, "Power from avdd and dvdd, high band, most")[1:6] == ["5.500", "", "", "", ""]
    assert row(text, "Ready after en, low band")[1:6] == ["418.3", "418.4", "no figure", "no figure", "no figure"]
    assert row(text, "Start-up swing, worst of 8 mismatch samples")[1] == "1.070"
    model = row(text, "Model frequency error against the transistors")
    assert model[1:6] == [ds.NOT_RUN] * 5 and model[-1] == "model"
    assert row(text, "Low band, lowest frequency")[-1] == "extracted core"
    assert row(text, "Phase noise at 1 MHz from 2.4 GHz (estimate)")[1] == ds.NOT_RUN
    assert row(text, "Routed sequencer: DRC and antenna violations")[1] == ds.NOT_RUN
    assert row(text, "Self-checking testbench around the model: failures")[1:3] == ["0", ""]

    # seqtest's wake_high: ready at 303.3 ns, en at 10 ns in the bench
    assert "measured ready 293.3 ns after en" in text
    assert "README's figure, 302.0 um by 231.8 um" in text
    assert row(text, "`cuprix:spec:wake_ready`")[2] == "418.4 ns at slow_cold"


def test_datasheet_without_values_fails_and_writes_nothing(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec" / "values.csv").unlink()
    status, text = generate(tmp_path, run=run)
    assert status == 1 and text is None


def test_unknown_template_field(tmp_path):
    template = tmp_path / "template.md"
    template.write_text("# Sheet\n\n{{electrical}}\n\n{{no_such_field}}\n")
    status, text = generate(tmp_path, template=template)
    assert status == 1 and text is None
