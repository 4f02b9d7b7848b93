import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

CMGEN = """\
cmgen sf: phase_margin_deg=69.787, loop_unity_hz=4.7647e+06, vcm_error_mv=-1.6545
row cm_buffer_stability, met on the schematic: 69.78675 deg (at least 45) at sf
Not a sign-off. Schematic of joisar_cmgen, joisar_cdac; runs in build/x/spec
"""

TRIM = """\
trim sf mismatch: pretrim_offset_mv=-2.15..2.25(sigma 1.92), residual_offset_mv=0..0.65(sigma 0.266)
row residual_offset, missed on the schematic: 1.65 mV (at most 1.5) at sf sample 2; 5 values from 0 to 1.65
row pretrim_sigma, met on the schematic: 1.921832 mV (at least 0, at most 3) at sf, sigma of 5 samples
Not a sign-off. Configured netlists; runs in build/x/spec
"""

ROWS = [
    {"name": "cm_buffer_stability", "figure": "cmgen.phase_margin_deg"},
    {"name": "residual_offset", "figure": "trim.residual_offset_mv"},
    {"name": "pretrim_sigma", "figure": "trim.pretrim_offset_mv"},
    {"name": "decision_time", "figure": "decision.decision_time_ns", "stretch": True},
]


# KNOWN ANSWERS
def test_reads_figures_and_verdict():
    figures, results = crossings.outcome("cmgen", "sf", "signoff sim c cmgen", 0, CMGEN, ROWS)
    assert figures["phase_margin_deg"] == "69.787"
    assert figures["loop_unity_hz"] == "4.7647e+06"
    assert len(results) == 1
    assert results[0]["value"] == pytest.approx(69.78675)
    assert results[0]["limit"] == "at least 45"
    assert results[0]["status"] == "met on the schematic"
    assert results[0]["netlists"] == "Schematic of joisar_cmgen, joisar_cdac"


def test_miss_is_recorded_not_raised():
    figures, results = crossings.outcome("trim", "sf", "signoff sim c trim", 1, TRIM, ROWS)
    assert figures["residual_offset_mv"] == "0..0.65(sigma 0.266)"
    verdicts = {result["row"]: result for result in results}
    assert verdicts["residual_offset"]["status"].startswith("missed")
    assert verdicts["residual_offset"]["where"] == "sf sample 2; 5 values from 0 to 1.65"
    assert verdicts["pretrim_sigma"]["status"].startswith("met")


def test_stretch_miss_passes_with_exit_zero():
    text = ("decision sf: decision_time_ns=6.1\n"
            "row decision_time, missed on the schematic: 6.1 ns (at most 5) at sf\n"
            "Not a sign-off. Schematic of joisar_comparator; runs in build/x/spec\n")
    _, results = crossings.outcome("decision", "sf", "c", 0, text, ROWS)
    assert results[0]["status"] == "missed on the schematic (stretch)"


# BROKEN INPUT
def test_error_in_place_of_figures_fails():
    text = ("cmgen sf: ngspice: vector x is not available or has zero length.; see run.log\n"
            "row cm_buffer_stability, not measured: 1 of 1 runs gave no value: at sf\n")
    with pytest.raises(crossings.CrossingError):
        crossings.outcome("cmgen", "sf", "c", 1, text, ROWS)


def test_unmeasured_row_fails():
    text = CMGEN.replace("met on the schematic: 69.78675 deg (at least 45) at sf",
                         "not measured: 1 of 1 runs gave no value: at sf")
    with pytest.raises(crossings.CrossingError):
        crossings.outcome("cmgen", "sf", "c", 1, text, ROWS)


def test_missing_row_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.outcome("cmgen", "sf", "c", 0, CMGEN.splitlines()[0] + "\n", ROWS)


def test_missing_closing_line_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.outcome("cmgen", "sf", "c", 0, "".join(CMGEN.splitlines(True)[:2]), ROWS)


def test_missing_figure_line_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.outcome("cmgen", "sf", "c", 0, "".join(CMGEN.splitlines(True)[1:]), ROWS)


def test_other_corner_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.outcome("cmgen", "sf", "c", 0, CMGEN.replace("at sf", "at fs"), ROWS)


def test_failed_exit_without_miss_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.outcome("cmgen", "sf", "c", 1, CMGEN, ROWS)


# CONFIGURATION
def test_rows_hold_at_every_crossing():
    limits = {"spec": [
        {"name": "codes_typical", "figure": "convert.codes_exact", "min": 10, "corners": ["tt"], "reason": "r"},
        {"name": "active_power", "figure": "power.vdda_power_uw", "max": 40, "corners": ["tt"], "reason": "r"},
        {"name": "dnl", "figure": "model.dnl_lsb", "max": 0.25},
    ]}
    assert crossings.crossing_rows(limits["spec"], {"convert", "power"}) == [
        {"name": "active_power", "figure": "power.vdda_power_uw", "max": 40}]


def test_project_rows_of_unplanned_benches_are_left_out():
    rows = [{"name": "macro_codes", "figure": "macro.codes_exact", "min": 6, "corners": ["tt"], "reason": "r"},
            {"name": "tracking", "figure": "sampling.tracking_error_mv", "max": 0.1}]
    assert crossings.crossing_rows(rows, crossings.planned_benches()) == [
        {"name": "tracking", "figure": "sampling.tracking_error_mv", "max": 0.1}]


def test_toml_values():
    assert crossings.toml_value({"vddd": 1.62}) == "{vddd = 1.62}"
    assert crossings.toml_value(["a", 'b"c']) == '["a", "b\\"c"]'
    with pytest.raises(crossings.CrossingError):
        crossings.toml_value(None)
