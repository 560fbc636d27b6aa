import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import loop_post  # noqa: E402
import measure  # noqa: E402

PROBES = loop_post.PROBES


def analytic_loop_gain(frequency, gm=1e-3, r1=1e6, c1=10e-12, ro=10e3, cl=2e-12, rf1=10e3, rf2=10e3):
    s = 2j * np.pi * frequency
    z1 = r1 / (1 + s * r1 * c1)
    zb = 1 / (s * cl + 1 / (rf1 + rf2))
    return gm * z1 * rf2 / (rf1 + rf2) * zb / (ro + zb)


@pytest.fixture(scope="module")
def toy_runs(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("loop")
    deck = os.path.abspath(os.path.join(ROOT, "tests", "cases", "loop_toy.sp"))
    subprocess.run(["ngspice", "-b", deck], cwd=folder, check=True, capture_output=True, timeout=120)
    return (measure.read_complex(folder / "loop_toy_v.txt", PROBES),
            measure.read_complex(folder / "loop_toy_i.txt", PROBES))


def test_probe_recovers_loop_gain(toy_runs):
    voltage_run, current_run = toy_runs
    measured = measure.loop_gain(voltage_run, current_run)
    expected = analytic_loop_gain(voltage_run["frequency"])
    assert np.allclose(measured, expected, rtol=1e-3)


def test_probe_phase_margin(toy_runs):
    voltage_run, current_run = toy_runs
    frequency = voltage_run["frequency"]
    margin, crossing = measure.phase_margin(frequency, measure.loop_gain(voltage_run, current_run))
    fine = np.logspace(3, 9, 200001)
    expected = analytic_loop_gain(fine)
    index = np.nonzero(np.abs(expected) <= 1)[0][0]
    assert crossing == pytest.approx(fine[index], rel=2e-3)
    assert margin == pytest.approx(180 + np.degrees(np.angle(expected[index])), abs=0.3)


# The toy has two poles, so its phase only nears -180 degrees (-179.3 at 1 GHz).
def test_probe_two_pole_loop_has_no_gain_margin(toy_runs):
    voltage_run, current_run = toy_runs
    with pytest.raises(measure.MeasureError):
        measure.gain_margin(voltage_run["frequency"], measure.loop_gain(voltage_run, current_run))


# The toy's load is not much larger than its source impedance at the crossover, so a voltage
# injection alone reads about 120 degrees where the loop has 68.
def test_voltage_injection_alone_misreads_the_margin(toy_runs):
    voltage_run, current_run = toy_runs
    frequency = voltage_run["frequency"]
    margin, _ = measure.phase_margin(frequency, measure.loop_gain(voltage_run, current_run))
    voltage_only = -voltage_run["v(xa)"] / voltage_run["v(out)"]
    misread, _ = measure.phase_margin(frequency, voltage_only)
    assert misread - margin > 30


def test_no_crossing_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 1e3 * np.ones_like(frequency, dtype=complex))


def test_missing_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        loop_post.margins(str(tmp_path), "amp")
