import os
import sys

from measure import (OPERATING_POINT, MeasureError, check_operating_point, gain_margin, loop_gain,
                     phase_margin, read_complex, read_point)

PROBES = ["v(xa)", "v(out)", "i(vmeas)", "i(vinj)"]
LOOPS = ["amp", "reset"]


def read_loop(folder, loop):
    """Frequency and loop gain of one configuration, after its operating-point check."""
    check_operating_point(read_point(os.path.join(folder, f"loop_{loop}_op.txt"), list(OPERATING_POINT)))
    voltage_run = read_complex(os.path.join(folder, f"loop_{loop}_v.txt"), PROBES)
    current_run = read_complex(os.path.join(folder, f"loop_{loop}_i.txt"), PROBES)
    if len(voltage_run["frequency"]) != len(current_run["frequency"]):
        raise MeasureError("the two injections were swept over different frequencies")
    return voltage_run["frequency"], loop_gain(voltage_run, current_run)


def margins(folder, loop):
    frequency, gain = read_loop(folder, loop)
    phase, crossover = phase_margin(frequency, gain)
    gain_db, phase_crossover = gain_margin(frequency, gain)
    return {f"pm_{loop}_deg": phase, f"crossover_{loop}_mhz": crossover / 1e6,
            f"gm_{loop}_db": gain_db, f"f180_{loop}_mhz": phase_crossover / 1e6}


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        results = [margins(folder, loop) for loop in LOOPS]
    except (MeasureError, KeyError) as error:
        print(f"loop: no figure: {error}", file=sys.stderr)
        return 1
    for figures in results:
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
