"""Model bench: block runs give the real-number model its parameters, and the model's wake-up
time is compared with the transistors' in the wake testbench's own deck."""

import os
import re
import subprocess
import sys

import numpy as np

import wake_post
from measure import MeasureError, edges, final_value, read_complex, read_point, read_wrdata, worst
from model_deck import stimulus
from model_extract import bias_time, capacitance, open_loop, slew_rate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WAKE_DECK = os.path.join(ROOT, "bench", "wake.sp")
BLOCK_DECKS = os.path.join(ROOT, "model")
SOURCES = [os.path.join(ROOT, path) for path in
           ("rtl/frostamp_seq.sv", "bench/wake_logic.sv", "model/frostamp_model.sv", "bench/model_tb.sv")]
TOP = "frostamp_model_tb"
STIMULUS = "model_stimulus.txt"

# Op-amp output from 0.9 V at the open-loop operating point. In precharge the gain is only 6 to 25
# and pre pulls n1 towards its replica, so the output sits up to about 0.25 V off (sf, -40 C), as
# it does in the stage's reset phase while pre is high. There the band only rejects a loop that
# has run towards a rail.
OPERATING_BAND = {"run": 50e-3, "pre": 0.4}
INPUT_AT_HZ = 1e6        # frequency of the capacitance readings
EDGE_GUARD = 10e-9       # final values end this far ahead of the next input edge
SEQUENCE_MATCH = 5e-9    # the model's and the transistors' logic edges, bridges and buffers apart


class RunError(Exception):
    pass


# DECKS
def build_deck(text, header, netlist, params=None):
    """A deck with the corner's header and cells included after its title line."""
    title, _, body = text.partition("\n")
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
    overrides = [f"-P{TOP}.{name}={value}" if isinstance(value, int) else f"-P{TOP}.{name}={value:.9g}"
                 for name, value in parameters.items()]
    run(["iverilog", "-g2012", "-s", TOP, "-o", f"{log}.vvp"] + overrides + SOURCES, folder,
        f"{log}_compile.log", [f"{log}.vvp"])
    run(["vvp", "-n", f"{log}.vvp"], folder, f"{log}.log", outputs)
    with open(os.path.join(folder, f"{log}.log")) as handle:
        report = {}
        for name, value in re.findall(r"^(\w+) = (\S+)$", handle.read(), re.MULTILINE):
            report.setdefault(name, []).append(float(value))
    return report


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
    block(folder, "bias_wake", header, netlist, ["bias_wake.txt"], {"tpre": pre_ns * 1e-9})
    return bias_figures(folder)


def bias_figures(folder):
    run_ = read_wrdata(os.path.join(folder, "bias_wake.txt"), ["v(vbn)", "v(vbp)", "v(pd)", "v(pre)"])
    time = run_["time"]
    falls = edges(time, run_["v(pre)"], rising=False)
    if len(falls) != 1:
        raise MeasureError(f"expected one fall of pre, found {len(falls)}")
    return {"t_bias_ns": bias_time(time, [run_["v(vbn)"], run_["v(vbp)"]], falls[0], time[-1]) * 1e9}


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
            figures.update(a_pre=dc_gain, gb_pre_hz=bandwidth)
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


# WAKE TIMES
def wake_times(path):
    """Release, pre's and ready's delays and wake-up time of each measured wake, as the wake
    testbench takes them."""
    run_ = read_wrdata(path, wake_post.COLUMNS)
    events = wake_post.wake_events(run_)
    conversion_ends = edges(run_["time"], run_["v(phi2)"], rising=False)
    for drift, event in events.items():
        window = conversion_ends[conversion_ends > event["release"]][0] - wake_post.PHASE_END_GUARD - event["release"]
        if event["wake"] >= window:
            raise MeasureError(f"{os.path.basename(path)}: the {drift} wake never settles in its conversion, "
                               "so there is no wake-up time to compare")
    return events


def compare(model, transistors):
    """Relative error of the model's wake-up time for each drift, in percent, once both have
    seen the same sequence."""
    if sorted(model) != sorted(transistors):
        raise MeasureError("the model and the transistors were woken after different drifts")
    error = {}
    for name in model:
        for event in ("release", "pre", "ready"):
            if abs(model[name][event] - transistors[name][event]) > SEQUENCE_MATCH:
                raise MeasureError(f"the {name} wake's {event} is at {model[name][event]:.5g} s in the model and "
                                   f"{transistors[name][event]:.5g} s in the transistors")
        error[name] = abs(model[name]["wake"] - transistors[name]["wake"]) / transistors[name]["wake"] * 100
    return error


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(WAKE_DECK) as handle:
        wake_deck = handle.read()
    deck = stimulus(wake_deck, vdd)
    outputs = written(wake_deck)
    if len(outputs) != 1:
        raise MeasureError(f"the wake deck writes {len(outputs)} waveform files, not one")
    write_stimulus(folder, deck["events"])

    # The transistor wake is the longest run, so it goes first, beside the block runs.
    transistors = spice(folder, "wake", build_deck(wake_deck, header, netlist), outputs, wait=False)
    try:
        pre_ns, ready_ns = sequence_times(folder, deck)
        parameters = bias_parameters(folder, header, netlist, pre_ns)
        parameters.update(step_parameters(folder, header, netlist))
        parameters.update(open_loop_parameters(folder, header, netlist))
        parameters.update(capacitor_parameters(folder, header, netlist))
    finally:
        process, log = transistors
        if sys.exc_info()[0] is not None:
            process.kill()
        process.wait()
        log.close()
    check(process.returncode, folder, "wake.log", outputs)

    # MODEL
    model = {name: parameters[name] for name in ("gb_hz", "slew_v_per_s", "a0", "a_pre", "vos_v", "t_bias_ns",
                                                 "cs_pf", "cf_pf")}
    model["cin_pf"] = parameters["cin_opamp_pf"] + parameters["csum_pf"]
    print_figures({
        "gb_mhz": model["gb_hz"] / 1e6,
        "slew_v_per_us": model["slew_v_per_s"] / 1e6,
        "slew_rise_v_per_us": parameters["slew_rise_v_per_s"] / 1e6,
        "slew_fall_v_per_us": parameters["slew_fall_v_per_s"] / 1e6,
        "a0": model["a0"],
        "a_pre": model["a_pre"],
        "gb_pre_mhz": parameters["gb_pre_hz"] / 1e6,
        "vos_mv": model["vos_v"] * 1e3,
        "t_bias_ns": model["t_bias_ns"],
        "cs_pf": model["cs_pf"],
        "cf_pf": model["cf_pf"],
        "cin_pf": model["cin_pf"],
        "beta_amp": model["cf_pf"] / (model["cf_pf"] + model["cs_pf"] + model["cin_pf"]),
        "pre_ns": pre_ns,
        "ready_ns": ready_ns,
    })
    icarus(folder, {**model, **testbench_parameters(deck), "vdd_v": vdd}, "model", ["model.txt"])

    # COMPARISON
    # The worse of the two drift cases is the figure.
    model_wakes = wake_times(os.path.join(folder, "model.txt"))
    transistor_wakes = wake_times(os.path.join(folder, outputs[0]))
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
