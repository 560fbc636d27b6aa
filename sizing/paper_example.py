#!/usr/bin/env python3
import math
import sys

import size

# The example of "A system for the design of CMOS operational amplifiers", section 3, through the
# steps of its section 2.2. This run keeps the paper's own square law, gm = (2 k' S I)^0.5, where
# size.py uses the inversion level, and it pre-distorts nothing, because the text gives no legible
# temperature range or exponents for the example and the program reports the GB specification
# itself at the reference temperature.

EPSILON_OX = 3.9 * 8.854e-12  # F/m
GRID_UM = 1.0  # every published width is a whole micrometre

# SPECIFICATION, SECTION 3
# Neither the supply nor the load is legible in the text. +-5 V gives back the program's own
# output and common-mode limits, and 20 pF gives back its M1 of 27/10 through steps 1 to 4, so
# M1 is no independent check.
SPEC = {
    "gb": 1e6,  # Hz
    "pm": 60.0,  # deg
    "sr": 2e6,  # V/s
    "vin_min": -3.0,  # V
    "vin_max": 3.0,
    "vout_min": -4.0,
    "vout_max": 4.0,
    "vdd": 5.0,
    "vss": -5.0,
    "load": 20e-12,  # F
}

# SLOW PROCESS, SECTION 2.1
# The oxide prints as 4.2E-06 under a heading in metres. Read in centimetres, the unit of the
# mobilities beside it, it is 42 nm. The p threshold prints as -1.000E-01, and -1.0 V is what
# equation 5 needs to give back the program's 4.1 V common-mode limit.
PROCESS = {
    "vtn": 1.0,  # V
    "vtp": 1.0,  # V, magnitude
    "tox": 42e-9,  # m
    "mu_n": 400e-4,  # m^2/(V s)
    "mu_p": 170e-4,
    "length_um": 10.0,  # every device, section 2.5
}

# PUBLISHED RESULTS, SECTIONS 2.5 AND 3
PUBLISHED_WIDTHS_UM = {"M1": 27, "M2": 27, "M3": 8, "M4": 8, "M5": 12, "M6": 238, "M7": 197,
                       "M8": 12}
PUBLISHED_AREA_UM2 = 5290
PUBLISHED = {  # specification, program, SPICE at slow-slow and room temperature
    "gain_db": (">= 60", 76, 89),
    "gb_mhz": (">= 1", 1.0, 1.1),
    "pm_deg": (">= 60", 64, 65),
    "sr_v_us": (">= 2", 2, 2),
    "psrr_db": (">= 80", 84, 93),
    "vin_min": ("<= -3", -3, -3.5),
    "vin_max": (">= 3", 4.1, 4.5),
    "vout_min": ("<= -4", -4.3, -4.6),
    "vout_max": (">= 4", 4.0, 4.1),
}
ROWS = (
    ("gain_db", "DC gain", "dB"),
    ("gb_mhz", "GB", "MHz"),
    ("pm_deg", "phase margin", "deg"),
    ("sr_v_us", "slew rate", "V/us"),
    ("psrr_db", "PSRR", "dB"),
    ("vin_min", "input common mode, low", "V"),
    ("vin_max", "input common mode, high", "V"),
    ("vout_min", "output, low", "V"),
    ("vout_max", "output, high", "V"),
)

POSITIVE = ("gb", "pm", "sr", "load", "vtn", "vtp", "tox", "mu_n", "mu_p", "length_um")


# INPUTS
def check_inputs(spec, process):
    """Raise ValueError on a missing, non-numeric or impossible figure."""
    figures = {**spec, **process}
    missing = sorted((set(SPEC) | set(PROCESS)) - set(figures))
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} = {value!r} is not a number")
    for name in POSITIVE:
        if figures[name] <= 0:
            raise ValueError(f"{name} = {figures[name]!r} is not positive")
    for low, high in (("vss", "vin_min"), ("vin_min", "vin_max"), ("vin_max", "vdd"),
                      ("vss", "vout_min"), ("vout_min", "vout_max"), ("vout_max", "vdd")):
        if not figures[low] < figures[high]:
            raise ValueError(f"{low} = {figures[low]!r} is not below {high} = {figures[high]!r}")


def drawn(ratio, length_um):
    """W/L once W is rounded up to the grid."""
    width_um = math.ceil(ratio * length_um / GRID_UM - 1e-9) * GRID_UM
    return width_um / length_um


# SIZING, SECTION 2.2
def size_example(spec=SPEC, process=PROCESS, zero_ratio=size.ZERO_RATIO):
    """Drawn widths, Cc and currents of the example, and the k' values they came from."""
    check_inputs(spec, process)
    length = process["length_um"]
    cox = EPSILON_OX / process["tox"]
    kn, kp = process["mu_n"] * cox, process["mu_p"] * cox

    # steps 1 to 3, with the right-half-plane zero of the original circuit kept at zero_ratio GB
    p2_over_gb = size.second_pole_ratio(spec["pm"], zero_ratio)
    cc = size.miller_cc(p2_over_gb, spec["load"], zero_ratio)
    gm1 = 2 * math.pi * spec["gb"] * cc
    i5 = spec["sr"] * cc

    # Each width is rounded as soon as it is found, and later steps take the drawn ratio, so
    # that M7 mirrors the M5 that is drawn.

    # step 4
    s1 = drawn(gm1**2 / (kn * i5), length)

    # steps 5 to 7
    gm6 = zero_ratio * gm1
    vdsat6 = spec["vdd"] - spec["vout_max"]
    s6 = drawn(gm6 / (kp * vdsat6), length)
    i6 = gm6**2 / (2 * kp * s6)

    # step 8, Vdsat5 from equation 4 at the lowest common-mode input
    vdsat5 = spec["vin_min"] - spec["vss"] - process["vtn"] - math.sqrt(i5 / (kn * s1))
    if vdsat5 <= 0:
        raise ValueError(f"M5 has no headroom at a common-mode input of {spec['vin_min']} V")
    s5 = drawn(2 * i5 / (kn * vdsat5**2), length)

    # steps 9 and 10, S6/S4 = 2 S7/S5 solved for S4
    s7 = drawn(i6 / i5 * s5, length)
    s4 = drawn(s6 / size.mirror_s6(1.0, s5, s7), length)

    ratios = {"M1": s1, "M2": s1, "M3": s4, "M4": s4, "M5": s5, "M6": s6, "M7": s7, "M8": s5}
    widths = {name: round(ratio * length, 6) for name, ratio in ratios.items()}
    return {"kn": kn, "kp": kp, "p2_over_gb": p2_over_gb, "cc": cc, "gm1": gm1, "gm6": gm6,
            "i5": i5, "vdsat5": vdsat5, "widths_um": widths}


# ANALYSIS, SECTION 2.3
def analyse(widths_um, cc, i5, spec=SPEC, process=PROCESS):
    """Figures of drawn widths on the square law, with M8 = M5 carrying I5."""
    length = process["length_um"]
    cox = EPSILON_OX / process["tox"]
    kn, kp = process["mu_n"] * cox, process["mu_p"] * cox
    ratio = {name: width / length for name, width in widths_um.items()}
    i6 = i5 * ratio["M7"] / ratio["M5"]
    gm1 = math.sqrt(kn * ratio["M1"] * i5)
    gm6 = math.sqrt(2 * kp * ratio["M6"] * i6)
    gb = gm1 / (2 * math.pi * cc)
    p2 = gm6 / (2 * math.pi * spec["load"])
    zero = gm6 / (2 * math.pi * cc)
    pm = 90.0 - math.degrees(math.atan(gb / p2)) - math.degrees(math.atan(gb / zero))
    return {
        "gb_mhz": gb / 1e6,
        "pm_deg": pm,
        "sr_v_us": i5 / cc / 1e6,
        "vin_min": (spec["vss"] + math.sqrt(i5 / (kn * ratio["M1"])) + process["vtn"]
                    + math.sqrt(2 * i5 / (kn * ratio["M5"]))),
        "vin_max": (spec["vdd"] - math.sqrt(i5 / (kp * ratio["M3"])) - process["vtp"]
                    + process["vtn"]),
        "vout_min": spec["vss"] + math.sqrt(2 * i6 / (kn * ratio["M7"])),
        "vout_max": spec["vdd"] - math.sqrt(2 * i6 / (kp * ratio["M6"])),
        "i6": i6,
        "gm6_over_gm1": gm6 / gm1,
        "power": (spec["vdd"] - spec["vss"]) * (2 * i5 + i6),
        "area_um2": sum(widths_um.values()) * length,
    }


# TABLE
def cell(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def main(spec=SPEC, process=PROCESS):
    result = size_example(spec, process)
    ours = analyse(result["widths_um"], result["cc"], result["i5"], spec, process)
    theirs = analyse(PUBLISHED_WIDTHS_UM, result["cc"], result["i5"], spec, process)

    print(f"SQUARE LAW, SLOW PROCESS: k'n = {result['kn'] * 1e6:.1f} uA/V^2, "
          f"k'p = {result['kp'] * 1e6:.1f} uA/V^2")
    print(f"  p2/GB {result['p2_over_gb']:.3f} with the zero at {size.ZERO_RATIO:g} GB, "
          f"Cc {result['cc'] * 1e12:.2f} pF, gm1 {result['gm1'] * 1e6:.1f} uS, "
          f"I5 {result['i5'] * 1e6:.2f} uA, Vdsat5 {result['vdsat5']:.3f} V")
    print()
    header = (f"{'figure':<24} {'unit':<5} {'spec':>6} {'program':>8} {'SPICE':>6} "
              f"{'this run':>9} {'paper W':>8}")
    print(header)
    print("-" * len(header))
    for key, label, unit in ROWS:
        limit, program, spice = PUBLISHED[key]
        print(f"{label:<24} {unit:<5} {limit:>6} {program:>8g} {spice:>6g} "
              f"{cell(ours.get(key), 2):>9} {cell(theirs.get(key), 2):>8}")
    print()
    header = f"{'device':<8} {'paper W':>8} {'this run W':>11}   (um, L = {process['length_um']:g} um)"
    print(header)
    print("-" * len(header))
    for name, width in PUBLISHED_WIDTHS_UM.items():
        print(f"{name:<8} {width:>8g} {result['widths_um'][name]:>11g}")
    print(f"{'area':<8} {PUBLISHED_AREA_UM2:>8g} {ours['area_um2']:>11g}   (um2)")
    print()
    print("paper W: the same analysis on the published widths, with this run's Cc and I5")
    print(f"I6 {ours['i6'] * 1e6:.1f} uA and gm6/gm1 {ours['gm6_over_gm1']:.2f} on this run's "
          f"widths, {theirs['i6'] * 1e6:.1f} uA and {theirs['gm6_over_gm1']:.2f} on the paper's; "
          f"power {ours['power'] * 1e3:.2f} and {theirs['power'] * 1e3:.2f} mW")
    return result, ours, theirs


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"paper_example.py: {error}")
