"""Wake time from the wake bench's two runs, out and sum drifted low and high."""

import os
import sys

from measure import MeasureError, edges, final_value, read_wrdata, settle_time, worst

TARGET = 1.3         # V, the output that the wake conversion must reach
TARGET_BAND = 20e-3  # a final value further off gives no figure
PHASE_END_GUARD = 1e-9
RUNS = ("low", "high")


def wake_time(run):
    time, out = run["time"], run["v(out)"]
    releases = edges(time, run["v(pd)"], rising=False)
    if len(releases) != 1:
        raise MeasureError(f"expected one power-down release, found {len(releases)}")
    release = releases[0]
    starts = edges(time, run["v(phi2)"], rising=True)
    ends = edges(time, run["v(phi2)"], rising=False)
    starts, ends = starts[starts > release], ends[ends > release]
    if len(starts) != 2 or len(ends) != 2:
        raise MeasureError("expected the wake conversion and one normally clocked conversion after the release")
    final = final_value(time, out, ends[1] - PHASE_END_GUARD)
    if abs(final - TARGET) > TARGET_BAND:
        raise MeasureError(f"final value {final:.4f} V is more than 20 mV from 1.3 V")
    return settle_time(time, out, release, ends[0] - PHASE_END_GUARD, final), final


def main():
    figures = {}
    try:
        for drift in RUNS:
            run = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], f"wake_{drift}.txt"),
                              ["v(out)", "v(pd)", "v(phi2)"])
            figures[drift] = wake_time(run)
    except (MeasureError, KeyError) as error:
        print(f"wake: no figure: {error}", file=sys.stderr)
        return 1
    print(f"wake_ns = {worst([figures[d][0] for d in RUNS], key=lambda value: value) * 1e9:.6g}")
    for drift in RUNS:
        print(f"wake_{drift}_ns = {figures[drift][0] * 1e9:.6g}")
        print(f"final_{drift}_v = {figures[drift][1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
