import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

import measure  # noqa: E402
import noise_post  # noqa: E402
import settle_post  # noqa: E402
import wake_post  # noqa: E402

TAU = 50e-9
BAND = measure.SETTLE_BAND


def exponential(start, initial, final, tau=TAU):
    def value(time):
        return np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return value


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names[1:]) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def pulse(time, high_intervals):
    level = np.zeros_like(time)
    for start, stop in high_intervals:
        level[(time >= start) & (time < stop)] = 1.8
    return level


# SETTLING
@pytest.mark.parametrize("initial,final", [(0.9, 1.3), (0.9, 0.5)])
def test_settle_time_of_exponential(initial, final):
    time = np.linspace(0, 2e-6, 200001)
    signal = exponential(100e-9, initial, final)(time)
    expected = TAU * math.log(abs(final - initial) / BAND)
    measured = measure.settle_time(time, signal, 100e-9, 2e-6, final)
    assert measured == pytest.approx(expected, rel=2e-3)


def test_settle_time_counts_a_late_excursion():
    time = np.linspace(0, 2e-6, 20001)
    signal = np.full_like(time, 1.3)
    signal[(time > 1.2e-6) & (time < 1.25e-6)] = 1.31
    measured = measure.settle_time(time, signal, 0.2e-6, 2e-6, 1.3)
    assert measured == pytest.approx(1.05e-6, abs=1e-9)


def test_unsettled_signal_gives_whole_window():
    time = np.linspace(0, 1e-6, 1001)
    signal = exponential(0, 0.9, 1.3, tau=1e-6)(time)
    assert measure.settle_time(time, signal, 0, 1e-6, 1.3) == pytest.approx(1e-6)


def test_final_value_is_window_mean():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.final_value(time, time * 1e6, 1e-6) == pytest.approx(0.95, rel=1e-6)


def test_edges_distinguish_rising_and_falling():
    time = np.linspace(0, 10e-6, 10001)
    level = pulse(time, [(2e-6, 5e-6)])
    assert measure.edges(time, level, rising=True) == pytest.approx([2e-6], abs=2e-9)
    assert measure.edges(time, level, rising=False) == pytest.approx([5e-6], abs=2e-9)


@pytest.mark.parametrize("values", [[3.0, 7.0], [7.0, 3.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, key=lambda value: value) == 7.0


# FILES
def test_missing_column_fails(tmp_path):
    path = tmp_path / "run.txt"
    write(path, {"time": [0.0, 1.0], "v(out)": [0.0, 1.0]})
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(out)", "v(pd)"])


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(out)\n0 0.1\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(out)"])


def test_short_row_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(out)\n0 0.1\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(out)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(out)"])


# SETTLE BENCH
def settle_run(gain_rise, gain_fall, tau_rise, tau_fall, offset=0.0, levels=None):
    """Three conversions: 0.8 V to 0.5 V, 1.0 V to 1.3 V, 0.8 V to 0.5 V, with the output moved
    by the gain times an input-referred offset, or at the final levels given."""
    time = np.linspace(0, 16e-6, 160001)
    amplify = [(2e-6, 6e-6), (7e-6, 11e-6), (12e-6, 16e-6 - 1e-8)]
    sample = [(0, 1.99e-6), (6.01e-6, 6.99e-6), (11.01e-6, 11.99e-6)]
    vin = np.where(time < 6.01e-6, 0.8, np.where(time < 11.01e-6, 1.0, 0.8))
    low, high = 0.5 + 4.0 * offset, 0.5 + 4.0 * offset + 0.2 * gain_rise
    low_again = high - 0.2 * gain_fall
    if levels:
        low, high, low_again = levels
    out = np.full_like(time, 0.9)
    for (start, stop), level, tau in zip(amplify, (low, high, low_again), (TAU, tau_rise, tau_fall)):
        span = (time >= start) & (time < stop)
        out[span] = level + (0.9 - level) * np.exp(-(time[span] - start) / tau)
    return {"time": time, "v(out)": out, "v(vin)": vin, "v(vcm)": np.full_like(time, 0.9),
            "v(phi1e)": pulse(time, sample), "v(phi2)": pulse(time, amplify)}


@pytest.mark.parametrize("tau_rise,tau_fall", [(40e-9, 80e-9), (80e-9, 40e-9)])
def test_settle_bench_reports_worse_step(tau_rise, tau_fall):
    figures = settle_post.measure(settle_run(4.0, 4.0, tau_rise, tau_fall))
    assert figures["settle_ns"] == pytest.approx(80 * math.log(0.4 / BAND), rel=1e-2)
    assert figures["gain"] == pytest.approx(4.0, abs=1e-3)


@pytest.mark.parametrize("gain_rise,gain_fall", [(3.95, 4.01), (4.01, 3.95)])
def test_settle_bench_reports_worse_gain(gain_rise, gain_fall):
    figures = settle_post.measure(settle_run(gain_rise, gain_fall, TAU, TAU))
    assert figures["gain"] == pytest.approx(3.95, abs=1e-3)


@pytest.mark.parametrize("offset", [1.5e-3, -0.7e-3])
def test_settle_bench_stage_offset(offset):
    figures = settle_post.measure(settle_run(4.0, 4.0, TAU, TAU, offset))
    assert figures["vos_stage_mv"] == pytest.approx(offset * 1e3, abs=2e-3)
    assert figures["vos_stage_abs_mv"] == pytest.approx(abs(offset) * 1e3, abs=2e-3)


def test_settle_bench_stage_offset_with_gain_error():
    # 4 mV at the output on a gain of 3.9 is 1.026 mV at the input, not 1 mV
    low, high = 0.9 - 3.9 * 0.1 + 4e-3, 0.9 + 3.9 * 0.1 + 4e-3
    figures = settle_post.measure(settle_run(3.9, 3.9, TAU, TAU, levels=(low, high, low)))
    assert figures["vos_stage_mv"] == pytest.approx(4.0 / 3.9, abs=2e-3)


def test_settle_bench_needs_vcm():
    run = settle_run(4.0, 4.0, TAU, TAU)
    del run["v(vcm)"]
    with pytest.raises(KeyError):
        settle_post.measure(run)


def test_settle_bench_gain_sign():
    figures = settle_post.measure(settle_run(-4.0, -4.0, TAU, TAU))
    assert figures["gain"] == pytest.approx(-4.0, abs=1e-3)


# WAKE BENCH
STARTUP, WAKES, STOP = 0.1e-6, (3e-6, 14e-6), 24e-6
PRE_DELAY, READY_DELAY, PHASE_DELAY = 200e-9, 500e-9, 530e-9
OPEN_LEAD = 20e-9                  # phi1e falls this long before phi2 rises
SUM_STEP, SUM_TAU = 50e-3, 40e-9   # sum's error at the release and its recovery


def wake_run(final, tau, pre_delay=PRE_DELAY, ready_delay=READY_DELAY, tau_second=None, ready_second=None,
             sum_taus=(SUM_TAU,) * 3):
    """Start-up wake, then two sleeps, each ended by a wake with two conversions."""
    taus = [tau, tau, tau if tau_second is None else tau_second, tau_second or tau]
    ready_delays = [ready_delay, ready_delay, ready_delay if ready_second is None else ready_second]
    time = np.linspace(0, STOP, 240001)
    awake = [(STARTUP, 2e-6), (WAKES[0], 13e-6), (WAKES[1], STOP + 1e-9)]
    amplify = [(release + PHASE_DELAY + offset, release + PHASE_DELAY + offset + 4e-6)
               for release in WAKES for offset in (0, 5e-6)]
    out = np.full_like(time, 0.9)
    for (start, stop), time_constant in zip(amplify, taus):
        span = (time >= start) & (time < stop)
        out[span] = final + (0.9 - final) * np.exp(-(time[span] - start) / time_constant)
    node = np.full_like(time, 0.9)
    for (start, stop), time_constant in zip(awake, sum_taus):
        span = (time >= start) & (time < stop)
        node[span] = 0.9 + SUM_STEP * np.exp(-(time[span] - start) / time_constant)
    return {"time": time, "v(out)": out, "v(xdut.sum)": node,
            "v(phi1e)": 1.8 - pulse(time, [(start - OPEN_LEAD, stop) for start, stop in amplify]),
            "v(pd)": 1.8 - pulse(time, awake),
            "v(pre)": 1.8 - pulse(time, [(start + pre_delay, stop) for start, stop in awake]),
            "v(ready)": pulse(time, [(start + delay, stop) for (start, stop), delay in zip(awake, ready_delays)]),
            "v(phi2)": pulse(time, amplify)}


def test_wake_time_from_release():
    figures = wake_post.measure(wake_run(1.3, TAU))
    for drift in wake_post.DRIFTS:
        assert figures[f"final_{drift}_v"] == pytest.approx(1.3, abs=1e-6)
        assert figures[f"wake_{drift}_ns"] == pytest.approx(530 + 50 * math.log(0.4 / BAND), rel=1e-2)
    assert figures["ready_ns"] == pytest.approx(500, abs=0.5)
    assert figures["pre_low_ns"] == pytest.approx(200, abs=0.5)


def test_wake_reset_margin():
    figures = wake_post.measure(wake_run(1.3, TAU))
    recovery = SUM_TAU * math.log(SUM_STEP / wake_post.RESET_BAND)
    for drift in wake_post.DRIFTS:
        assert figures[f"sum_recovery_{drift}_ns"] == pytest.approx(recovery * 1e9, rel=1e-2)
        assert figures[f"reset_margin_{drift}_ns"] == pytest.approx((PHASE_DELAY - OPEN_LEAD - recovery) * 1e9,
                                                                    rel=1e-2)


@pytest.mark.parametrize("sum_taus", [(40e-9, 40e-9, 60e-9), (40e-9, 60e-9, 40e-9)])
def test_wake_reset_margin_is_the_smaller(sum_taus):
    figures = wake_post.measure(wake_run(1.3, TAU, sum_taus=sum_taus))
    # the band is taken about sum's value at the fall, which the slower wake has not yet reached
    fall = PHASE_DELAY - OPEN_LEAD
    recovery = -60e-9 * math.log(wake_post.RESET_BAND / SUM_STEP + math.exp(-fall / 60e-9))
    assert figures["reset_margin_ns"] == pytest.approx((fall - recovery) * 1e9, rel=1e-2)


def test_wake_reset_margin_needs_sum():
    run = wake_run(1.3, TAU)
    del run["v(xdut.sum)"]
    with pytest.raises(KeyError):
        wake_post.measure(run)


@pytest.mark.parametrize("tau_first,tau_second", [(40e-9, 80e-9), (80e-9, 40e-9)])
def test_wake_reports_the_slower_wake(tau_first, tau_second):
    figures = wake_post.measure(wake_run(1.3, tau_first, tau_second=tau_second))
    assert figures["wake_ns"] == pytest.approx(530 + 80 * math.log(0.4 / BAND), rel=1e-2)


@pytest.mark.parametrize("ready_first,ready_second", [(400e-9, 600e-9), (600e-9, 400e-9)])
def test_wake_reports_the_later_ready(ready_first, ready_second):
    figures = wake_post.measure(wake_run(1.3, TAU, ready_delay=ready_first, ready_second=ready_second))
    assert figures["ready_low_ns"] == pytest.approx(ready_first * 1e9, abs=0.5)
    assert figures["ready_high_ns"] == pytest.approx(ready_second * 1e9, abs=0.5)
    assert figures["ready_ns"] == pytest.approx(600, abs=0.5)


def test_wake_gives_no_figure_off_target():
    with pytest.raises(measure.MeasureError):
        wake_post.measure(wake_run(1.25, TAU))


def test_wake_gives_no_figure_when_pre_falls_after_ready():
    with pytest.raises(measure.MeasureError):
        wake_post.measure(wake_run(1.3, TAU, pre_delay=600e-9))


# pre falling 3 ns before pd, as the model's bridges can place it
def test_wake_finds_an_early_pre_only_within_the_lead():
    run = wake_run(1.3, TAU, pre_delay=-3e-9)
    with pytest.raises(measure.MeasureError):
        wake_post.wake_events(run)
    events = wake_post.wake_events(run, pre_lead=5e-9)
    for drift in wake_post.DRIFTS:
        assert events[drift]["pre"] == pytest.approx(-3e-9, abs=0.5e-9)
        assert events[drift]["ready"] == pytest.approx(READY_DELAY, abs=0.5e-9)


def test_wake_events_unordered_accept_pre_after_ready():
    events = wake_post.wake_events(wake_run(1.3, TAU, pre_delay=600e-9), ordered=False)
    for drift in wake_post.DRIFTS:
        assert events[drift]["pre"] == pytest.approx(600e-9, abs=0.5e-9)
        assert events[drift]["ready"] == pytest.approx(READY_DELAY, abs=0.5e-9)


def test_wake_needs_both_sleeps():
    run = wake_run(1.3, TAU)
    keep = run["time"] < 12e-6
    with pytest.raises(measure.MeasureError):
        wake_post.measure({name: column[keep] for name, column in run.items()})


# NOISE BENCH
def noise_folder(folder, total="2.3456700e+02", sum_v=0.9, out_v=0.9):
    (folder / "noise_op.txt").write_text(
        " sum             v(sum)          v(out)\n"
        f" {sum_v:.8e}  {sum_v:.8e}  {out_v:.8e}\n")
    (folder / "noise_total.txt").write_text(
        " onoise_total    out_uvrms_total\n"
        f" 2.34567000e-04  {total}\n")


def run_noise_post(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return noise_post.main()


def test_noise_post_known_answer(tmp_path, monkeypatch, capsys):
    noise_folder(tmp_path)
    assert run_noise_post(tmp_path, monkeypatch) == 0
    assert capsys.readouterr().out.strip() == "out_uvrms = 234.6"


def test_noise_post_missing_total(tmp_path, monkeypatch, capsys):
    noise_folder(tmp_path)
    (tmp_path / "noise_total.txt").unlink()
    assert run_noise_post(tmp_path, monkeypatch) == 1
    assert capsys.readouterr().out == ""


def test_noise_post_garbled_total(tmp_path, monkeypatch, capsys):
    noise_folder(tmp_path, total="nan-ish")
    assert run_noise_post(tmp_path, monkeypatch) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("total", ["0.00000000e+00", "-1.20000000e+01", "nan"])
def test_noise_post_rejects_a_total_that_is_not_positive(tmp_path, monkeypatch, capsys, total):
    noise_folder(tmp_path, total=total)
    assert run_noise_post(tmp_path, monkeypatch) == 1
    assert capsys.readouterr().out == ""


def test_noise_post_checks_the_operating_point(tmp_path, monkeypatch, capsys):
    noise_folder(tmp_path, out_v=1.2)
    assert run_noise_post(tmp_path, monkeypatch) == 1
    assert capsys.readouterr().out == ""


# OPERATING POINT
@pytest.mark.parametrize("offset", [0.049, -0.049])
def test_operating_point_inside_band_passes(offset):
    measure.check_operating_point({node: value + offset for node, value in measure.OPERATING_POINT.items()})


@pytest.mark.parametrize("offset", [0.051, -0.051])
@pytest.mark.parametrize("node", list(measure.OPERATING_POINT))
def test_operating_point_outside_band_fails(node, offset):
    values = dict(measure.OPERATING_POINT)
    values[node] += offset
    with pytest.raises(measure.MeasureError):
        measure.check_operating_point(values)


@pytest.mark.parametrize("node", list(measure.OPERATING_POINT))
def test_operating_point_missing_node_fails(node):
    values = dict(measure.OPERATING_POINT)
    del values[node]
    with pytest.raises(measure.MeasureError):
        measure.check_operating_point(values)


# GAIN MARGIN
SWEEP = np.logspace(3, 9, 121)  # 20 points a decade, as in the loop bench


def pole_loop(frequency, dc_gain, poles):
    s = 2j * np.pi * frequency
    gain = dc_gain * np.ones_like(s)
    for pole in poles:
        gain /= 1 + s / (2 * np.pi * pole)
    return gain


def shaped_loop(frequency, knots, phases):
    """Integrator-like |T| of 1 at 10 MHz, with a phase linear in log frequency between knots."""
    phase = np.interp(np.log10(frequency), np.log10(knots), phases)
    return 1e7 / frequency * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("dc_gain", [2.0, 4.0, 6.0])
@pytest.mark.parametrize("pole", [1e6, 3.3e6])
def test_gain_margin_of_three_equal_poles(dc_gain, pole):
    margin, frequency = measure.gain_margin(SWEEP, pole_loop(SWEEP, dc_gain, [pole] * 3))
    assert margin == pytest.approx(20 * math.log10(8 / dc_gain), abs=0.05)
    assert frequency == pytest.approx(math.sqrt(3) * pole, rel=2e-3)


# Off-grid sweep, so the -180 degree point at 31.6 MHz falls between two samples.
@pytest.mark.parametrize("knots,phases", [
    ([1e3, 1e4, 1e5, 1e6, 1e9], [-90, -200, -200, -120, -240]),  # dips past -180 below the crossover
    ([1e3, 1e6, 1e8, 10**8.5, 1e9], [-90, -120, -200, -150, -250]),  # crosses -180 twice above it
])
def test_gain_margin_takes_first_crossing_above_crossover(knots, phases):
    sweep = np.logspace(3, 9, 123)
    margin, frequency = measure.gain_margin(sweep, shaped_loop(sweep, knots, phases))
    assert margin == pytest.approx(10.0, abs=1e-6)
    assert frequency == pytest.approx(10**7.5, rel=1e-6)


@pytest.mark.parametrize("poles", [[1e4], [1e4, 1e7]])
def test_gain_margin_without_phase_crossing_fails(poles):
    with pytest.raises(measure.MeasureError):
        measure.gain_margin(SWEEP, pole_loop(SWEEP, 1e3, poles))


def test_gain_margin_beyond_sweep_fails():
    sweep = np.logspace(3, 5.15, 44)  # crossover at 123 kHz inside, -180 degrees at 173 kHz outside
    with pytest.raises(measure.MeasureError):
        measure.gain_margin(sweep, pole_loop(sweep, 4.0, [1e5] * 3))


@pytest.mark.parametrize("gain", [
    pole_loop(SWEEP, 16.0, [1e6] * 3),
    shaped_loop(SWEEP, [1e3, 1e6, 1e9], [-90, -200, -250]),
])
def test_gain_margin_past_180_at_crossover_fails(gain):
    with pytest.raises(measure.MeasureError):
        measure.gain_margin(SWEEP, gain)
