import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
from measure import edges, loop_gain, read_complex, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ss_cold_high")
SIZE = (6.4, 3.6)
DPI = 100


def finish(figure, run, path):
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def wake(results, run, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = read_wrdata(os.path.join(results, "wake", corner, "wake.txt"), ["v(out)", "v(pd)", "v(ready)"])
        time = data["time"]
        # the first measured wake, out drifted to vssa during the sleep
        release = edges(time, data["v(pd)"], rising=False)[1]
        window = (time >= release - 0.1e-6) & (time <= release + 1.6e-6)
        axis.plot((time[window] - release) * 1e9, data["v(out)"][window], label=corner)
    axis.axhline(1.3, color="0.6", linewidth=0.6)
    axis.set_xlabel("time from pd release (ns)")
    axis.set_ylabel("out (V)")
    axis.set_title("Wake from power-down, vin = 1.0 V, out at vssa during the sleep")
    axis.legend(fontsize=8)
    finish(figure, run, path)


def settle(results, run, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = read_wrdata(os.path.join(results, "settle", corner, "settle.txt"), ["v(out)", "v(phi2)"])
        time = data["time"]
        # the second amplification phase, whose output follows one of 0.5 V
        start = edges(time, data["v(phi2)"], rising=True)[1]
        window = (time >= start - 0.2e-6) & (time <= start + 1.2e-6)
        axis.plot((time[window] - start) * 1e9, data["v(out)"][window], label=corner)
    axis.set_xlabel("time from phi2 rising (ns)")
    axis.set_ylabel("out (V)")
    axis.set_title("Amplification phase of the 1.3 V conversion, after a 0.5 V one")
    axis.legend(fontsize=8)
    finish(figure, run, path)


def loop(results, run, path):
    probes = ["v(xa)", "v(out)", "i(vmeas)", "i(vinj)"]
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for loop_name, style in (("amp", "-"), ("reset", "--")):
        for corner, color in (("tt", "C0"), ("ss_cold", "C1"), ("ff_hot", "C3")):
            folder = os.path.join(results, "loop", corner)
            voltage_run = read_complex(os.path.join(folder, f"loop_{loop_name}_v.txt"), probes)
            current_run = read_complex(os.path.join(folder, f"loop_{loop_name}_i.txt"), probes)
            frequency = voltage_run["frequency"]
            gain = loop_gain(voltage_run, current_run)
            label = f"{loop_name}, {corner}"
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=color, label=label)
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), style, color=color, label=label)
    magnitude.axhline(0, color="0.6", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title("Loop gain, amplification (solid) and reset (dashed) phases")
    magnitude.legend(fontsize=7, ncol=2)
    phase.axhline(-180, color="0.6", linewidth=0.6)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    finish(figure, run, path)


def noise(results, run, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, density = np.loadtxt(os.path.join(results, "noise", corner, "noise_density.txt"),
                                        skiprows=1, unpack=True)
        axis.loglog(frequency, density * 1e9, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("Output noise density, amplification phase, from .noise")
    axis.legend(fontsize=8)
    finish(figure, run, path)


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    results, run = sys.argv[1:]
    here = os.path.dirname(os.path.abspath(__file__))
    for name, plot in (("wake", wake), ("settle", settle), ("loop_gain", loop), ("noise_density", noise)):
        plot(results, run, os.path.join(here, f"{name}.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
