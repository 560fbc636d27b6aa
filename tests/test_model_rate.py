import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

import current_rate  # noqa: E402
import measure  # noqa: E402

PARAMETERS = {"gb_hz": 16e6, "slew_v_per_s": 8e6, "a0": 15000.0, "a_pre": 16.0, "vos_v": 0.0, "vos_switch_v": 0.3e-3,
              "t_bias_ns": 10.0, "cs_pf": 4.0, "cf_pf": 1.0, "cin_pf": 0.5}


def test_figures_from_a_log(tmp_path):
    (tmp_path / "run.log").write_text("active_ua = 2.3304260000e+02\npd_na = 8.4022070000e-01\n")
    assert current_rate.figures(str(tmp_path / "run.log"), ["active_ua", "pd_na"]) == pytest.approx(
        {"active_ua": 233.0426, "pd_na": 0.8402207})


@pytest.mark.parametrize("text", ["active_ua = 233.0\n", "active_ua = 233.0\npd_na = 0.8x\n"])
def test_figures_fail_when_missing_or_garbled(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(measure.MeasureError):
        current_rate.figures(str(tmp_path / "run.log"), ["active_ua", "pd_na"])


def test_limits_of_the_rows():
    assert current_rate.limit("wake") == 2000
    assert current_rate.limit("settle") == 1000


@pytest.mark.parametrize("period_ns", [10000.0, 20000.0])
def test_record_counts_the_awake_time(tmp_path, period_ns):
    share, samples, report = current_rate.record(str(tmp_path), PARAMETERS, period_ns, 2060.0, 2)
    releases = report["pd_fall_ns"]
    assert releases[1] - releases[0] == pytest.approx(period_ns)
    # pd falls about three cycles after wake rises and rises about three cycles after wake falls
    assert share * period_ns == pytest.approx(2060.0, abs=3 * current_rate.CLOCK_NS)
    assert samples == pytest.approx([current_rate.target(PARAMETERS)] * 2, abs=0.1e-3)
