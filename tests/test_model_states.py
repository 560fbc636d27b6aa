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
import model_deck  # noqa: E402
import model_extract  # noqa: E402
import wake_post  # noqa: E402
from test_model import DECK, PARAMETERS, model_run, write_columns  # noqa: E402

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


def test_short_precharge_takes_a_share_of_the_cold_bias_time(tmp_path):
    _, run = model_run(tmp_path, bias_precharge_ns=200.0, t_bias_ns=10.0, t_bias_cold_ns=300.0, gb_pre_hz=1.0)
    time, out = run["time"], run["v(out)"]
    for release in release_times(run):
        # pre falls after half the block run's precharge, so the bias is up 155 ns later
        held = measure.value_at(time, out, release + 120e-9)
        assert measure.value_at(time, out, release + 250e-9) == pytest.approx(held, abs=1e-9)
        assert abs(measure.value_at(time, out, release + 400e-9) - held) > 0.05


def test_precharge_longer_than_the_block_runs_counts_as_full(tmp_path):
    _, full = model_run(tmp_path, t_bias_cold_ns=300.0, gb_pre_hz=1.0)
    _, longer = model_run(tmp_path, bias_precharge_ns=40.0, t_bias_cold_ns=300.0, gb_pre_hz=1.0)
    assert longer["v(out)"] == pytest.approx(full["v(out)"], abs=1e-9)


def test_full_precharge_moves_at_the_precharge_rate(tmp_path):
    _, run = model_run(tmp_path, gb_pre_hz=1e6, vos_pre_v=-50e-3, slew_v_per_s=1e9, t_bias_cold_ns=1e5)
    time, out = run["time"], run["v(out)"]
    tau = 1 / (2 * math.pi * 1e6)
    for release, drift in zip(release_times(run), (0.0, 1.8)):
        expected = 0.85 + (drift - 0.85) * math.exp(-80e-9 / tau)
        assert measure.value_at(time, out, release + 80e-9) == pytest.approx(expected, abs=2e-3)


def write_tables(path, tables):
    with open(path, "w") as handle:
        for index, table in enumerate(tables):
            for point, level in enumerate(table):
                handle.write(f"{index} {point:.3f} {level:.6f}\n")


PRECHARGE_TIMES = np.arange(0, 1001) * 1e-9
PRECHARGE_TABLES = (0.85 * (1 - np.exp(-PRECHARGE_TIMES / 200e-9)),
                    0.9 - 0.05 * (1 - np.exp(-PRECHARGE_TIMES / 100e-9)),
                    0.85 + 0.95 * np.exp(-PRECHARGE_TIMES / 50e-9))


def test_precharge_replays_the_table_of_each_rail(tmp_path):
    write_tables(tmp_path / "rails.txt", PRECHARGE_TABLES)
    _, run = model_run(tmp_path, rail_file="rails.txt", t_bias_ns=1e5)
    time, out = run["time"], run["v(out)"]
    for release, table in zip(release_times(run), (PRECHARGE_TABLES[0], PRECHARGE_TABLES[2])):
        assert measure.value_at(time, out, release + 300e-9) == pytest.approx(table[300], abs=2e-3)


def test_precharge_mixes_the_tables_around_a_partial_drift(tmp_path):
    write_tables(tmp_path / "rails.txt", PRECHARGE_TABLES)
    deck = model_deck.stimulus(model_bench.with_parameters(DECK, model_bench.RECOVERY_CHANGES,
                                                           model_bench.RECOVERY_STOP), 1.8)
    model_bench.write_stimulus(str(tmp_path), deck["events"])
    model_bench.icarus(str(tmp_path), {**PARAMETERS, **model_bench.testbench_parameters(deck), "vdd_v": 1.8,
                                       "rail_file": "rails.txt", "t_bias_ns": 1e5}, "model", ["model.txt"])
    run = measure.read_wrdata(str(tmp_path / "model.txt"), wake_post.COLUMNS)
    time, out = run["time"], run["v(out)"]
    low, middle, high = PRECHARGE_TABLES
    # the drifts to 0.3 V and 1.5 V sit a third of the way between two tables' starts
    for release, drift, expected in zip(release_times(run), (0.3, 1.5), (low[200] * 2 / 3 + middle[200] / 3,
                                                                         middle[200] / 3 + high[200] * 2 / 3)):
        assert measure.value_at(time, out, release) == pytest.approx(drift, abs=2e-3)
        assert measure.value_at(time, out, release + 200e-9) == pytest.approx(expected, abs=2e-3)


RELEASE_TABLES = (0.9 - 0.6 * np.exp(-PRECHARGE_TIMES[:600] / 50e-9),
                  np.full(600, 0.9),
                  0.9 + 0.3 * np.exp(-PRECHARGE_TIMES[:600] / 50e-9))


def test_reset_after_a_full_precharge_follows_the_release_tables(tmp_path):
    write_tables(tmp_path / "rails.txt", PRECHARGE_TABLES)
    write_tables(tmp_path / "releases.txt", RELEASE_TABLES)
    _, run = model_run(tmp_path, rail_file="rails.txt", release_file="releases.txt", tau_reset_rise_ns=20.0,
                       tau_reset_fall_ns=20.0)
    time, out = run["time"], run["v(out)"]
    pre_falls = measure.edges(time, run["v(pre)"], rising=False)[1:]
    for fall, table in zip(pre_falls, (RELEASE_TABLES[0], RELEASE_TABLES[2])):
        # the precharge tables' level at pre's fall carries over, and decays at the reset's rate
        before = measure.value_at(time, out, fall - 1e-9)
        assert measure.value_at(time, out, fall + 1e-9) == pytest.approx(before, abs=0.02)
        assert measure.value_at(time, out, fall + 300e-9) == pytest.approx(table[300], abs=1e-3)


def test_longer_precharge_mixes_in_the_long_release_tables(tmp_path):
    write_tables(tmp_path / "rails.txt", PRECHARGE_TABLES)
    write_tables(tmp_path / "releases.txt", RELEASE_TABLES)
    write_tables(tmp_path / "long.txt", [table + 0.1 for table in RELEASE_TABLES])
    # the deck's 100 ns precharge is one and a half of the block runs' here, so half of the long tables
    _, run = model_run(tmp_path, rail_file="rails.txt", release_file="releases.txt", long_release_file="long.txt",
                       bias_precharge_ns=200.0 / 3, tau_reset_rise_ns=20.0, tau_reset_fall_ns=20.0)
    time, out = run["time"], run["v(out)"]
    pre_falls = measure.edges(time, run["v(pre)"], rising=False)[1:]
    for fall, table in zip(pre_falls, (RELEASE_TABLES[0], RELEASE_TABLES[2])):
        assert measure.value_at(time, out, fall + 300e-9) == pytest.approx(table[300] + 0.05, abs=1e-3)


@pytest.mark.parametrize("copy_ns,share", [(250.0 / 3, 1.0), (325.0 / 3, 0.8), (200.0, 0.5)])
def test_long_release_tables_take_over_as_the_replicas_settle(tmp_path, copy_ns, share):
    write_tables(tmp_path / "rails.txt", PRECHARGE_TABLES)
    write_tables(tmp_path / "releases.txt", RELEASE_TABLES)
    write_tables(tmp_path / "long.txt", [table + 0.1 for table in RELEASE_TABLES])
    # The deck's 100 ns precharge is half a block run past the short one's 200/3 ns, and a replica
    # that settles later than the long run's precharge counts as settled at its end.
    _, run = model_run(tmp_path, rail_file="rails.txt", release_file="releases.txt", long_release_file="long.txt",
                       bias_precharge_ns=200.0 / 3, t_copy_ns=copy_ns, tau_reset_rise_ns=20.0,
                       tau_reset_fall_ns=20.0)
    time, out = run["time"], run["v(out)"]
    pre_falls = measure.edges(time, run["v(pre)"], rising=False)[1:]
    for fall, table in zip(pre_falls, (RELEASE_TABLES[0], RELEASE_TABLES[2])):
        assert measure.value_at(time, out, fall + 300e-9) == pytest.approx(table[300] + 0.1 * share, abs=1e-3)


def test_replicas_settled_early_leave_the_block_runs_precharge_on_the_release_tables(tmp_path):
    write_tables(tmp_path / "rails.txt", PRECHARGE_TABLES)
    write_tables(tmp_path / "releases.txt", RELEASE_TABLES)
    write_tables(tmp_path / "long.txt", [table + 0.1 for table in RELEASE_TABLES])
    _, run = model_run(tmp_path, rail_file="rails.txt", release_file="releases.txt", long_release_file="long.txt",
                       bias_precharge_ns=100.0, t_copy_ns=50.0, tau_reset_rise_ns=20.0, tau_reset_fall_ns=20.0)
    time, out = run["time"], run["v(out)"]
    pre_falls = measure.edges(time, run["v(pre)"], rising=False)[1:]
    for fall, table in zip(pre_falls, (RELEASE_TABLES[0], RELEASE_TABLES[2])):
        assert measure.value_at(time, out, fall + 300e-9) == pytest.approx(table[300], abs=1e-3)


def test_release_tables_unlike_the_precharge_tables_stop_the_model(tmp_path):
    write_tables(tmp_path / "rails.txt", PRECHARGE_TABLES)
    write_tables(tmp_path / "releases.txt", RELEASE_TABLES[:2])
    with pytest.raises(model_bench.RunError, match="hold different tables"):
        model_run(tmp_path, rail_file="rails.txt", release_file="releases.txt")


def test_precharge_tables_out_of_order_stop_the_model(tmp_path):
    write_tables(tmp_path / "rails.txt", PRECHARGE_TABLES[::-1])
    with pytest.raises(model_bench.RunError, match="out of order"):
        model_run(tmp_path, rail_file="rails.txt")


# LEVEL RUNS
def write_level_runs(folder, levels=model_bench.RAIL_LEVELS, pd_falls=1):
    time = np.arange(0, 2201) * 1e-9
    for kind, stop, pre_fall in (("rail", 2201, None), ("release", 1801, 1.1e-6), ("long", 1801, 1.2e-6)):
        for name, level in zip(model_bench.RAIL_LEVELS, levels):
            start = level / 100 * 1.8
            out = np.where(time < 1e-6, start, 0.9 + (start - 0.9) * np.exp(-(time - 1e-6) / 100e-9))
            # each edge crosses half the supply exactly at its time point
            pd = np.where(time < 1e-6, 1.8, 0.0)
            pd[np.isclose(time, 1e-6, rtol=0, atol=1e-13)] = 0.9
            if pd_falls == 2:
                pd = np.where((time > 0.3e-6) & (time < 0.5e-6), 0.0, pd)
            pre = np.full_like(time, 1.8)
            if pre_fall:
                pre = np.where(time < pre_fall, 1.8, 0.0)
                pre[np.isclose(time, pre_fall, rtol=0, atol=1e-13)] = 0.9
            write_columns(os.path.join(folder, f"reset_{kind}_{name}.txt"),
                          ["time", "v(out)", "v(pd)", "v(pre)"],
                          [time[:stop], out[:stop], pd[:stop], pre[:stop]])


def test_release_left_near_its_end_by_the_precharge_takes_the_op_amps_rates(tmp_path):
    write_level_runs(str(tmp_path))
    # 250 ns of bias-up leaves 27 mV of each 0.9 V step
    figures = model_bench.release_figures(str(tmp_path), 250.0)
    assert figures == {"slew_reset_rise_v_per_s": 0.0, "tau_reset_rise_ns": 0.0,
                       "slew_reset_fall_v_per_s": 0.0, "tau_reset_fall_ns": 0.0}
    figures = model_bench.release_figures(str(tmp_path), 0.0)
    assert figures["slew_reset_rise_v_per_s"] > 0 and figures["slew_reset_fall_v_per_s"] > 0


def read_tables(path):
    tables = {}
    with open(path) as handle:
        for line in handle:
            index, when, level = line.split()
            tables.setdefault(int(index), []).append((float(when), float(level)))
    return tables


def test_level_runs_become_tables_from_pd_and_pre(tmp_path):
    write_level_runs(str(tmp_path))
    figures = model_bench.rail_figures(str(tmp_path))
    rails = read_tables(tmp_path / model_bench.RAILS)
    releases = read_tables(tmp_path / model_bench.RELEASES)
    long_releases = read_tables(tmp_path / model_bench.LONG_RELEASES)
    assert sorted(rails) == sorted(releases) == sorted(long_releases) == list(range(len(model_bench.RAIL_LEVELS)))
    for index, level in enumerate(model_bench.RAIL_LEVELS):
        start = level / 100 * 1.8
        assert rails[index][0] == pytest.approx((0.0, start), abs=1e-3)
        assert rails[index][100][0] == pytest.approx(100.0)
        assert rails[index][100][1] == pytest.approx(0.9 + (start - 0.9) * math.exp(-1), abs=1e-3)
        # the release tables start at pre's fall, 100 ns and 200 ns after pd's
        assert releases[index][0][1] == pytest.approx(0.9 + (start - 0.9) * math.exp(-1), abs=1e-3)
        assert long_releases[index][0][1] == pytest.approx(0.9 + (start - 0.9) * math.exp(-2), abs=1e-3)
        assert len(releases[index]) == 701
        assert len(long_releases[index]) == 601
    assert figures["rail_low_end_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["rail_high_end_v"] == pytest.approx(0.9, abs=1e-3)


def test_level_runs_out_of_order_give_no_tables(tmp_path):
    write_level_runs(str(tmp_path), levels=(0, 50, 25, 75, 100))
    with pytest.raises(measure.MeasureError, match="order of their levels"):
        model_bench.rail_figures(str(tmp_path))


def test_level_run_with_two_releases_gives_no_tables(tmp_path):
    write_level_runs(str(tmp_path), pd_falls=2)
    with pytest.raises(measure.MeasureError, match="expected one fall of pd, found 2"):
        model_bench.rail_figures(str(tmp_path))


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


@pytest.mark.parametrize("errors,expected", [({"low": -6.0, "high": 4.0}, -6.0), ({"high": 4.0, "low": -6.0}, -6.0),
                                             ({"low": 6.0, "high": -4.0}, 6.0), ({"high": -4.0, "low": 6.0}, 6.0)])
def test_worst_error_is_the_largest_magnitude_with_its_sign(errors, expected):
    assert model_bench.worst_error(errors) == expected


def test_parts_of_the_model_wake(tmp_path):
    _, run = model_run(tmp_path, slew_v_per_s=8e6)
    parts = model_bench.part_times(str(tmp_path / "model.txt"))
    wakes, _ = model_bench.wake_times(str(tmp_path / "model.txt"))
    starts = measure.edges(run["time"], run["v(phi2)"], rising=True)
    for drift in wake_post.DRIFTS:
        start = starts[starts > wakes[drift]["release"]][0] - wakes[drift]["release"]
        assert 0 < parts[drift]["recovery"] < wakes[drift]["ready"]
        assert parts[drift]["settling"] == pytest.approx(wakes[drift]["wake"] - start, abs=1e-9)


# STAGE OFFSET
def test_switch_offset_from_the_stage_run():
    parameters = {"cs_pf": 4.0, "cf_pf": 1.0, "cin_pf": 0.5, "a0": 1e4, "vos_v": 0.4e-3, "stage_out_v": 4e-3}
    offsets = model_bench.switch_offset(parameters)
    closed = 4.0 / (1 + 5.5 / 1e4)
    assert offsets["vos_stage_v"] == pytest.approx(4e-3 / closed, rel=1e-9)
    assert offsets["vos_switch_v"] == pytest.approx(4e-3 / closed - 0.1e-3, rel=1e-9)


@pytest.mark.parametrize("switch", [-1.5e-3, 0.8e-3])
def test_model_at_vin_equal_to_vcm_gives_back_its_switch_offset(tmp_path, switch):
    _, run = model_run(tmp_path, vin_v=0.9, vos_switch_v=switch)
    end = measure.edges(run["time"], run["v(phi2)"], rising=False)[-1]
    out = measure.final_value(run["time"], run["v(out)"], end)
    offsets = model_bench.switch_offset({**PARAMETERS, "stage_out_v": out - 0.9})
    assert offsets["vos_switch_v"] == pytest.approx(switch, abs=1e-6)


def test_switch_offset_moves_the_final_value(tmp_path):
    _, plain = model_run(tmp_path)
    _, offset = model_run(tmp_path, vos_switch_v=1e-3)
    end = measure.edges(plain["time"], plain["v(phi2)"], rising=False)[-1]
    gain = PARAMETERS["cs_pf"] / PARAMETERS["cf_pf"]
    shift = (measure.final_value(offset["time"], offset["v(out)"], end)
             - measure.final_value(plain["time"], plain["v(out)"], end))
    assert shift == pytest.approx(gain * 1e-3, rel=1e-3)


# RECOVERY CASES
DECK_TEXT = """title
.param twake0=100n tsleep1=3u
.param drift_high={vdd}
tran 0.2n 42.9u 0 2n
"""


def test_deck_parameters_are_changed_in_place():
    text = model_bench.with_parameters(DECK_TEXT, {"tsleep1": "1.5u", "drift_high": "{vdd-0.3}"}, "10u")
    assert ".param twake0=100n tsleep1=1.5u\n" in text
    assert ".param drift_high={vdd-0.3}\n" in text
    assert "tran 0.2n 10u 0 2n\n" in text


@pytest.mark.parametrize("changes", [{"twake": "1u"}, {"wake0": "1u"}])
def test_deck_parameter_change_needs_the_exact_name(changes):
    with pytest.raises(measure.MeasureError, match="not once"):
        model_bench.with_parameters(DECK_TEXT, changes, "10u")


def test_recovery_cases_drift_part_way_and_precharge_longer(tmp_path):
    with open(model_bench.WAKE_DECK) as handle:
        text = model_bench.with_parameters(handle.read(), model_bench.RECOVERY_CHANGES, model_bench.RECOVERY_STOP)
    deck = model_deck.stimulus(text, 1.8)
    model_bench.write_stimulus(str(tmp_path), deck["events"])
    model_bench.icarus(str(tmp_path), {**PARAMETERS, **model_bench.testbench_parameters(deck), "vdd_v": 1.8}, "model",
                       ["model.txt"])
    run = measure.read_wrdata(str(tmp_path / "model.txt"), wake_post.COLUMNS)
    cases = model_bench.recovery_times(str(tmp_path / "model.txt"))
    for drift, level in (("low", 0.3), ("high", 1.5)):
        assert measure.value_at(run["time"], run["v(out)"], cases[drift]["release"] - 1e-9) == pytest.approx(level)
        assert cases[drift]["pre"] == pytest.approx(150e-9, abs=1e-9)
        assert 0 < cases[drift]["recovery"] < cases[drift]["ready"]


def test_level_figures_take_the_worse_wake_with_its_sign():
    transistors = {"low": {"final": 1.3000}, "high": {"final": 1.3000}}
    for order in (("low", "high"), ("high", "low")):
        model = {drift: {"final": level} for drift, level in zip(order, (1.3004, 1.2993))}
        figures = model_bench.level_figures(model, transistors)
        assert figures["level_error_mv"] == pytest.approx(-0.7, abs=1e-9)
        assert figures[f"level_error_{order[0]}_mv"] == pytest.approx(0.4, abs=1e-9)


def test_level_figures_need_the_same_wakes():
    with pytest.raises(measure.MeasureError):
        model_bench.level_figures({"low": {"final": 1.3}}, {"low": {"final": 1.3}, "high": {"final": 1.3}})


def write_stage_offset(path, offset, tau=40e-9):
    time = np.linspace(0, 7.1e-6, 7101)
    phi1e = np.where(time < 3e-6, 1.8, 0.0)
    phi2 = np.where(time < 3.02e-6, 0.0, 1.8)
    elapsed = np.clip(time - 3.02e-6, 0, None)
    out = 0.9 + offset + 0.2 * np.exp(-elapsed / tau) * (time >= 3.02e-6)
    write_columns(path, ["time", "v(out)", "v(vcm)", "v(phi1e)", "v(phi2)"],
                  [time, out, np.full(time.shape, 0.9), phi1e, phi2])


def test_stage_offset_is_out_less_vcm_at_the_end(tmp_path):
    write_stage_offset(tmp_path / "stage_offset.txt", -5.7e-3)
    assert model_bench.stage_offset_figures(str(tmp_path))["stage_out_v"] == pytest.approx(-5.7e-3, abs=1e-9)


def test_stage_offset_fails_when_out_has_not_settled(tmp_path):
    write_stage_offset(tmp_path / "stage_offset.txt", -5.7e-3, tau=1e-6)
    with pytest.raises(measure.MeasureError, match="not settled"):
        model_bench.stage_offset_figures(str(tmp_path))


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_stage_offset_fails_on_a_bad_file(tmp_path, damage):
    path = tmp_path / "stage_offset.txt"
    if damage == "garbled":
        write_stage_offset(path, -5.7e-3)
        lines = path.read_text().splitlines()
        lines[5000] = lines[5000].replace("e-", "x-", 1)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        model_bench.stage_offset_figures(str(tmp_path))


# The start-up wake, then two wakes from 0.3 V and 1.5 V whose out settles exponentially after
# pd's fall, with pre falling 150 ns and ready rising 460 ns after it.
RELEASES = (0.2e-6, 4.5e-6, 9e-6)
SLEEPS = (1.5e-6, 6e-6)
RECOVERY_TAU = 20e-9


def write_recovery(path, taus=(RECOVERY_TAU, RECOVERY_TAU)):
    time = np.linspace(0, 10.2e-6, 20401)
    pd = np.full(time.shape, 1.8)
    pre = np.full(time.shape, 1.8)
    ready = np.zeros(time.shape)
    out = np.full(time.shape, 0.9)
    for release, sleep in zip(RELEASES, SLEEPS + (time[-1] + 1,)):
        awake = (time >= release) & (time < sleep)
        pd[awake] = 0.0
        pre[awake & (time >= release + 150e-9)] = 0.0
        ready[awake & (time >= release + 460e-9)] = 1.8
    for release, level, tau in zip(RELEASES[1:], (0.3, 1.5), taus):
        out[(time >= release - 1e-6) & (time < release)] = level
        after = time >= release
        out[after] = 0.9 + (level - 0.9) * np.exp(-(time[after] - release) / tau)
    write_columns(path, ["time"] + wake_post.COLUMNS, [time, out, pd, pre, ready, np.zeros(time.shape)])


def test_recovery_times_of_a_known_wake(tmp_path):
    write_recovery(tmp_path / "wake.txt")
    cases = model_bench.recovery_times(str(tmp_path / "wake.txt"))
    assert sorted(cases) == sorted(wake_post.DRIFTS)
    for drift, release, step in (("low", RELEASES[1], 0.6), ("high", RELEASES[2], 0.6)):
        assert cases[drift]["release"] == pytest.approx(release, abs=1e-9)
        assert cases[drift]["pre"] == pytest.approx(150e-9, abs=1e-9)
        assert cases[drift]["ready"] == pytest.approx(460e-9, abs=1e-9)
        expected = RECOVERY_TAU * math.log(step / measure.SETTLE_BAND)
        assert cases[drift]["recovery"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("slower", ["low", "high"])
def test_recovery_figures_take_the_worse_case_with_its_sign(tmp_path, slower):
    (tmp_path / "model").mkdir()
    (tmp_path / "transistors").mkdir()
    taus = tuple(1.5 * RECOVERY_TAU if drift == slower else 0.9 * RECOVERY_TAU for drift in wake_post.DRIFTS)
    write_recovery(tmp_path / "model" / "wake.txt", taus)
    write_recovery(tmp_path / "transistors" / "wake.txt")
    figures = model_bench.recovery_figures(str(tmp_path / "model" / "wake.txt"),
                                           str(tmp_path / "transistors" / "wake.txt"))
    assert figures["recovery_error_pct"] == pytest.approx(50.0, abs=0.5)
    faster = "high" if slower == "low" else "low"
    assert figures[f"recovery_error_{faster}_pct"] == pytest.approx(-10.0, abs=0.5)


def test_recovery_cases_need_every_wake(tmp_path):
    write_recovery(tmp_path / "wake.txt")
    run = measure.read_wrdata(str(tmp_path / "wake.txt"), wake_post.COLUMNS)
    keep = run["time"] < 8e-6
    write_columns(tmp_path / "short.txt", ["time"] + wake_post.COLUMNS,
                  [run["time"][keep]] + [run[name][keep] for name in wake_post.COLUMNS])
    with pytest.raises(measure.MeasureError, match="power-down releases"):
        model_bench.recovery_times(str(tmp_path / "short.txt"))


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_recovery_cases_fail_on_a_bad_file(tmp_path, damage):
    path = tmp_path / "wake.txt"
    if damage == "garbled":
        write_recovery(path)
        lines = path.read_text().splitlines()
        lines[9000] = " ".join(lines[9000].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        model_bench.recovery_times(str(path))


def test_recovery_sequences_must_match(tmp_path):
    write_recovery(tmp_path / "wake.txt")
    cases = model_bench.recovery_times(str(tmp_path / "wake.txt"))
    shifted = {drift: {**case, "pre": case["pre"] + 10e-9} for drift, case in cases.items()}
    with pytest.raises(measure.MeasureError, match="pre"):
        model_bench.same_sequence(shifted, cases)
