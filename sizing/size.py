#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

# The procedure is that of "A system for the design of CMOS operational amplifiers", section 2.2,
# run at the slow corner with exponents fitted from the kit in place of the square law.

DATA = Path(__file__).resolve().parent / "data"
TREF = 300.15  # K, 27 C
KELVIN = 273.15
BOLTZMANN_OVER_Q = 8.617333e-5  # V/K

# SPECIFICATION
TEMPS_C = (-40.0, 85.0)
GB_SPEC = 10e6  # Hz, every corner
SR_SPEC = 6e6  # V/s, 0.4 V amplification step slewed in under 70 ns
PM_SPEC = 65.0  # deg, with the zero moved to infinity by Rz = 1/gm6
CL_RESET = 6.4e-12  # F, 2 pF load plus Cs behind the switches
ZERO_RATIO = 10.0  # gm6/gm1, the zero placement of the original procedure

# FLOORS SET BY NOISE, OFFSET AND THE RESET LOOP
GM1_MIN = 150e-6
GM6_MIN = 1e-3

# INTERFACE AND OPERATING CHOICES
UNIT_S = 5.0  # W/L of one vbn finger, 5/1
SLOPE_N = 1.3  # weak-inversion slope factor
IC_PAIR = 0.3  # inversion coefficient of the input pair
VOV_MIRROR = 0.15  # V, overdrive of M3, M4 and M6
VDS5_MIN = 0.15  # V, tail headroom at ss_cold

# NETLIST CHOICES, FOR THE MIRROR RATIO CHECK
NETLIST_N5 = 3
NETLIST_N7 = 18
NETLIST_S4 = 42.0


# DATA
def read_columns(path, names):
    """Named columns of a sizing data file, temperature in C as 'temp'."""
    lines = [line.split() for line in Path(path).read_text().splitlines()
             if line.strip() and not line.lstrip().startswith(("*", "#"))]
    if not lines:
        raise ValueError(f"{path}: no header")
    header = ["temp" if name == "temp-sweep" else name for name in lines[0]]
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: a row does not have {len(header)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value that is not a number")
    columns = {}
    for name in ["temp", *names]:
        if name not in header:
            raise ValueError(f"{path}: no column {name}")
        columns[name] = table[:, header.index(name)]
    return columns


# STEP 1, EXPONENTS
def fit_power_law(temp_c, values):
    """Value at Tref and exponent a of values = value_ref * (T/Tref)^a."""
    temp_k = np.asarray(temp_c, dtype=float) + KELVIN
    values = np.asarray(values, dtype=float)
    if len(temp_k) != len(values) or len(values) < 2:
        raise ValueError("need two or more points")
    if np.any(values <= 0) or np.any(temp_k <= 0):
        raise ValueError("a power law needs positive values")
    exponent, intercept = np.polyfit(np.log(temp_k / TREF), np.log(values), 1)
    return math.exp(intercept), exponent


# STEP 2, PRE-DISTORTION
def worst_factor(exponent, temps_c=TEMPS_C):
    """Largest (Tref/T)^exponent over the temperature ends, and the end that gives it."""
    factors = [((TREF / (t + KELVIN)) ** exponent, t) for t in temps_c]
    return max(factors, key=lambda pair: (pair[0], pair[1]))


# STEP 3, COMPENSATION
def second_pole_ratio(pm_deg, rhp_zero_ratio=None):
    """p2/GB for a phase margin with p1 dominant.

    A right-half-plane zero at rhp_zero_ratio GB takes its own lag out of the margin. Without
    one the zero is taken as moved to infinity.
    """
    if not 0.0 < pm_deg < 90.0:
        raise ValueError(f"phase margin {pm_deg} deg is outside 0 to 90")
    if rhp_zero_ratio is None:
        return math.tan(math.radians(pm_deg))
    if not rhp_zero_ratio > 0.0:
        raise ValueError(f"zero ratio {rhp_zero_ratio} is not positive")
    lag = math.degrees(math.atan(1.0 / rhp_zero_ratio))
    if pm_deg + lag >= 90.0:
        raise ValueError(f"a zero at {rhp_zero_ratio:g} GB leaves no room for {pm_deg} deg")
    return 1.0 / math.tan(math.radians(90.0 - pm_deg - lag))


def miller_cc(p2_over_gb, load, zero_ratio):
    """Cc that puts p2 = gm6/CL at p2_over_gb GB when gm6 = zero_ratio gm1."""
    return p2_over_gb * load / zero_ratio


# STEP 5, SYSTEMATIC OFFSET
def mirror_s6(s4, s5, s7):
    """S6 from S6/S4 = 2 S7/S5, which makes V(n1) equal V(ng)."""
    return 2.0 * s7 * s4 / s5


def size(kn, kp, gmid, iref, a_mu, a_i, a_gmid, a_mu_p=None):
    """Sizes at the slow corner and Tref from the constants there and the exponents."""
    thermal_voltage = BOLTZMANN_OVER_Q * TREF
    a_mu_p = a_mu if a_mu_p is None else a_mu_p
    out = {}

    # pre-distortion: the pair works in weak inversion, where gm = I (gm/Id) and gm/Id
    # falls about as 1/T, so GB follows a_I + a_gmid; the paper's strong-inversion law
    # (a_mu + a_I)/2 is printed beside it and used for gm6 in moderate inversion
    out["gb_exponent"] = a_i + a_gmid
    out["gb_factor"], out["gb_worst_c"] = worst_factor(out["gb_exponent"])
    out["gb_strong_factor"], _ = worst_factor((a_mu + a_i) / 2)
    out["sr_factor"], out["sr_worst_c"] = worst_factor(a_i)
    ratio_exponent = (a_mu_p + a_i) / 2 - out["gb_exponent"]
    out["p2_factor"], out["p2_worst_c"] = worst_factor(ratio_exponent)
    gb = GB_SPEC * out["gb_factor"]
    sr = SR_SPEC * out["sr_factor"]
    out["gb_ref"], out["sr_ref"] = gb, sr

    # Cc from phase margin and load, gm1 = GB Cc, I5 = SR Cc
    p2_over_gb = second_pole_ratio(PM_SPEC) * out["p2_factor"]
    cc = miller_cc(p2_over_gb, CL_RESET, ZERO_RATIO)
    gm1 = 2 * math.pi * gb * cc
    if gm1 < GM1_MIN:
        gm1 = GM1_MIN
        cc = gm1 / (2 * math.pi * gb)
    i5 = max(sr * cc, 2 * gm1 / gmid)
    n5 = math.ceil(i5 / iref - 1e-9)
    i5 = n5 * iref
    out.update(p2_over_gb=p2_over_gb, cc=cc, gm1=gm1, n5=n5, i5=i5)

    # input pair from its inversion coefficient
    specific_current = 2 * SLOPE_N * kn * thermal_voltage**2
    out["s1"] = (i5 / 2) / (IC_PAIR * specific_current)
    out["gmid1_ic"] = 2 / (SLOPE_N * thermal_voltage * (1 + math.sqrt(1 + 4 * IC_PAIR)))

    # gm6 from the zero placement, then I6, S5, S7, and Rz moving the zero to infinity
    gm6 = max(ZERO_RATIO * gm1, GM6_MIN)
    s4 = 2 * (i5 / 2) / (kp * VOV_MIRROR**2)
    i6 = gm6 * VOV_MIRROR / 2
    n7 = math.ceil(i6 / iref - 1e-9)
    out.update(gm6=gm6, s4=s4, n7=n7, i6=n7 * iref, rz=1 / gm6)
    out["s5"], out["s7"] = UNIT_S * n5, UNIT_S * n7
    out["vdsat5"] = math.sqrt(2 * i5 / (kn * out["s5"]))
    out["vdsat5_ok"] = out["vdsat5"] <= VDS5_MIN

    # zero systematic offset
    out["s6"] = mirror_s6(s4, out["s5"], out["s7"])
    out["gm6_check"] = math.sqrt(2 * kp * out["s6"] * out["i6"])
    return out


def main(data=DATA):
    device = read_columns(data / "device.dat", ["kn", "kp", "gmid"])
    reference = read_columns(data / "reference.dat", ["iref"])
    kn, a_mu = fit_power_law(device["temp"], device["kn"])
    kp, a_mu_p = fit_power_law(device["temp"], device["kp"])
    gmid, a_gmid = fit_power_law(device["temp"], device["gmid"])
    iref, a_i = fit_power_law(reference["temp"], reference["iref"])
    result = size(kn, kp, gmid, iref, a_mu, a_i, a_gmid, a_mu_p)

    print("FITTED AT SS, -40 TO 85 C, AS (T/Tref)^a")
    print(f"  a_mu (nfet k')      {a_mu:7.3f}   k'n(Tref) = {kn * 1e6:6.1f} uA/V^2")
    print(f"  a_mu (pfet k')      {a_mu_p:7.3f}   k'p(Tref) = {kp * 1e6:6.1f} uA/V^2")
    print(f"  a_I  (reference)    {a_i:7.3f}   Iref(Tref) = {iref * 1e6:5.2f} uA")
    print(f"  a_gmid (input pair) {a_gmid:7.3f}   gm/Id(Tref) = {gmid:5.1f} 1/V")
    print("PRE-DISTORTED TARGETS AT TREF")
    print(f"  GB  {result['gb_ref'] / 1e6:6.2f} MHz  factor {result['gb_factor']:.3f} "
          f"from {result['gb_worst_c']:g} C (weak inversion, exponent {result['gb_exponent']:.3f}); "
          f"square law would give {result['gb_strong_factor']:.3f}")
    print(f"  SR  {result['sr_ref'] / 1e6:6.2f} V/us  factor {result['sr_factor']:.3f} "
          f"from {result['sr_worst_c']:g} C")
    print(f"  p2/GB {result['p2_over_gb']:5.2f}  factor {result['p2_factor']:.3f} "
          f"from {result['p2_worst_c']:g} C")
    print("SIZES AT THE SLOW CORNER")
    print(f"  Cc   {result['cc'] * 1e12:6.2f} pF")
    print(f"  gm1  {result['gm1'] * 1e6:6.1f} uS   S1 = S2 = {result['s1']:6.1f} "
          f"(gm/Id {result['gmid1_ic']:.1f} at IC {IC_PAIR})")
    print(f"  I5   {result['i5'] * 1e6:6.2f} uA   M5 {result['n5']} fingers, S5 = {result['s5']:g}, "
          f"Vdsat5 {result['vdsat5']:.3f} V ({'within' if result['vdsat5_ok'] else 'over'} "
          f"{VDS5_MIN} V)")
    print(f"  S3 = S4 {result['s4']:6.1f}")
    print(f"  gm6  {result['gm6'] * 1e3:6.2f} mS   I6 {result['i6'] * 1e6:6.1f} uA, "
          f"M7 {result['n7']} fingers, S7 = {result['s7']:g}")
    print(f"  S6   {result['s6']:6.1f}   (S6/S4 = 2 S7/S5; square-law gm6 "
          f"{result['gm6_check'] * 1e3:.2f} mS)")
    print(f"  Rz   {result['rz']:6.0f} ohm  (1/gm6)")
    netlist_s6 = mirror_s6(NETLIST_S4, UNIT_S * NETLIST_N5, UNIT_S * NETLIST_N7)
    print("NETLIST MIRROR RATIO")
    print(f"  M5 {NETLIST_N5} and M7 {NETLIST_N7} fingers, S4 = {NETLIST_S4:g}: S6 = {netlist_s6:g}")
    return result


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"size.py: {error}")
