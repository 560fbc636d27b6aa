import os
import re
import subprocess
import sys

import numpy as np

import wake_post
from measure import (SETTLE_BAND, MeasureError, edges, final_value, read_complex, read_point, read_wrdata,
                     settle_time, value_at, worst)
from model_deck import stimulus
from model_extract import bias_time, capacitance, closed_loop_tau, open_loop, rail_table, recovery_tau, slew_rate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WAKE_DECK = os.path.join(ROOT, "bench", "wake.sp")
BLOCK_DECKS = os.path.join(ROOT, "model")
SOURCES = [os.path.join(ROOT, path) for path in
           ("rtl/frostamp_seq.sv", "bench/wake_logic.sv", "model/frostamp_model.sv", "bench/model_tb.sv")]
TOP = "frostamp_model_tb"
STIMULUS = "model_stimulus.txt"
RAILS = "model_rails.txt"
RELEASES = "model_releases.txt"
LONG_RELEASES = "model_long_releases.txt"

# Op-amp output from 0.9 V at the open-loop operating point. In precharge the gain is only 6 to 25
# and pre pulls n1 towards its replica, so the output sits up to about 0.25 V off (sf, -40 C), as
# it does in the stage's reset phase while pre is high. There the band only rejects a loop that
# has run towards a rail.
OPERATING_BAND = {"run": 50e-3, "pre": 0.4}
INPUT_AT_HZ = 1e6        # frequency of the capacitance readings
EDGE_GUARD = 10e-9       # final values end this far ahead of the next input edge
SEQUENCE_MATCH = 5e-9    # the model's and the transistors' logic edges, bridges and buffers apart
RAIL_STEP = 1e-9         # time step of the precharge tables
RESET_STEP_MIN = 0.1     # V, the smallest release step that a reset slew rate is read from
RAIL_LEVELS = (0, 25, 50, 75, 100)  # start levels of the precharge tables, in percent of the supply

# The recovery row is judged on wakes that no block run saw. The sleeps last 3 us and out drifts
# only part way to each rail, and a 30 ns clock stretches the sequencer's precharge to 150 ns.
RECOVERY_CHANGES = {"tclk": "30n", "tlag": "300n", "twake0": "100n", "tsleep1": "1.5u", "twake1": "4.5u",
                    "tsleep2": "6u", "twake2": "9u", "tdrift_on": "0.5u", "tdrift_off": "2u",
                    "drift_low": "0.3", "drift_high": "{vdd-0.3}"}
RECOVERY_STOP = "10.2u"
RECOVERY = "recovery"    # run folder of the recovery cases, inside the bench's


class RunError(Exception):
    pass


# DECKS
def build_deck(text, header, netlist, params=None):
    """A deck with the corner's header and cells included after its title line."""
    title, _, body = text.partition("\n")
    # the netlist holds every listed cell, so the deck's own copies of them go
    body = re.sub(r'^\.include "\$ROOT/design/[^"]*"\n', "", body, flags=re.MULTILINE)
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    lines += [f".param {name}={value:.6g}" for name, value in (params or {}).items()]
    body = body.replace("$ROOT", ROOT).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    return "\n".join(lines) + "\n" + body


def written(text):
    """Files that a deck's control section writes."""
    return re.findall(r"^\s*wrdata\s+(\S+)", text, re.MULTILINE)


def write_stimulus(folder, events):
    with open(os.path.join(folder, STIMULUS), "w") as handle:
        for when, signal, value in events:
            handle.write(f"{when:.6f} {signal} {value:.6f}\n")


def with_parameters(text, changes, stop):
    """A deck with new values for some of its .param names and a new stop time for its tran."""
    for name, value in changes.items():
        pattern = rf"^(\.param\b[^\n]*?\s){name}=(\{{[^}}\n]*\}}|\S+)"
        text, count = re.subn(pattern, lambda match: f"{match.group(1)}{name}={value}", text, flags=re.MULTILINE)
        if count != 1:
            raise MeasureError(f"the deck sets {name} {count} times, not once")
    text, count = re.subn(r"^(\s*tran\s+\S+\s+)\S+", lambda match: f"{match.group(1)}{stop}", text,
                          flags=re.MULTILINE)
    if count != 1:
        raise MeasureError(f"the deck has {count} tran lines, not one")
    return text


# RUNS
def clear(folder, outputs):
    for name in outputs:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))


def run(command, folder, log, outputs=()):
    clear(folder, outputs)
    with open(os.path.join(folder, log), "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    check(result.returncode, folder, log, outputs)


def check(returncode, folder, log, outputs):
    with open(os.path.join(folder, log)) as handle:
        text = handle.read()
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if returncode != 0 or failed:
        raise RunError(f"{log}: exit {returncode}" + (f", {failed[0].strip()}" if failed else ""))
    for name in outputs:
        if not os.path.exists(os.path.join(folder, name)):
            raise RunError(f"{log}: no {name} was written")


def spice(folder, name, text, outputs, wait=True):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    command = ["ngspice", "-b", path]
    if wait:
        run(command, folder, f"{name}.log", outputs)
        return None
    clear(folder, outputs)
    handle = open(os.path.join(folder, f"{name}.log"), "w")
    return subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT), handle


def block(folder, name, header, netlist, outputs, params=None):
    with open(os.path.join(BLOCK_DECKS, f"{name}.sp")) as handle:
        text = handle.read()
    spice(folder, name, build_deck(text, header, netlist, params), outputs)


def icarus(folder, parameters, log, outputs=()):
    """Compile and run the model's testbench, and return what it reported, name by name."""
    overrides = [f"-P{TOP}.{name}={override(value)}" for name, value in parameters.items()]
    run(["iverilog", "-g2012", "-s", TOP, "-o", f"{log}.vvp"] + overrides + SOURCES, folder,
        f"{log}_compile.log", [f"{log}.vvp"])
    run(["vvp", "-n", f"{log}.vvp"], folder, f"{log}.log", outputs)
    with open(os.path.join(folder, f"{log}.log")) as handle:
        report = {}
        for name, value in re.findall(r"^(\w+) = (\S+)$", handle.read(), re.MULTILINE):
            report.setdefault(name, []).append(float(value))
    return report


def override(value):
    if isinstance(value, str):
        return f'"{value}"'
    return str(value) if isinstance(value, int) else f"{value:.9g}"


def testbench_parameters(deck):
    return {name: deck[name] for name in ("clock_ns", "clock_start_ns", "vin_v", "vcm_v")}


# SEQUENCE
def sequence_times(folder, deck):
    """pre's and ready's delays after pd's fall in the first wake, from the sequencer itself."""
    report = icarus(folder, {**testbench_parameters(deck), "sample_ns": 0.0}, "sequence")
    try:
        release = report["pd_fall_ns"][0]
        return report["pre_fall_ns"][0] - release, report["ready_ns"][0] - release
    except (KeyError, IndexError) as error:
        raise MeasureError("the sequencer never released pd, pre and ready") from error


# BLOCK RUNS
def bias_parameters(folder, header, netlist, pre_ns):
    block(folder, "bias_wake", header, netlist, ["bias_wake.txt", "bias_cold.txt", "bias_hold.txt"],
          {"tpre": pre_ns * 1e-9})
    return bias_figures(folder)


def bias_figures(folder):
    """Bias-up time from pre's fall after a full precharge, and from pd's fall with pre held low."""
    figures = {}
    for name, log, signal in (("t_bias_ns", "bias_wake.txt", "v(pre)"), ("t_bias_cold_ns", "bias_cold.txt", "v(pd)")):
        run_ = read_wrdata(os.path.join(folder, log), ["v(vbn)", "v(vbp)", "v(pd)", "v(pre)"])
        time = run_["time"]
        falls = edges(time, run_[signal], rising=False)
        if len(falls) != 1:
            raise MeasureError(f"{log}: expected one fall of {signal}, found {len(falls)}")
        figures[name] = bias_time(time, [run_["v(vbn)"], run_["v(vbp)"]], falls[0], time[-1]) * 1e9

    # replicas settled with pre held, from pd's fall to the levels they hold before pre falls
    run_ = read_wrdata(os.path.join(folder, "bias_hold.txt"), ["v(vbn)", "v(vbp)", "v(pd)", "v(pre)"])
    time = run_["time"]
    releases = edges(time, run_["v(pd)"], rising=False)
    falls = edges(time, run_["v(pre)"], rising=False)
    if len(releases) != 1 or len(falls) != 1:
        raise MeasureError("bias_hold.txt: expected one fall of pd and one of pre")
    figures["t_copy_ns"] = bias_time(time, [run_["v(vbn)"], run_["v(vbp)"]], releases[0], falls[0]) * 1e9
    return figures


def step_parameters(folder, header, netlist):
    block(folder, "opamp_step", header, netlist, ["opamp_step.txt"])
    return step_figures(folder)


def step_figures(folder):
    run_ = read_wrdata(os.path.join(folder, "opamp_step.txt"), ["v(inp)", "v(out)"])
    time, out = run_["time"], run_["v(out)"]
    ups = edges(time, run_["v(inp)"], rising=True)
    downs = edges(time, run_["v(inp)"], rising=False)
    if len(ups) != 1 or len(downs) != 1 or not ups[0] < downs[0]:
        raise MeasureError("expected one input step up and one down")
    offset = final_value(time, out - run_["v(inp)"], ups[0] - EDGE_GUARD)
    rise = slew_rate(time, out, ups[0], downs[0] - EDGE_GUARD, rising=True)
    fall = slew_rate(time, out, downs[0], time[-1], rising=False)
    return {"vos_v": offset, "slew_v_per_s": min(rise, fall), "slew_rise_v_per_s": rise, "slew_fall_v_per_s": fall}


def open_loop_parameters(folder, header, netlist):
    block(folder, "opamp_ac", header, netlist,
          [f"opamp_{state}_{kind}.txt" for state in ("run", "pre") for kind in ("op", "ac")])
    return open_loop_figures(folder)


def open_loop_figures(folder):
    figures = {}
    for state in ("run", "pre"):
        point = read_point(os.path.join(folder, f"opamp_{state}_op.txt"), ["v(inp)", "v(out)"])
        if abs(point["v(out)"] - point["v(inp)"]) > OPERATING_BAND[state]:
            raise MeasureError(f"op-amp output at {point['v(out)']:.4f} V, off its operating point")
        sweep = read_complex(os.path.join(folder, f"opamp_{state}_ac.txt"), ["v(inp)", "v(inn)", "v(out)", "i(vac)"])
        gain = sweep["v(out)"] / (sweep["v(inp)"] - sweep["v(inn)"])
        dc_gain, bandwidth = open_loop(sweep["frequency"], gain)
        if state == "run":
            figures.update(a0=dc_gain, gb_hz=bandwidth,
                           cin_opamp_pf=capacitance(sweep["frequency"], sweep["i(vac)"], sweep["v(inn)"],
                                                    INPUT_AT_HZ) * 1e12)
        else:
            figures.update(a_pre=dc_gain, gb_pre_hz=bandwidth, vos_pre_v=point["v(out)"] - point["v(inp)"])
    return figures


def capacitor_parameters(folder, header, netlist):
    block(folder, "capacitors", header, netlist, ["capacitors.txt"])
    return capacitor_figures(folder)


def capacitor_figures(folder):
    sweep = read_complex(os.path.join(folder, "capacitors.txt"), ["i(vsum)", "i(vcm)", "i(vout)"])
    frequency, unit = sweep["frequency"], np.ones_like(sweep["frequency"])
    cs = capacitance(frequency, sweep["i(vcm)"], unit, INPUT_AT_HZ)
    cf = capacitance(frequency, sweep["i(vout)"], unit, INPUT_AT_HZ)
    total = capacitance(frequency, -sweep["i(vsum)"], unit, INPUT_AT_HZ)
    return {"cs_pf": cs * 1e12, "cf_pf": cf * 1e12, "csum_pf": (total - cs - cf) * 1e12}


def amplification_parameters(folder, header, netlist):
    block(folder, "amp_closed", header, netlist, ["amp_closed_op.txt", "amp_closed_ac.txt"])
    return amplification_figures(folder)


def amplification_figures(folder):
    point = read_point(os.path.join(folder, "amp_closed_op.txt"), ["v(sum)", "v(out)"])
    if abs(point["v(out)"] - point["v(sum)"]) > OPERATING_BAND["run"]:
        raise MeasureError(f"amplification network's output at {point['v(out)']:.4f} V, off its operating point")
    sweep = read_complex(os.path.join(folder, "amp_closed_ac.txt"), ["v(bottom)", "v(vcm)", "v(out)"])
    response = sweep["v(out)"] / (sweep["v(bottom)"] - sweep["v(vcm)"])
    return {"tau_amp_ns": closed_loop_tau(sweep["frequency"], response) * 1e9}


def stage_offset_parameters(folder, header, netlist, pre_ns):
    block(folder, "stage_offset", header, netlist, ["stage_offset.txt"], {"tpre": pre_ns * 1e-9})
    return stage_offset_figures(folder)


def stage_offset_figures(folder):
    """out less vcm at the end of the amplification, with vin at vcm."""
    run_ = read_wrdata(os.path.join(folder, "stage_offset.txt"), ["v(out)", "v(vcm)", "v(phi1e)", "v(phi2)"])
    time, out = run_["time"], run_["v(out)"] - run_["v(vcm)"]
    starts = edges(time, run_["v(phi2)"], rising=True)
    if len(edges(time, run_["v(phi1e)"], rising=False)) != 1 or len(starts) != 1:
        raise MeasureError("stage_offset.txt: expected one fall of phi1e and one rise of phi2")
    final = final_value(time, out, time[-1])
    # out leaks slowly at the hot corners, so settled is within the band from halfway on.
    if settle_time(time, out, starts[0], time[-1], final) > (time[-1] - starts[0]) / 2:
        raise MeasureError("stage_offset.txt: out has not settled in the first half of the amplification")
    return {"stage_out_v": final}


def switch_offset(parameters):
    """The stage's input-referred offset, over the model's closed-loop gain, and the part of it that
    the model adds when phi1e falls, beyond the op-amp's own offset."""
    gain = parameters["cs_pf"] / parameters["cf_pf"]
    beta = parameters["cf_pf"] / (parameters["cf_pf"] + parameters["cs_pf"] + parameters["cin_pf"])
    vos_stage = parameters["stage_out_v"] * (1 + 1 / (parameters["a0"] * beta)) / gain
    return {"vos_stage_v": vos_stage, "vos_switch_v": vos_stage - parameters["vos_v"] / gain}


def rail_parameters(folder, header, netlist, pre_ns, bias_ns):
    block(folder, "reset_rails", header, netlist,
          [f"reset_{kind}_{level}.txt" for kind in ("rail", "release", "long") for level in RAIL_LEVELS],
          {"tpre": pre_ns * 1e-9})
    return {**rail_figures(folder), **release_figures(folder, bias_ns)}


def level_tables(folder, kind, edge):
    """Output of each start level's run from pd's or pre's fall, in the order of the levels."""
    tables = []
    for level in RAIL_LEVELS:
        name = f"reset_{kind}_{level}.txt"
        run_ = read_wrdata(os.path.join(folder, name), ["v(out)", edge])
        falls = edges(run_["time"], run_[edge], rising=False)
        if len(falls) != 1:
            raise MeasureError(f"{name}: expected one fall of {edge[2:-1]}, found {len(falls)}")
        tables.append(rail_table(run_["time"], run_["v(out)"], falls[0], RAIL_STEP))
    return tables


def write_tables(path, tables):
    with open(path, "w") as handle:
        for index, table in enumerate(tables):
            for point, level in enumerate(table):
                handle.write(f"{index} {point * RAIL_STEP * 1e9:.3f} {level:.6f}\n")


def rail_figures(folder):
    """Write the precharge response from each start level, and the response from pre's fall after
    a precharge of the sequencer's length and of twice that, for the model, and return the rails'
    ends."""
    tables = level_tables(folder, "rail", "v(pd)")
    if any(later[0] <= earlier[0] for earlier, later in zip(tables, tables[1:])):
        raise MeasureError("the precharge tables do not start in the order of their levels")
    if not tables[0][-1] < tables[-1][-1]:
        raise MeasureError("the response from vssa ends above the one from vdda")
    write_tables(os.path.join(folder, RAILS), tables)
    write_tables(os.path.join(folder, RELEASES), level_tables(folder, "release", "v(pre)"))
    write_tables(os.path.join(folder, LONG_RELEASES), level_tables(folder, "long", "v(pre)"))
    return {"rail_low_end_v": tables[0][-1], "rail_high_end_v": tables[-1][-1]}


def release_figures(folder, bias_ns):
    """Slew rate and time constant of the running reset network from each rail, from the bias's
    settling after pre's fall to the end of the run. Where the precharge has left less than
    RESET_STEP_MIN to go, both are 0, and the model takes the op-amp's for that direction."""
    figures = {}
    for level, direction, rising in ((RAIL_LEVELS[0], "rise", True), (RAIL_LEVELS[-1], "fall", False)):
        name = f"reset_release_{level}.txt"
        run_ = read_wrdata(os.path.join(folder, name), ["v(out)", "v(pd)", "v(pre)"])
        time, out = run_["time"], run_["v(out)"]
        falls = edges(time, run_["v(pre)"], rising=False)
        if len(falls) != 1:
            raise MeasureError(f"{name}: expected one fall of pre, found {len(falls)}")
        start = falls[0] + bias_ns * 1e-9
        final = final_value(time, out, time[-1])
        # Where the precharge has left the output within the band by the time the bias is up
        # (ss_hot from the high rail), the step is taken from pre's fall instead.
        if (final - value_at(time, out, start)) * (1 if rising else -1) < 2 * SETTLE_BAND:
            start = falls[0]
        step = final - value_at(time, out, start)
        if step * (1 if rising else -1) < RESET_STEP_MIN:
            figures[f"slew_reset_{direction}_v_per_s"] = 0.0
            figures[f"tau_reset_{direction}_ns"] = 0.0
            continue
        slew = slew_rate(time, out, start, time[-1], rising)
        settle = settle_time(time, out, start, time[-1], final)
        figures[f"slew_reset_{direction}_v_per_s"] = slew
        figures[f"tau_reset_{direction}_ns"] = recovery_tau(step, slew, settle) * 1e9
    return figures


# WAKE TIMES
def wake_events(run_):
    """Wake events as the wake testbench takes them, except that pre may fall with pd, as it does
    under a sequencer fault, and is then matched to the release within the bridges' skew."""
    return wake_post.wake_events(run_, pre_lead=SEQUENCE_MATCH, ordered=False)


def wake_times(path):
    """Wake events of each measured wake, with the drifts whose wake never settles in its conversion."""
    run_ = read_wrdata(path, wake_post.COLUMNS)
    events = wake_events(run_)
    conversion_ends = edges(run_["time"], run_["v(phi2)"], rising=False)
    unsettled = []
    for drift, event in events.items():
        window = conversion_ends[conversion_ends > event["release"]][0] - wake_post.PHASE_END_GUARD - event["release"]
        if event["wake"] >= window:
            unsettled.append(drift)
    return events, unsettled


def same_sequence(model, transistors):
    if sorted(model) != sorted(transistors):
        raise MeasureError("the model and the transistors were woken after different drifts")
    for name in model:
        for event in ("release", "pre", "ready"):
            if abs(model[name][event] - transistors[name][event]) > SEQUENCE_MATCH:
                raise MeasureError(f"the {name} wake's {event} is at {model[name][event]:.5g} s in the model and "
                                   f"{transistors[name][event]:.5g} s in the transistors")


def compare(model, transistors):
    """Relative error of the model's wake-up time for each drift, in percent, once both have
    seen the same sequence."""
    same_sequence(model, transistors)
    return {name: abs(model[name]["wake"] - transistors[name]["wake"]) / transistors[name]["wake"] * 100
            for name in model}


def recovery_times(path):
    """Reset recovery of each wake after the start-up, with its release and pre's and ready's delays."""
    run_ = read_wrdata(path, wake_post.COLUMNS)
    time, out = run_["time"], run_["v(out)"]
    releases = edges(time, run_["v(pd)"], rising=False)
    if len(releases) != 1 + len(wake_post.DRIFTS):
        raise MeasureError(f"{os.path.basename(path)}: expected three power-down releases, found {len(releases)}")
    readies = edges(time, run_["v(ready)"], rising=True)
    pre_falls = edges(time, run_["v(pre)"], rising=False)
    cases = {}
    for drift, release in zip(wake_post.DRIFTS, releases[1:]):
        ready = wake_post.first_after(readies, release, time[-1], "ready")
        pre = wake_post.first_after(pre_falls, release - SEQUENCE_MATCH, ready, "pre release")
        cases[drift] = {"release": release, "pre": pre - release, "ready": ready - release,
                        "recovery": settle_time(time, out, release, ready, final_value(time, out, ready))}
    return cases


def part_times(path):
    """Reset recovery (pd's fall until out stays within the band of its value at ready) and
    amplification settling (phi2's rise until out stays within the band of the final value) of
    each measured wake."""
    run_ = read_wrdata(path, wake_post.COLUMNS)
    time, out = run_["time"], run_["v(out)"]
    starts = edges(time, run_["v(phi2)"], rising=True)
    ends = edges(time, run_["v(phi2)"], rising=False)
    parts = {}
    for drift, event in wake_events(run_).items():
        release = event["release"]
        ready = release + event["ready"]
        reset = final_value(time, out, ready)
        start = starts[starts > release][0]
        end = ends[ends > start][0] - wake_post.PHASE_END_GUARD
        parts[drift] = {"recovery": settle_time(time, out, release, ready, reset),
                        "settling": settle_time(time, out, start, end, event["final"])}
    return parts


def signed_errors(model, transistors, part):
    return {drift: (model[drift][part] - transistors[drift][part]) / transistors[drift][part] * 100
            for drift in transistors}


def worst_error(errors):
    """The signed error of largest magnitude, the first of equals."""
    return worst(list(errors.values()), key=abs)


def recovery_figures(model_path, transistor_path):
    """Recovery error of each case that no block run saw, and the worse of them."""
    model = recovery_times(model_path)
    transistors = recovery_times(transistor_path)
    same_sequence(model, transistors)
    error = signed_errors(model, transistors, "recovery")
    figures = {"recovery_error_pct": worst_error(error)}
    for drift in error:
        figures[f"recovery_error_{drift}_pct"] = error[drift]
        figures[f"model_recovery_{drift}_ns"] = model[drift]["recovery"] * 1e9
        figures[f"transistor_recovery_{drift}_ns"] = transistors[drift]["recovery"] * 1e9
        figures[f"precharge_{drift}_ns"] = transistors[drift]["pre"] * 1e9
    return figures


def wake_part_figures(model_path, transistor_path):
    """Settling error of each wake, and the wake's own recovery, which is shown only: it follows the
    block runs' whole drift and precharge."""
    model = part_times(model_path)
    transistors = part_times(transistor_path)
    figures = {}
    for part, shown in (("settling", "settling"), ("recovery", "recovery_wake")):
        error = signed_errors(model, transistors, part)
        if part == "settling":
            figures["settling_error_pct"] = worst_error(error)
        for drift in error:
            figures[f"{shown}_error_{drift}_pct"] = error[drift]
            figures[f"model_{shown}_{drift}_ns"] = model[drift][part] * 1e9
            figures[f"transistor_{shown}_{drift}_ns"] = transistors[drift][part] * 1e9
    return figures


def level_figures(model, transistors):
    """The model's final output less the transistors' in millivolts, each wake and the worse."""
    if sorted(model) != sorted(transistors):
        raise MeasureError("the model and the transistors were woken after different drifts")
    level = {drift: (model[drift]["final"] - transistors[drift]["final"]) * 1e3 for drift in transistors}
    figures = {"level_error_mv": worst_error(level)}
    for drift in level:
        figures[f"level_error_{drift}_mv"] = level[drift]
        figures[f"model_final_{drift}_v"] = model[drift]["final"]
        figures[f"transistor_final_{drift}_v"] = transistors[drift]["final"]
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    folder, header, netlist = (os.path.abspath(os.environ[name])
                               for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(WAKE_DECK) as handle:
        wake_deck = handle.read()
    deck = stimulus(wake_deck, vdd)
    outputs = written(wake_deck)
    if len(outputs) != 1:
        raise MeasureError(f"the wake deck writes {len(outputs)} waveform files, not one")
    write_stimulus(folder, deck["events"])
    recovery_folder = os.path.join(folder, RECOVERY)
    os.makedirs(recovery_folder, exist_ok=True)
    recovery_deck = with_parameters(wake_deck, RECOVERY_CHANGES, RECOVERY_STOP)
    recovery_stimulus = stimulus(recovery_deck, vdd)
    write_stimulus(recovery_folder, recovery_stimulus["events"])

    # The transistor wake is the longest run, so it goes first, beside the block runs.
    transistors = spice(folder, "wake", build_deck(wake_deck, header, netlist), outputs, wait=False)
    try:
        pre_ns, ready_ns = sequence_times(folder, deck)
        parameters = bias_parameters(folder, header, netlist, pre_ns)
        parameters.update(step_parameters(folder, header, netlist))
        parameters.update(open_loop_parameters(folder, header, netlist))
        parameters.update(capacitor_parameters(folder, header, netlist))
        parameters.update(amplification_parameters(folder, header, netlist))
        parameters.update(rail_parameters(folder, header, netlist, pre_ns, parameters["t_bias_ns"]))
        parameters.update(stage_offset_parameters(folder, header, netlist, pre_ns))
        spice(recovery_folder, "recovery", build_deck(recovery_deck, header, netlist), outputs)
    finally:
        process, log = transistors
        if sys.exc_info()[0] is not None:
            process.kill()
        process.wait()
        log.close()
    check(process.returncode, folder, "wake.log", outputs)

    # MODEL
    model = {name: parameters[name] for name in ("gb_hz", "a0", "a_pre", "gb_pre_hz", "vos_v", "vos_pre_v", "t_bias_ns",
                                                 "t_bias_cold_ns", "t_copy_ns", "cs_pf", "cf_pf", "tau_amp_ns",
                                                 "slew_reset_rise_v_per_s", "slew_reset_fall_v_per_s",
                                                 "tau_reset_rise_ns", "tau_reset_fall_ns")}
    model["slew_v_per_s"] = parameters["slew_rise_v_per_s"]
    model["slew_fall_v_per_s"] = parameters["slew_fall_v_per_s"]
    model["cin_pf"] = parameters["cin_opamp_pf"] + parameters["csum_pf"]
    model["bias_precharge_ns"] = pre_ns
    offsets = switch_offset({**model, "stage_out_v": parameters["stage_out_v"]})
    model["vos_switch_v"] = offsets["vos_switch_v"]
    model["rail_file"] = os.path.join(folder, RAILS)
    model["release_file"] = os.path.join(folder, RELEASES)
    model["long_release_file"] = os.path.join(folder, LONG_RELEASES)
    print_figures({
        "gb_mhz": model["gb_hz"] / 1e6,
        "slew_v_per_us": parameters["slew_v_per_s"] / 1e6,
        "slew_rise_v_per_us": parameters["slew_rise_v_per_s"] / 1e6,
        "slew_fall_v_per_us": parameters["slew_fall_v_per_s"] / 1e6,
        "a0": model["a0"],
        "a_pre": model["a_pre"],
        "gb_pre_mhz": parameters["gb_pre_hz"] / 1e6,
        "vos_mv": model["vos_v"] * 1e3,
        "vos_pre_mv": model["vos_pre_v"] * 1e3,
        "vos_stage_mv": offsets["vos_stage_v"] * 1e3,
        "vos_switch_mv": model["vos_switch_v"] * 1e3,
        "t_bias_ns": model["t_bias_ns"],
        "t_bias_cold_ns": model["t_bias_cold_ns"],
        "t_copy_ns": model["t_copy_ns"],
        "tau_amp_ns": model["tau_amp_ns"],
        "tau_amp_beta_gb_ns": 1e9 * (model["cf_pf"] + model["cs_pf"] + model["cin_pf"])
                              / (2 * np.pi * model["cf_pf"] * model["gb_hz"]),
        "slew_reset_rise_v_per_us": model["slew_reset_rise_v_per_s"] / 1e6,
        "slew_reset_fall_v_per_us": model["slew_reset_fall_v_per_s"] / 1e6,
        "tau_reset_rise_ns": model["tau_reset_rise_ns"],
        "tau_reset_fall_ns": model["tau_reset_fall_ns"],
        "rail_low_end_v": parameters["rail_low_end_v"],
        "rail_high_end_v": parameters["rail_high_end_v"],
        "cs_pf": model["cs_pf"],
        "cf_pf": model["cf_pf"],
        "cin_pf": model["cin_pf"],
        "beta_amp": model["cf_pf"] / (model["cf_pf"] + model["cs_pf"] + model["cin_pf"]),
        "pre_ns": pre_ns,
        "ready_ns": ready_ns,
    })
    icarus(folder, {**model, **testbench_parameters(deck), "vdd_v": vdd}, "model", ["model.txt"])
    icarus(recovery_folder, {**model, **testbench_parameters(recovery_stimulus), "vdd_v": vdd}, "model",
           ["model.txt"])

    # COMPARISON
    # The parts and the level come first, since they have a figure even when a wake does not
    # settle in its conversion.
    model_wakes, model_unsettled = wake_times(os.path.join(folder, "model.txt"))
    transistor_wakes, transistor_unsettled = wake_times(os.path.join(folder, outputs[0]))
    print_figures({**recovery_figures(os.path.join(recovery_folder, "model.txt"),
                                      os.path.join(recovery_folder, outputs[0])),
                   **wake_part_figures(os.path.join(folder, "model.txt"), os.path.join(folder, outputs[0])),
                   **level_figures(model_wakes, transistor_wakes)})

    for drift in wake_post.DRIFTS:
        print(f"model wake {drift}: {model_wakes[drift]['wake'] * 1e9:.1f} ns, "
              f"transistors {transistor_wakes[drift]['wake'] * 1e9:.1f} ns", file=sys.stderr)
    for side, unsettled in (("model", model_unsettled), ("transistors", transistor_unsettled)):
        if unsettled:
            verb = "wake never settles" if len(unsettled) == 1 else "wakes never settle"
            raise MeasureError(f"in the {side} the {' and '.join(unsettled)} {verb} in the wake conversion, "
                               "so there is no wake-up time to compare")
    error = compare(model_wakes, transistor_wakes)
    figures = {
        "wake_error_pct": worst(list(error.values()), key=lambda value: value),
        "model_wake_ns": worst([wake["wake"] for wake in model_wakes.values()], key=lambda value: value) * 1e9,
        "transistor_wake_ns": worst([wake["wake"] for wake in transistor_wakes.values()],
                                    key=lambda value: value) * 1e9,
    }
    for name in error:
        figures[f"wake_error_{name}_pct"] = error[name]
        figures[f"model_wake_{name}_ns"] = model_wakes[name]["wake"] * 1e9
        figures[f"transistor_wake_{name}_ns"] = transistor_wakes[name]["wake"] * 1e9
    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RunError, KeyError, OSError) as error:
        print(f"model: no figure: {error}", file=sys.stderr)
        sys.exit(1)
