import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
sys.path.insert(0, os.path.dirname(__file__))

import measure  # noqa: E402
import model_bench  # noqa: E402
import model_extract  # noqa: E402
import wake_post  # noqa: E402
from test_model import PARAMETERS, model_run  # noqa: E402

MODEL = os.path.join(model_bench.ROOT, "model", "frostamp_model.sv")


# MISUSE
@pytest.mark.parametrize("misuse,message", [("supply", "supply 1.500 V outside 1.62 to 1.98 V"),
                                            ("overlap", "phi1 and phi2 high together"),
                                            ("pd_moved", "pd moved while phi1e is low"),
                                            ("pre_moved", "pre moved while phi1e is low")])
def test_misuse_is_an_error(tmp_path, misuse, message):
    with pytest.raises(model_bench.RunError, match=message):
        model_run(tmp_path, misuse=misuse)


@pytest.mark.parametrize("vdd", [1.5, 2.0])
def test_supply_out_of_range_from_the_start_is_an_error(tmp_path, vdd):
    with pytest.raises(model_bench.RunError, match=f"supply {vdd:.3f} V outside"):
        model_run(tmp_path, vdd_v=vdd)


def test_normal_wake_raises_nothing(tmp_path):
    model_run(tmp_path)
    text = (tmp_path / "model.log").read_text()
    assert "frostamp_model" not in text


# PRECHARGE AND BIAS
def release_times(run):
    return measure.edges(run["time"], run["v(pd)"], rising=False)[1:]


def test_output_holds_without_a_precharge_until_the_bias_is_up(tmp_path):
    _, run = model_run(tmp_path, pre_low=1, t_bias_cold_ns=300.0)
    time, out = run["time"], run["v(out)"]
    for release, drift in zip(release_times(run), (0.0, 1.8)):
        assert measure.value_at(time, out, release + 250e-9) == pytest.approx(drift, abs=1e-9)
        assert abs(measure.value_at(time, out, release + 350e-9) - drift) > 0.05


def test_short_precharge_takes_the_bias_time_without_one(tmp_path):
    _, run = model_run(tmp_path, precharge_ns=120.0, t_bias_cold_ns=300.0, gb_pre_hz=1.0)
    time, out = run["time"], run["v(out)"]
    for release in release_times(run):
        # pre falls 100 ns after pd, and the output holds until 400 ns
        held = measure.value_at(time, out, release + 120e-9)
        assert measure.value_at(time, out, release + 380e-9) == pytest.approx(held, abs=1e-9)
        assert abs(measure.value_at(time, out, release + 500e-9) - held) > 0.05


def test_full_precharge_moves_at_the_precharge_rate(tmp_path):
    _, run = model_run(tmp_path, gb_pre_hz=1e6, vos_pre_v=-50e-3, slew_v_per_s=1e9, t_bias_cold_ns=1e5)
    time, out = run["time"], run["v(out)"]
    tau = 1 / (2 * math.pi * 1e6)
    for release, drift in zip(release_times(run), (0.0, 1.8)):
        expected = 0.85 + (drift - 0.85) * math.exp(-80e-9 / tau)
        assert measure.value_at(time, out, release + 80e-9) == pytest.approx(expected, abs=2e-3)


def test_precharge_replays_each_rail(tmp_path):
    times = np.arange(0, 1001) * 1e-9
    low = 0.85 * (1 - np.exp(-times / 200e-9))
    high = 0.85 + 0.95 * np.exp(-times / 50e-9)
    with open(tmp_path / "rails.txt", "w") as handle:
        for name, table in (("low", low), ("high", high)):
            for when, level in zip(times, table):
                handle.write(f"{name} {when * 1e9:.3f} {level:.6f}\n")
    _, run = model_run(tmp_path, rail_file="rails.txt", t_bias_ns=1e5)
    time, out = run["time"], run["v(out)"]
    for release, table in zip(release_times(run), (low, high)):
        assert measure.value_at(time, out, release + 300e-9) == pytest.approx(table[300], abs=2e-3)


# CHOPPED CONVERSION
# The phases are driven directly: a reset with phi2 on the plate, then an amplification with phi1.
CHOPPED_TB = """`timescale 1ns / 1ps
module chopped_tb;
    real vdda = 1.8, vssa = 0.0, vin = 1.0, vcm = 0.9, out;
    logic phi1, phi1e, phi2, pd, pre;

    frostamp_model model (.vdda(vdda), .vssa(vssa), .vin(vin), .vcm(vcm), .out(out), .phi1(phi1),
                          .phi1e(phi1e), .phi2(phi2), .pd(pd), .pre(pre));

    initial begin
        {pd, pre, phi1e, phi1, phi2} = CHOP ? 5'b11101 : 5'b11110;
        #10 pd = 1'b0;
        #100 pre = 1'b0;
        #2000 phi1e = 1'b0;
        #10 {phi1, phi2} = 2'b00;
        #10 {phi1, phi2} = CHOP ? 2'b10 : 2'b01;
        #1000 $display("middle = %.9f", out);
        #3000 $display("final = %.9f", out);
        $finish;
    end
endmodule
"""


def chopped_run(folder, chop):
    path = os.path.join(folder, "chopped_tb.sv")
    with open(path, "w") as handle:
        handle.write(CHOPPED_TB.replace("CHOP", str(chop)))
    subprocess.run(["iverilog", "-g2012", "-s", "chopped_tb", "-o", "chopped.vvp", MODEL, path], cwd=folder,
                   check=True)
    result = subprocess.run(["vvp", "-n", "chopped.vvp"], cwd=folder, check=True, capture_output=True, text=True)
    assert "ERROR" not in result.stdout
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


@pytest.mark.parametrize("chop,expected", [(0, 1.3), (1, 0.5)])
def test_chopped_conversion_inverts_the_step(tmp_path, chop, expected):
    beta = 1.0 / (1.0 + 4.0 + 0.45)
    levels = chopped_run(str(tmp_path), chop)
    assert levels["final"] == pytest.approx(0.9 + (expected - 0.9) / (1 + 1 / (15000 * beta)), abs=0.05e-3)
    assert levels["middle"] == pytest.approx(levels["final"], abs=1e-3)


# EXTRACTION
def test_closed_loop_time_constant():
    frequency = np.logspace(3, 9, 241)
    response = -4 / ((1 + 1j * frequency / 3e6) * (1 + 1j * frequency / 100e6))
    tau = model_extract.closed_loop_tau(frequency, response)
    # (1 + f^2/a)(1 + f^2/b) = 2 with a and b the squared poles
    a, b = 3e6 ** 2, 100e6 ** 2
    linear = 1 / a + 1 / b
    corner = math.sqrt((-linear + math.sqrt(linear ** 2 + 4 / (a * b))) * a * b / 2)
    assert corner < 3e6
    assert 1 / (2 * math.pi * tau) == pytest.approx(corner, rel=0.01)


def test_closed_loop_that_never_falls_fails():
    frequency = np.logspace(3, 6, 61)
    with pytest.raises(measure.MeasureError):
        model_extract.closed_loop_tau(frequency, np.full(frequency.shape, -4.0 + 0j))


@pytest.mark.parametrize("step", [0.7, 0.05])
def test_recovery_time_constant_reproduces_the_settling(step):
    slew, tau, band = 5e6, 20e-9, measure.SETTLE_BAND
    linear = slew * tau
    if step > linear:
        settle = (step - linear) / slew + tau * math.log(linear / band)
    else:
        settle = tau * math.log(step / band)
    assert model_extract.recovery_tau(step, slew, settle) == pytest.approx(tau, rel=1e-6)
    assert model_extract.recovery_tau(-step, slew, settle) == pytest.approx(tau, rel=1e-6)


def test_rail_table_starts_at_the_release():
    time = np.linspace(0, 2e-6, 2001)
    signal = np.where(time < 1e-6, 0.0, time - 1e-6)
    table = model_extract.rail_table(time, signal, 1e-6, 1e-9)
    assert len(table) == 1001
    assert table[:3] == pytest.approx([0.0, 1e-9, 2e-9])


# PARTS OF THE WAKE
def test_signed_errors_keep_their_sign():
    model = {"low": {"recovery": 90e-9}, "high": {"recovery": 120e-9}}
    transistors = {"low": {"recovery": 100e-9}, "high": {"recovery": 100e-9}}
    error = model_bench.signed_errors(model, transistors, "recovery")
    assert error == pytest.approx({"low": -10.0, "high": 20.0})


def test_parts_of_the_model_wake(tmp_path):
    _, run = model_run(tmp_path, slew_v_per_s=8e6)
    parts = model_bench.part_times(str(tmp_path / "model.txt"))
    wakes, _ = model_bench.wake_times(str(tmp_path / "model.txt"))
    starts = measure.edges(run["time"], run["v(phi2)"], rising=True)
    for drift in wake_post.DRIFTS:
        start = starts[starts > wakes[drift]["release"]][0] - wakes[drift]["release"]
        assert 0 < parts[drift]["recovery"] < wakes[drift]["ready"]
        assert parts[drift]["settling"] == pytest.approx(wakes[drift]["wake"] - start, abs=1e-9)

