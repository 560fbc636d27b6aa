import os
import re
import subprocess
import sys
from pathlib import Path

import seq_flow

RTL = "rtl/frostamp_seq.sv"
TESTBENCH = "bench/seq_tb.sv"
CELL_MODELS = ["{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
               "{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"]

# The design's own counts; a short set given to the design, so that no check is right only by
# the defaults; and the routed netlist under the kit's functional cell models, where unknowns
# that the RTL's if/else hides reach the outputs.
RUNS = {
    "own": ["-g2012", RTL, TESTBENCH],
    "short": ["-g2012", "-Pseq_tb.SET_COUNTS=1", "-Pseq_tb.PRE_CYCLES=3", "-Pseq_tb.READY_CYCLES=7", RTL, TESTBENCH],
    "routed": ["-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", *CELL_MODELS, "{netlist}", TESTBENCH],
}


class BenchError(Exception):
    pass


def summary(text):
    """The failure and unknown-output counts that one run of the testbench printed."""
    counts = {}
    for name in ("failures", "unknown_outputs"):
        lines = [line for line in text.splitlines() if line.startswith(name)]
        if len(lines) != 1:
            raise BenchError(f"the testbench printed {len(lines)} lines of {name}")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0].strip())
        if not match:
            raise BenchError(f"unreadable summary line: {lines[0].strip()}")
        counts[name] = int(match[1])
    return counts["failures"], counts["unknown_outputs"]


def run(command, log):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if done.returncode:
        raise BenchError(f"{command[0]} failed ({done.returncode}), see {log}:\n" + "\n".join(text.splitlines()[-10:]))
    return text


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    results = seq_flow.build(work / "flow", ["RESULTS_DIR"])["RESULTS_DIR"]
    netlist = Path(results) / "6_final.v"
    if not netlist.is_file():
        raise BenchError(f"the flow wrote no {netlist}")

    failures = unknown_outputs = 0
    for name, arguments in RUNS.items():
        program = work / f"seq_tb_{name}.vvp"
        sources = [argument.format(netlist=netlist, pdk=os.environ["PDK_ROOT"]) for argument in arguments]
        run(["iverilog", "-o", str(program), *sources], work / f"compile_{name}.log")
        text = run(["vvp", "-n", str(program)], work / f"run_{name}.log")
        counts = summary(text)
        print(f"{name}: failures {counts[0]}, unknown outputs {counts[1]}", file=sys.stderr)
        failures += counts[0]
        unknown_outputs += counts[1]
        for line in text.splitlines():
            if line.startswith("FAIL"):
                print(f"{name}: {line}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, seq_flow.FlowError, KeyError, OSError) as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        sys.exit(1)
