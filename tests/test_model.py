import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

import measure  # noqa: E402
import model_bench  # noqa: E402
import model_deck  # noqa: E402
import model_extract  # noqa: E402
import wake_post  # noqa: E402

SLEW = 8e6    # V/s
TAU = 10e-9   # s
STEP = 0.4    # V


def slewed_step(time, start, initial, step, slew=SLEW, tau=TAU):
    """A step that slews until it is slew * tau from its end, and then settles exponentially."""
    ramp_end = (abs(step) - slew * tau) / slew
    direction = math.copysign(1.0, step)
    elapsed = np.clip(time - start, 0, None)
    ramp = initial + direction * slew * np.minimum(elapsed, ramp_end)
    tail = initial + step - direction * slew * tau * np.exp(-(elapsed - ramp_end) / tau)
    return np.where(elapsed < ramp_end, ramp, tail)


def write_columns(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_complex(path, frequency, columns):
    names, values = ["frequency"], [frequency]
    for name, value in columns.items():
        names += [name, name]
        values += [np.real(value), np.imag(value)]
    write_columns(path, names, values)


def single_pole(frequency, dc_gain, bandwidth, second_pole=1e9):
    corner = bandwidth / dc_gain
    return dc_gain / ((1 + 1j * frequency / corner) * (1 + 1j * frequency / second_pole))


# SLEW RATE
@pytest.mark.parametrize("step", [STEP, -STEP])
def test_slew_rate_of_a_slewed_step(step):
    time = np.linspace(0, 1e-6, 100001)
    signal = slewed_step(time, 100e-9, 0.9, step)
    measured = model_extract.slew_rate(time, signal, 100e-9, time[-1], rising=step > 0)
    assert measured == pytest.approx(SLEW, rel=0.02)


def test_slew_rate_tells_a_slow_step_from_a_fast_one():
    time = np.linspace(0, 2e-6, 200001)
    fast = model_extract.slew_rate(time, slewed_step(time, 100e-9, 0.9, STEP), 100e-9, time[-1], rising=True)
    slow = model_extract.slew_rate(time, slewed_step(time, 100e-9, 0.9, STEP, slew=SLEW / 2), 100e-9, time[-1],
                                   rising=True)
    assert fast / slow == pytest.approx(2, rel=0.02)


@pytest.mark.parametrize("step,rising", [(STEP, False), (-STEP, True)])
def test_slew_rate_refuses_an_edge_of_the_wrong_direction(step, rising):
    time = np.linspace(0, 1e-6, 10001)
    with pytest.raises(measure.MeasureError):
        model_extract.slew_rate(time, slewed_step(time, 100e-9, 0.9, step), 100e-9, time[-1], rising=rising)


def test_slew_rate_refuses_a_flat_signal():
    time = np.linspace(0, 1e-6, 10001)
    with pytest.raises(measure.MeasureError):
        model_extract.slew_rate(time, np.full_like(time, 0.9), 100e-9, time[-1], rising=True)


# OPEN LOOP
def test_open_loop_gain_and_bandwidth():
    frequency = np.logspace(0, 9, 181)
    dc_gain, bandwidth = model_extract.open_loop(frequency, single_pole(frequency, 15000, 16e6))
    assert dc_gain == pytest.approx(15000, rel=1e-3)
    assert bandwidth == pytest.approx(16e6, rel=0.02)


def test_open_loop_without_a_corner_fails():
    frequency = np.logspace(0, 3, 61)
    with pytest.raises(measure.MeasureError):
        model_extract.open_loop(frequency, single_pole(frequency, 15000, 16e6))


def test_open_loop_that_is_not_flat_fails():
    frequency = np.logspace(4, 9, 101)
    with pytest.raises(measure.MeasureError):
        model_extract.open_loop(frequency, single_pole(frequency, 15000, 16e6))


def test_capacitance_from_current_and_voltage():
    frequency = np.logspace(5, 7, 21)
    voltage = np.full(frequency.shape, -1.0 + 0j)
    current = 2j * np.pi * frequency * 350e-15 * voltage
    assert model_extract.capacitance(frequency, current, voltage, 1e6) == pytest.approx(350e-15, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        model_extract.capacitance(frequency, -current, voltage, 1e6)


# BIAS
def test_bias_time_is_the_slowest_line():
    time = np.linspace(0, 3e-6, 30001)
    start = 1e-6
    after = np.clip(time - start, 0, None)
    fast = np.where(time < start, 0.66, 0.70 - 0.04 * np.exp(-after / 10e-9))
    slow = np.where(time < start, 0.68, 0.64 + 0.04 * np.exp(-after / 40e-9))
    expected = 40e-9 * math.log(0.04 / (0.01 * 0.64))
    assert model_extract.bias_time(time, [fast, slow], start, time[-1]) == pytest.approx(expected, rel=0.01)
    assert model_extract.bias_time(time, [slow, fast], start, time[-1]) == pytest.approx(expected, rel=0.01)


# BLOCK RUN FILES
def test_step_figures(tmp_path):
    time = np.linspace(0, 5e-6, 50001)
    inp = np.where((time >= 3e-6) & (time < 4e-6), 1.3, 0.9)
    out = np.where(time < 4e-6, slewed_step(time, 3e-6, 0.9, STEP), slewed_step(time, 4e-6, 1.3, -STEP))
    out = out + 0.5e-3
    write_columns(tmp_path / "opamp_step.txt", ["time", "v(inp)", "v(out)"], [time, inp, out])
    figures = model_bench.step_figures(str(tmp_path))
    assert figures["vos_v"] == pytest.approx(0.5e-3, rel=1e-3)
    assert figures["slew_v_per_s"] == pytest.approx(SLEW, rel=0.02)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_step_figures_fail_on_a_bad_file(tmp_path, damage):
    time = np.linspace(0, 5e-6, 5001)
    inp = np.where((time >= 3e-6) & (time < 4e-6), 1.3, 0.9)
    if damage == "missing":
        write_columns(tmp_path / "opamp_step.txt", ["time", "v(inp)"], [time, inp])
    else:
        write_columns(tmp_path / "opamp_step.txt", ["time", "v(inp)", "v(out)"], [time, inp, inp])
        text = (tmp_path / "opamp_step.txt").read_text().replace("1.300000000000e+00", "1.3O0", 1)
        (tmp_path / "opamp_step.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        model_bench.step_figures(str(tmp_path))


def test_open_loop_figures(tmp_path):
    frequency = np.logspace(0, 9, 181)
    for state, dc_gain, bandwidth in (("run", 15000, 16e6), ("pre", 16, 3e6)):
        write_columns(tmp_path / f"opamp_{state}_op.txt", ["vdda", "v(inp)", "v(out)"], [[1.8], [0.9], [0.899]])
        inn = np.full(frequency.shape, -1.0 + 0j)
        write_complex(tmp_path / f"opamp_{state}_ac.txt", frequency, {
            "v(inp)": np.zeros_like(inn), "v(inn)": inn, "v(out)": single_pole(frequency, dc_gain, bandwidth),
            "i(vac)": 2j * np.pi * frequency * 350e-15 * inn})
    figures = model_bench.open_loop_figures(str(tmp_path))
    assert figures["a0"] == pytest.approx(15000, rel=1e-3)
    assert figures["gb_hz"] == pytest.approx(16e6, rel=0.02)
    assert figures["a_pre"] == pytest.approx(16, rel=1e-3)
    assert figures["cin_opamp_pf"] == pytest.approx(0.35, rel=1e-3)


def test_open_loop_figures_fail_off_the_operating_point(tmp_path):
    test_open_loop_figures(tmp_path)
    write_columns(tmp_path / "opamp_pre_op.txt", ["vdda", "v(inp)", "v(out)"], [[1.8], [0.9], [1.35]])
    with pytest.raises(measure.MeasureError):
        model_bench.open_loop_figures(str(tmp_path))


def test_capacitor_figures(tmp_path):
    frequency = np.logspace(5, 7, 21)
    omega = 2j * np.pi * frequency
    write_complex(tmp_path / "capacitors.txt", frequency,
                  {"i(vsum)": -omega * 5.1e-12, "i(vcm)": omega * 4e-12, "i(vout)": omega * 1e-12})
    figures = model_bench.capacitor_figures(str(tmp_path))
    assert figures["cs_pf"] == pytest.approx(4.0, rel=1e-6)
    assert figures["cf_pf"] == pytest.approx(1.0, rel=1e-6)
    assert figures["csum_pf"] == pytest.approx(0.1, rel=1e-3)


def test_capacitor_figures_fail_without_a_column(tmp_path):
    frequency = np.logspace(5, 7, 21)
    write_complex(tmp_path / "capacitors.txt", frequency, {"i(vsum)": frequency * 0j, "i(vcm)": frequency * 0j})
    with pytest.raises(measure.MeasureError):
        model_bench.capacitor_figures(str(tmp_path))


# WAKE DECK
DECK = """frostamp wake: a short case
.param twake0=100n tsleep1=3u twake1=13u tsleep2=23u twake2=33u tstop=42.9u
.param tclk=20n tedge=0.5n tlead=100n tlag=200n tdrift_on=1u tdrift_off=9u
.param drift_low=0 drift_high={vdd}
Vdda vdda 0 {vdd}
Vcm vcms 0 0.9
Vin vins 0 1.0
Vclk clk_free 0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vclken clken 0 PWL(0 {vdd}
+ {tsleep1+tlag} {vdd} {tsleep1+tlag+1n} 0 {twake1-tlead} 0 {twake1-tlead+1n} {vdd}
+ {tsleep2+tlag} {vdd} {tsleep2+tlag+1n} 0 {twake2-tlead} 0 {twake2-tlead+1n} {vdd})
Vrst rst_n 0 PWL(0 0 50n 0 {50n+tedge} {vdd})
Vwake wake 0 PWL(0 0 {twake0} 0 {twake0+tedge} {vdd}
+ {tsleep1} {vdd} {tsleep1+tedge} 0 {twake1} 0 {twake1+tedge} {vdd}
+ {tsleep2} {vdd} {tsleep2+tedge} 0 {twake2} 0 {twake2+tedge} {vdd})
* the pull lets go before each wake
Vdriftn driftn 0 PWL(0 {drift_low} {tsleep2} {drift_low} {tsleep2+1n} {drift_high})
Vdriftctl driftctl 0 PWL(0 0
+ {tsleep1+tdrift_on} 0 {tsleep1+tdrift_on+1n} 1 {tsleep1+tdrift_off} 1 {tsleep1+tdrift_off+1n} 0
+ {tsleep2+tdrift_on} 0 {tsleep2+tdrift_on+1n} 1 {tsleep2+tdrift_off} 1 {tsleep2+tdrift_off+1n} 0)
xdut vdda vssa vin vcm out phi1 phi1e phi2 pd pre frostamp
.include "$ROOT/design/frostamp.spice"
.control
tran 0.2n {tstop} 0 2n
wrdata wake.txt v(out) v(pd) v(pre) v(ready) v(phi2)
.endc
.end
"""


def test_stimulus_from_the_deck():
    deck = model_deck.stimulus(DECK, 1.8)
    assert deck["clock_ns"] == pytest.approx(20)
    assert deck["clock_start_ns"] == pytest.approx(10.25)
    assert deck["stop_ns"] == pytest.approx(42900)
    assert (deck["vin_v"], deck["vcm_v"]) == pytest.approx((1.0, 0.9))
    events = [(round(when, 2), signal, round(value, 3)) for when, signal, value in deck["events"]]
    assert events == [(0.0, "clken", 1.0), (0.0, "rst_n", 0.0), (0.0, "wake", 0.0), (50.25, "rst_n", 1.0),
                      (100.25, "wake", 1.0), (3000.25, "wake", 0.0), (3200.5, "clken", 0.0), (4000.5, "drift", 0.0),
                      (12000.5, "release", 0.0), (12900.5, "clken", 1.0), (13000.25, "wake", 1.0),
                      (23000.25, "wake", 0.0), (23200.5, "clken", 0.0), (24000.5, "drift", 1.8),
                      (32000.5, "release", 0.0), (32900.5, "clken", 1.0), (33000.25, "wake", 1.0),
                      (42900.0, "stop", 0.0)]


def test_stimulus_drifts_to_the_level_of_its_source():
    deck = model_deck.stimulus(DECK, 1.62)
    assert [value for _, signal, value in deck["events"] if signal == "drift"] == pytest.approx([0.0, 1.62])


@pytest.mark.parametrize("damage", [("Vwake wake 0", "Vwake wakeup 0"), ("{tsleep1+tlag}", "{tsleep1+tlog}"),
                                    ("Vclk clk_free 0 PULSE", "Vclk clk_free 0 PWL")])
def test_stimulus_fails_on_a_deck_it_cannot_read(damage):
    with pytest.raises(measure.MeasureError):
        model_deck.stimulus(DECK.replace(*damage), 1.8)


def test_spice_expressions():
    names = {"vdd": 1.8, "tclk": 20e-9, "tsleep1": 3e-6}
    assert model_deck.evaluate("22.78u", names) == pytest.approx(22.78e-6)
    assert model_deck.evaluate("1meg", names) == pytest.approx(1e6)
    assert model_deck.evaluate("{tclk/2-0.5n}", names) == pytest.approx(9.5e-9)
    assert model_deck.evaluate("{tsleep1+1n}", names) == pytest.approx(3.001e-6)


def test_deck_keeps_its_title_and_gets_the_corner(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    lines = model_bench.build_deck(DECK, "/run/header.spice", "/run/cells.spice", {"tpre": 2e-7}).splitlines()
    assert lines[:4] == ["frostamp wake: a short case", '.include "/run/header.spice"', '.include "/run/cells.spice"',
                         ".param tpre=2e-07"]
    # the cells come from the listed netlist alone
    assert not any("/design/" in line for line in lines)
    assert model_bench.written(DECK) == ["wake.txt"]


# WAKE TIMES
def wake_record(path, out_before, switch_after):
    """A start-up wake and two measured wakes, at 3 us and 14 us, each with two conversions."""
    time = np.linspace(0, 24e-6, 24001)
    awake = [(0.1e-6, 2e-6), (3e-6, 13e-6), (14e-6, 25e-6)]
    conversions = [(release + 530e-9 + offset, release + 4.53e-6 + offset) for release in (3e-6, 14e-6)
                   for offset in (0, 5e-6)]
    out = np.full_like(time, 1.3)
    for release in (3e-6, 14e-6):
        out[(time >= release) & (time < release + switch_after)] = out_before
    write_columns(path, ["time"] + wake_post.COLUMNS,
                  [time, out, 1.8 - pulse(time, awake), 1.8 - pulse(time, [(a + 200e-9, b) for a, b in awake]),
                   pulse(time, [(a + 500e-9, b) for a, b in awake]), pulse(time, conversions)])


def pulse(time, intervals):
    level = np.zeros_like(time)
    for start, stop in intervals:
        level[(time >= start) & (time < stop)] = 1.8
    return level


def test_wake_time_of_both_wakes(tmp_path):
    wake_record(tmp_path / "wake.txt", 1.31, 1.5e-6)
    wakes, unsettled = model_bench.wake_times(str(tmp_path / "wake.txt"))
    assert unsettled == []
    assert [wakes[drift]["release"] for drift in wake_post.DRIFTS] == pytest.approx([3e-6, 14e-6], abs=1e-9)
    assert [wakes[drift]["wake"] for drift in wake_post.DRIFTS] == pytest.approx([1.5e-6, 1.5e-6], abs=2e-9)
    assert [wakes[drift]["pre"] for drift in wake_post.DRIFTS] == pytest.approx([200e-9, 200e-9], abs=2e-9)
    assert [wakes[drift]["ready"] for drift in wake_post.DRIFTS] == pytest.approx([500e-9, 500e-9], abs=2e-9)


def test_wake_that_never_settles_is_named(tmp_path):
    wake_record(tmp_path / "wake.txt", 1.31, 5e-6)
    _, unsettled = model_bench.wake_times(str(tmp_path / "wake.txt"))
    assert unsettled == list(wake_post.DRIFTS)


def test_wake_time_needs_its_columns(tmp_path):
    wake_record(tmp_path / "wake.txt", 1.31, 1.5e-6)
    text = (tmp_path / "wake.txt").read_text().replace("v(phi2)", "v(phi1)", 1)
    (tmp_path / "wake.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        model_bench.wake_times(str(tmp_path / "wake.txt"))


def wake(wake_time, release=13e-6, pre=200e-9, ready=700e-9):
    return {"low": {"release": release, "pre": pre, "ready": ready, "wake": wake_time}}


@pytest.mark.parametrize("model,transistors,expected", [(1.1e-6, 1.0e-6, 10.0), (0.9e-6, 1.0e-6, 10.0)])
def test_comparison_is_relative_to_the_transistors(model, transistors, expected):
    error = model_bench.compare(wake(model), wake(transistors, release=13e-6 + 1e-9))
    assert error["low"] == pytest.approx(expected)


@pytest.mark.parametrize("change", [{"release": 13.1e-6}, {"pre": 100e-9}, {"ready": 460e-9}])
def test_comparison_needs_the_same_sequence(change):
    with pytest.raises(measure.MeasureError):
        model_bench.compare(wake(1e-6), wake(1e-6, **change))


# MODEL IN ICARUS
PARAMETERS = {"gb_hz": 16e6, "slew_v_per_s": 2e6, "a0": 15000.0, "a_pre": 16.0, "vos_v": 1e-3, "t_bias_ns": 10.0,
              "cs_pf": 4.0, "cf_pf": 1.0, "cin_pf": 0.5}


def model_run(folder, **changes):
    deck = model_deck.stimulus(DECK, 1.8)
    model_bench.write_stimulus(str(folder), deck["events"])
    report = model_bench.icarus(str(folder), {**PARAMETERS, **model_bench.testbench_parameters(deck), "vdd_v": 1.8,
                                              **changes}, "model", ["model.txt"])
    return report, measure.read_wrdata(os.path.join(folder, "model.txt"), wake_post.COLUMNS)


def expected_target(a, vos=PARAMETERS["vos_v"]):
    beta = PARAMETERS["cf_pf"] / (PARAMETERS["cf_pf"] + PARAMETERS["cs_pf"] + PARAMETERS["cin_pf"])
    gain = PARAMETERS["cs_pf"] / PARAMETERS["cf_pf"]
    deviation = vos + gain * (1.0 - 0.9)
    return 0.9 + deviation / (1 + 1 / (a * beta)), beta


@pytest.mark.parametrize("slew", [5e6, 1e9])
def test_model_wake_follows_slew_and_time_constant(tmp_path, slew):
    report, run = model_run(tmp_path, slew_v_per_s=slew)
    target, beta = expected_target(PARAMETERS["a0"])
    tau = 1 / (2 * math.pi * beta * PARAMETERS["gb_hz"])
    step = target - (0.9 + PARAMETERS["vos_v"])
    if step > slew * tau:
        settling = (step - slew * tau) / slew + tau * math.log(slew * tau / measure.SETTLE_BAND)
    else:
        settling = tau * math.log(step / measure.SETTLE_BAND)
    starts = measure.edges(run["time"], run["v(phi2)"], rising=True)
    wakes, _ = model_bench.wake_times(str(tmp_path / "model.txt"))
    assert [wakes[drift]["release"] * 1e9 for drift in wake_post.DRIFTS] == pytest.approx(report["pd_fall_ns"][1:],
                                                                                           abs=1)
    for times in wakes.values():
        start = starts[starts > times["release"]][0]
        assert times["wake"] == pytest.approx(start - times["release"] + settling, rel=0.01)
    assert report["sample_v"][0] == pytest.approx(target, abs=0.05e-3)


def test_model_holds_the_precharge_gain_until_the_bias_is_up(tmp_path):
    _, run = model_run(tmp_path, t_bias_ns=50000.0, vos_pre_v=-20e-3)
    target, _ = expected_target(PARAMETERS["a_pre"], vos=-20e-3)
    end = measure.edges(run["time"], run["v(phi2)"], rising=False)[-1]
    assert measure.final_value(run["time"], run["v(out)"], end) == pytest.approx(target, abs=0.1e-3)


def test_model_holds_its_output_in_power_down(tmp_path):
    _, run = model_run(tmp_path)
    time, out = run["time"], run["v(out)"]
    assert out[(time > 4.5e-6) & (time < 12e-6)] == pytest.approx(0.0, abs=1e-12)
    assert measure.value_at(time, out, 12.9e-6) == pytest.approx(0.0, abs=1e-12)
    assert out[(time > 24.5e-6) & (time < 32e-6)] == pytest.approx(1.8, abs=1e-12)
