import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CONFIG = Path("flow/config.mk").resolve()
SDC = Path("flow/frostamp_seq.sdc").resolve()
CORNERS = ("slow", "fast")

# The SDC, with its loads, is read before the SPEF, because a load set after the SPEF is timed
# wrongly until the SPEF is read again.
STA = """\
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_verilog {results}/6_final.v
link_design frostamp_seq
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"
"""


class FlowError(Exception):
    pass


def flow_variables(text, names):
    """The values that the flow's print-NAME targets printed."""
    found = dict(re.findall(r"(?m)^([A-Z_]+): (.*)$", text))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow printed no {', '.join(missing)}")
    return {name: found[name].strip() for name in names}


def slacks(text):
    """Worst setup and hold slack in ns from the STA log."""
    problems = [line for line in text.splitlines() if re.match(r"\s*(Error|Warning)\b", line)]
    if problems:
        raise FlowError(f"STA: {problems[0].strip()}")
    values = {}
    for check in ("setup", "hold"):
        lines = re.findall(rf"(?m)^{check}_slack (\S+)$", text)
        if len(lines) != 1:
            raise FlowError(f"STA printed {len(lines)} {check} slacks")
        try:
            value = float(lines[0])
        except ValueError:
            raise FlowError(f"STA printed a {check} slack of {lines[0]}") from None
        # OpenSTA gives 1e30 where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"no constrained {check} path (slack {lines[0]})")
        values[check] = value
    return values["setup"], values["hold"]


def route_violations(text):
    """Entries in the detailed router's violation report; an empty report is a clean route."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and line.startswith(("\t", " "))):
            raise FlowError(f"unexpected line in the routing report: {line.strip()}")
    return count


def run(command, log, cwd):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} failed ({done.returncode}), see {log}:\n" + "\n".join(tail))
    return log.read_text()


def build(work, names):
    """Run the stock flow from scratch in work and return the flow's values of names."""
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    run([*make, "finish"], work / "flow.log", work)
    return flow_variables(run([*make, "-s", *(f"print-{name}" for name in names)], work / "print.log", work), names)


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow"

    # FLOW FROM SCRATCH
    names = ["RESULTS_DIR", "REPORTS_DIR", *(f"{corner.upper()}_LIB_FILES" for corner in CORNERS)]
    told = build(work, names)

    # ONE STA RUN A CORNER
    figures = {}
    for corner in CORNERS:
        script = work / f"sta_{corner}.tcl"
        script.write_text(STA.format(libs=told[f"{corner.upper()}_LIB_FILES"], results=told["RESULTS_DIR"], sdc=SDC))
        text = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], work / f"sta_{corner}.log", work)
        figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = slacks(text)

    report = Path(told["REPORTS_DIR"]) / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"the detailed router wrote no {report}")
    figures["route_violations"] = route_violations(report.read_text())

    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {figures['route_violations']}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, KeyError, OSError) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        sys.exit(1)
