import math
import subprocess
import sys
from pathlib import Path

import pytest

import paper_example
import size

SCRIPT = Path(__file__).resolve().parent / "paper_example.py"


# COMPENSATION
def test_second_pole_ratio_with_and_without_the_zero():
    # 60 deg with the zero at 10 GB: 1/tan(90 - 60 - atan(0.1)) = 1/tan(24.29 deg)
    assert size.second_pole_ratio(60.0, 10.0) == pytest.approx(2.2158, rel=1e-4)
    assert size.second_pole_ratio(65.0) == pytest.approx(2.1445, rel=1e-4)


def test_second_pole_ratio_rejects_a_margin_the_zero_leaves_no_room_for():
    with pytest.raises(ValueError):
        size.second_pole_ratio(88.0, 10.0)
    with pytest.raises(ValueError):
        size.second_pole_ratio(95.0)


# KNOWN ANSWER
def test_cc_and_tail_current_of_the_example():
    # Cc = 2.2158 x 20 pF / 10 and I5 = 2 V/us x Cc
    result = paper_example.size_example()
    assert result["cc"] == pytest.approx(4.4317e-12, rel=1e-3)
    assert result["i5"] == pytest.approx(8.8634e-6, rel=1e-3)
    assert result["gm1"] == pytest.approx(2 * math.pi * 1e6 * result["cc"], rel=1e-9)


def test_widths_that_the_paper_publishes():
    widths = paper_example.size_example()["widths_um"]
    assert widths["M1"] == widths["M2"] == 27
    assert widths["M5"] == widths["M8"] == 12
    assert widths["M6"] / widths["M4"] == pytest.approx(2 * widths["M7"] / widths["M5"], rel=0.1)


def test_analysis_of_the_published_widths_gives_the_published_limits():
    result = paper_example.size_example()
    figures = paper_example.analyse(paper_example.PUBLISHED_WIDTHS_UM, result["cc"], result["i5"])
    assert figures["gb_mhz"] == pytest.approx(1.0, abs=0.02)
    assert figures["vin_max"] == pytest.approx(4.1, abs=0.05)
    assert figures["vout_min"] == pytest.approx(-4.3, abs=0.05)
    assert figures["vout_max"] == pytest.approx(4.0, abs=0.1)
    assert figures["area_um2"] == paper_example.PUBLISHED_AREA_UM2


def test_script_prints_the_table():
    run = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                         timeout=60, check=False)
    assert run.returncode == 0, run.stderr
    assert "Cc 4.43 pF" in run.stdout
    assert "phase margin" in run.stdout


# BAD INPUT
@pytest.mark.parametrize("name, value", [("gb", "1,1e6"), ("load", float("nan")),
                                         ("mu_n", -400e-4), ("vin_min", -6.0)])
def test_garbled_figure_raises(name, value):
    spec, process = dict(paper_example.SPEC), dict(paper_example.PROCESS)
    (spec if name in spec else process)[name] = value
    with pytest.raises(ValueError):
        paper_example.main(spec, process)


def test_missing_figure_raises():
    spec = dict(paper_example.SPEC)
    del spec["load"]
    with pytest.raises(ValueError, match="missing load"):
        paper_example.size_example(spec)


def test_no_headroom_for_the_tail_raises():
    spec = dict(paper_example.SPEC, vin_min=-4.5)
    with pytest.raises(ValueError, match="headroom"):
        paper_example.size_example(spec)
