# ----------------------------------------------------------------------------
# test_records.py - reading sign-off output into run records
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import records  # noqa: E402

CASES = HERE / "cases"


def parse(name, bench):
    return records.parse((CASES / name).read_text(), bench)


# ---- figures and verdicts ---------------------------------------------------

def test_met_run_known_figures():
    runs, rows, failures = parse("records_met.txt", "dcgain")
    assert runs == [("", {"vocm_err_mv": "-1.5949", "a0_db": "68.557", "a_swing_db": "6.6978e+01"})]
    assert rows == [("dc_gain", "met on the schematic: 68.5574 dB (at least 60)")]
    assert failures == []


def test_missed_row_is_kept():
    runs, rows, failures = parse("records_missed.txt", "dcgain")
    assert runs[0][1]["a0_db"] == "55.2"
    assert rows == [("dc_gain", "missed: 55.2 dB (at least 60)")]
    assert failures == []


def test_swept_conditions_in_order():
    runs, _, _ = parse("records_swept.txt", "pm_sweep")
    assert [condition for condition, _ in runs] == ["rswitch=0.01", "rswitch=1000.0"]
    assert [figures["pm_deg"] for _, figures in runs] == ["77.867", "90.015"]


def test_other_bench_is_not_read():
    with pytest.raises(ValueError):
        parse("records_met.txt", "pm_cmfb")


# ---- failures ---------------------------------------------------------------

def test_failed_run_is_a_failure_not_a_figure():
    runs, rows, failures = parse("records_failed.txt", "pm_cmfb")
    assert runs == []
    assert len(failures) == 1 and "Timestep too small" in failures[0][1]
    assert rows[0][0] == "pm_cmfb" and rows[0][1].startswith("not measured")


def test_garbled_output_fails():
    with pytest.raises(ValueError):
        parse("records_garbled.txt", "dcgain")


def test_empty_output_fails():
    with pytest.raises(ValueError):
        records.parse("", "dcgain")


# ---- tables -------------------------------------------------------------------

def test_table_keeps_every_figure():
    runs, _, _ = parse("records_swept.txt", "pm_sweep")
    lines = records.figure_table(runs)
    assert "   * - condition" in lines
    assert "     - 348.44" in lines


# ---- mismatch runs ----------------------------------------------------------

def test_mismatch_spread_known_figures():
    runs, rows, failures = parse("records_mismatch.txt", "settle")
    assert runs == [("mismatch", {"err_pct": "0.001314 to 0.0038712", "sat_margin_mv": "17.246 to 72.439",
                                  "vout_min_v": "0.66177 to 0.70537"})]
    assert [row for row, _ in rows] == ["settle_g4", "mc_settle", "mc_saturation"]
    assert "sample 17" in rows[2][1]
    assert failures == []


def test_garbled_mismatch_line_is_a_failure():
    runs, _, failures = parse("records_mismatch_garbled.txt", "settle")
    assert runs == []
    assert failures and failures[0][0] == "mismatch"


# ---- runs at several corners ----------------------------------------------------

def test_corners_become_conditions():
    runs, rows, failures = records.parse((CASES / "records_corners.txt").read_text(), "dcgain", by_corner=True)
    assert [condition for condition, _ in runs] == ["tt_025C_1v80", "ss_085C_1v71", "ff_000C_1v89", "ss_000C_1v71"]
    assert runs[1][1]["a_swing_db"] == "65.02"
    assert rows[0][0] == "dc_gain" and "4 values" in rows[0][1]
    assert failures == []


def test_corner_of_a_mismatch_run_is_kept():
    runs, _, _ = records.parse((CASES / "records_mismatch.txt").read_text(), "settle", by_corner=True)
    assert runs[0][0] == "ss_085C_1v71 mismatch"


# ---- side-by-side table -------------------------------------------------------

def test_limits_are_the_locked_rows():
    limits = records.limits_of()
    assert limits[("settle.err_pct", False)] == ("settle_g4", "at most 0.1 %")
    assert limits[("settle.sat_margin_mv", True)] == ("mc_saturation", "at least 0 mV")


def test_table_pairs_schematic_and_extracted():
    corner_runs = {
        ("dcgain", "schematic", "tt_025C_1v80"): {"a0_db": "70.91"},
        ("dcgain", "extracted", "tt_025C_1v80"): {"a0_db": "70.25"},
        ("mismatch", "extracted", "ss_000C_1v71 mismatch"): {"sat_margin_mv": "81.732 to 94.352"},
    }
    lines = records.corner_table(corner_runs, corners=["tt_025C_1v80", "ss_000C_1v71"],
                                 limits={("dcgain.a0_db", False): ("dc_gain", "at least 60 dB")})
    text = "\n".join(lines)
    assert "dcgain.a0_db (dc_gain)" in text and "at least 60 dB" in text
    assert "     - 70.91 / 70.25" in lines
    assert "     - - / 81.73 to 94.35" in lines


def test_rows_of_one_figure_are_named_together():
    assert records.limits_of()[("func.err_pct", False)] == ("function_tt, function", "at most 1.5 %")
