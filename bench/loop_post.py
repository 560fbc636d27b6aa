"""Phase margins of the amplification and reset loops from the loop bench."""

import os
import sys

from measure import MeasureError, loop_gain, phase_margin, read_complex, read_point

OPERATING_POINT = {"v(sum)": 0.9, "v(out)": 0.9}  # V, intended with vcm at 0.9 V
OPERATING_BAND = 50e-3
PROBES = ["v(xa)", "v(out)", "i(vmeas)", "i(vinj)"]
LOOPS = {"amp": "pm_amp_deg", "reset": "pm_reset_deg"}


def check_operating_point(values):
    for node, intended in OPERATING_POINT.items():
        if abs(values[node] - intended) > OPERATING_BAND:
            raise MeasureError(f"{node} is {values[node]:.4f} V, more than 50 mV from {intended} V")


def margin(folder, loop):
    check_operating_point(read_point(os.path.join(folder, f"loop_{loop}_op.txt"), list(OPERATING_POINT)))
    voltage_run = read_complex(os.path.join(folder, f"loop_{loop}_v.txt"), PROBES)
    current_run = read_complex(os.path.join(folder, f"loop_{loop}_i.txt"), PROBES)
    if len(voltage_run["frequency"]) != len(current_run["frequency"]):
        raise MeasureError("the two injections were swept over different frequencies")
    return phase_margin(voltage_run["frequency"], loop_gain(voltage_run, current_run))


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        results = {loop: margin(folder, loop) for loop in LOOPS}
    except (MeasureError, KeyError) as error:
        print(f"loop: no figure: {error}", file=sys.stderr)
        return 1
    for loop, name in LOOPS.items():
        print(f"{name} = {results[loop][0]:.4g}")
        print(f"crossover_{loop}_mhz = {results[loop][1] / 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
