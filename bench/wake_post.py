import os
import sys

import numpy as np

from measure import MeasureError, edges, final_value, read_wrdata, settle_time, worst

TARGET = 1.3         # V, the output that the wake conversion must reach
TARGET_BAND = 20e-3  # a final value further off gives no figure
PHASE_END_GUARD = 1e-9
DRIFTS = ("low", "high")  # the first and second measured wake
COLUMNS = ["v(out)", "v(pd)", "v(pre)", "v(ready)", "v(phi2)"]
RESET_COLUMNS = ["v(phi1e)", "v(xdut.sum)"]
RESET_BAND = 0.1e-3  # V, sum's recovery before phi1e's first fall


def first_after(times, start, end, what):
    inside = times[(times > start) & (times < end)]
    if len(inside) == 0:
        raise MeasureError(f"no {what} between {start * 1e6:.3f} and {end * 1e6:.3f} us")
    return inside[0]


def wakes(run):
    """Release and end of each measured wake: the first of three pd releases is the start-up."""
    time = run["time"]
    releases = edges(time, run["v(pd)"], rising=False)
    sleeps = edges(time, run["v(pd)"], rising=True)
    # pd is low until the logic's first event, so the record may start with a rising pd
    if len(releases):
        sleeps = sleeps[sleeps > releases[0]]
    if len(releases) != 3 or len(sleeps) != 2:
        raise MeasureError(f"expected three power-down releases and two sleeps, "
                           f"found {len(releases)} and {len(sleeps)}")
    return [(releases[1], sleeps[1]), (releases[2], time[-1])]


def wake_time(run, release, end):
    """Release to the wake conversion's settling within the band of the next conversion's final value."""
    time, out = run["time"], run["v(out)"]
    starts = edges(time, run["v(phi2)"], rising=True)
    ends = edges(time, run["v(phi2)"], rising=False)
    starts = starts[(starts > release) & (starts < end)]
    ends = ends[(ends > release) & (ends < end)]
    if len(starts) < 2 or len(ends) < 2 or not starts[0] < ends[0] < starts[1] < ends[1]:
        raise MeasureError("expected the wake conversion and one normally clocked conversion after the release")
    final = final_value(time, out, ends[1] - PHASE_END_GUARD)
    if abs(final - TARGET) > TARGET_BAND:
        raise MeasureError(f"final value {final:.4f} V is more than 20 mV from 1.3 V")
    return settle_time(time, out, release, ends[0] - PHASE_END_GUARD, final), final


def ready_time(run, release, end, pre_lead=0.0, ordered=True):
    """Release to ready. The op-amp has its full gain only once pre has fallen, so ready must follow it
    unless ordered is false. pre is sought from pre_lead before the release."""
    time = run["time"]
    ready = first_after(edges(time, run["v(ready)"], rising=True), release, end, "ready")
    pre = first_after(edges(time, run["v(pre)"], rising=False), release - pre_lead, end, "pre release")
    if ordered and pre >= ready:
        raise MeasureError(f"pre falls {(pre - ready) * 1e9:.1f} ns after ready rises")
    return ready - release, pre - release


def reset_margin(run, release, end):
    """Release to sum's recovery within RESET_BAND of its value at phi1e's first fall, and the time
    left from that recovery to the fall. An error still on sum at the fall stays on Cs for the
    whole wake conversion."""
    time, node = run["time"], run["v(xdut.sum)"]
    fall = first_after(edges(time, run["v(phi1e)"], rising=False), release, end, "phi1e fall")
    held = float(np.interp(fall - PHASE_END_GUARD, time, node))
    recovery = settle_time(time, node, release, fall - PHASE_END_GUARD, held, RESET_BAND)
    return recovery, fall - release - recovery


def wake_events(run, pre_lead=0.0, ordered=True):
    """Release, wake-up time, final value and pre's and ready's delays of each measured wake, by drift."""
    events = {}
    for drift, (release, end) in zip(DRIFTS, wakes(run)):
        wake, final = wake_time(run, release, end)
        ready, pre = ready_time(run, release, end, pre_lead, ordered)
        events[drift] = {"release": release, "wake": wake, "final": final, "ready": ready, "pre": pre}
    return events


def measure(run):
    figures = {}
    for drift, ((release, end), event) in zip(DRIFTS, zip(wakes(run), wake_events(run).values())):
        figures[f"wake_{drift}_ns"] = event["wake"] * 1e9
        figures[f"final_{drift}_v"] = event["final"]
        figures[f"ready_{drift}_ns"] = event["ready"] * 1e9
        figures[f"pre_{drift}_ns"] = event["pre"] * 1e9
        recovery, margin = reset_margin(run, release, end)
        figures[f"sum_recovery_{drift}_ns"] = recovery * 1e9
        figures[f"reset_margin_{drift}_ns"] = margin * 1e9
    figures["wake_ns"] = worst([figures[f"wake_{d}_ns"] for d in DRIFTS], key=lambda value: value)
    figures["ready_ns"] = worst([figures[f"ready_{d}_ns"] for d in DRIFTS], key=lambda value: value)
    figures["reset_margin_ns"] = worst([figures[f"reset_margin_{d}_ns"] for d in DRIFTS], key=lambda value: -value)
    return figures


def main():
    try:
        run = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "wake.txt"), COLUMNS + RESET_COLUMNS)
        figures = measure(run)
    except (MeasureError, KeyError) as error:
        print(f"wake: no figure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
