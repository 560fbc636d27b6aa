import os
import sys

from measure import MeasureError, edges, final_value, read_wrdata, settle_time, value_at, worst

NOMINAL_GAIN = 4.0
PHASE_END_GUARD = 1e-9  # stop short of phi2's falling edge
SAMPLE_GUARD = 1e-9     # read the input just before phi1e opens


def conversions(run):
    """Sampled input and final output of each amplification phase, with its window."""
    time = run["time"]
    starts = edges(time, run["v(phi2)"], rising=True)
    ends = edges(time, run["v(phi2)"], rising=False)
    # sum's charge freezes when phi1e opens, so the input is sampled there
    samples = edges(time, run["v(phi1e)"], rising=False)
    if len(starts) != 3 or len(ends) != 3:
        raise MeasureError(f"expected three amplification phases, found {len(starts)} starts and {len(ends)} ends")
    result = []
    for start, end in zip(starts, ends):
        if end <= start:
            raise MeasureError("an amplification phase ends before it starts")
        sampled = samples[samples < start]
        if len(sampled) == 0:
            raise MeasureError("no sampling edge before an amplification phase")
        stop = end - PHASE_END_GUARD
        result.append({
            "start": start,
            "stop": stop,
            "vin": value_at(time, run["v(vin)"], sampled[-1] - SAMPLE_GUARD),
            "vcm": final_value(time, run["v(vcm)"], stop),
            "final": final_value(time, run["v(out)"], stop),
        })
    return result


def stage_offset(high, low):
    """Input-referred offset of the whole stage, (out - vcm)/gain - (vin - vcm) at vin = vcm, from
    the line through two conversions."""
    step_in = high["vin"] - low["vin"]
    if abs(step_in) < 1e-3:
        raise MeasureError("the input step is too small to give an offset")
    gain = (high["final"] - low["final"]) / step_in
    return (low["final"] - low["vcm"]) / gain - (low["vin"] - low["vcm"])


def measure(run):
    phases = conversions(run)
    time, out = run["time"], run["v(out)"]
    settles = [settle_time(time, out, phase["start"], phase["stop"], phase["final"]) for phase in phases[1:]]
    gains = []
    for later in (phases[0], phases[2]):
        step_in = phases[1]["vin"] - later["vin"]
        if abs(step_in) < 1e-3:
            raise MeasureError("the input step is too small to give a gain")
        gains.append((phases[1]["final"] - later["final"]) / step_in)
    vos = stage_offset(phases[1], phases[2])
    return {
        "settle_ns": worst(settles, key=lambda value: value) * 1e9,
        "gain": worst(gains, key=lambda value: abs(value - NOMINAL_GAIN)),
        "settle_rise_ns": settles[0] * 1e9,
        "settle_fall_ns": settles[1] * 1e9,
        "gain_rise": gains[0],
        "gain_fall": gains[1],
        "out_low_v": phases[0]["final"],
        "out_high_v": phases[1]["final"],
        "vos_stage_mv": vos * 1e3,
        "vos_stage_abs_mv": abs(vos) * 1e3,
    }


def main():
    try:
        run = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "settle.txt"),
                          ["v(out)", "v(vin)", "v(vcm)", "v(phi1e)", "v(phi2)"])
        figures = measure(run)
    except (MeasureError, KeyError) as error:
        print(f"settle: no figure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
