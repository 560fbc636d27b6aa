import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/frostamp_seq.sv", "bench/seq_tb.sv"]

# The sequencer's own counts, and a short set, so that no count is right only by its default
PARAMETER_SETS = {"own": {}, "short": {"PRE_CYCLES": 3, "READY_CYCLES": 7}}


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
    failures = unknown_outputs = 0
    for name, parameters in PARAMETER_SETS.items():
        program = work / f"seq_tb_{name}.vvp"
        overrides = [f"-Pseq_tb.{key}={value}" for key, value in parameters.items()]
        run(["iverilog", "-g2012", *overrides, "-o", str(program), *SOURCES], work / f"compile_{name}.log")
        text = run(["vvp", "-n", str(program)], work / f"run_{name}.log")
        counts = summary(text)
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
    except (BenchError, KeyError, OSError) as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        sys.exit(1)
