import math

import numpy as np
import pytest

import size

TEMPS = np.arange(-40.0, 90.0, 5.0)


def power_law(value_ref, exponent):
    return value_ref * ((TEMPS + size.KELVIN) / size.TREF) ** exponent


def write_table(path, header, columns):
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    path.write_text(f"* made by a test\n {header}\n{rows}\n")
    return path


# EXPONENTS
@pytest.mark.parametrize("exponent", [-1.5, -0.7, 0.6, 1.2])
def test_power_law_recovers_exponent_and_value(exponent):
    value_ref, fitted = size.fit_power_law(TEMPS, power_law(2.5e-4, exponent))
    assert fitted == pytest.approx(exponent, abs=1e-9)
    assert value_ref == pytest.approx(2.5e-4, rel=1e-9)


def test_exponents_from_data_files(tmp_path):
    device = write_table(tmp_path / "device.dat", "temp-sweep kn kp gmid",
                         [TEMPS, power_law(2e-4, -1.4), power_law(6e-5, -1.1),
                          power_law(22.0, -0.7)])
    reference = write_table(tmp_path / "reference.dat", "temp-sweep iref",
                            [TEMPS, power_law(8e-6, 0.6)])
    columns = size.read_columns(device, ["kn", "kp", "gmid"])
    assert size.fit_power_law(columns["temp"], columns["kn"])[1] == pytest.approx(-1.4)
    assert size.fit_power_law(columns["temp"], columns["gmid"])[1] == pytest.approx(-0.7)
    columns = size.read_columns(reference, ["iref"])
    iref, a_i = size.fit_power_law(columns["temp"], columns["iref"])
    assert (iref, a_i) == (pytest.approx(8e-6), pytest.approx(0.6))


def test_power_law_rejects_non_positive_values():
    with pytest.raises(ValueError):
        size.fit_power_law(TEMPS, -power_law(1.0, 1.0))


# PRE-DISTORTION
def test_worst_end_is_hot_for_a_falling_figure_in_either_order():
    hot_first = size.worst_factor(-0.5, (85.0, -40.0))
    cold_first = size.worst_factor(-0.5, (-40.0, 85.0))
    assert hot_first == cold_first
    assert hot_first[1] == 85.0
    assert hot_first[0] == pytest.approx((358.15 / 300.15) ** 0.5)


def test_worst_end_is_cold_for_a_rising_figure_in_either_order():
    hot_first = size.worst_factor(0.6, (85.0, -40.0))
    cold_first = size.worst_factor(0.6, (-40.0, 85.0))
    assert hot_first == cold_first
    assert hot_first[1] == -40.0
    assert hot_first[0] == pytest.approx((300.15 / 233.15) ** 0.6)


def test_predistorted_gb_meets_the_spec_at_both_ends():
    result = size.size(2e-4, 6e-5, 22.0, 8e-6, a_mu=-1.4, a_i=0.6, a_gmid=-0.9)
    for temp in (-40.0, 85.0):
        ratio = ((temp + size.KELVIN) / size.TREF) ** (0.6 - 0.9)
        assert result["gb_ref"] * ratio >= size.GB_SPEC * (1 - 1e-12)
    assert result["gb_worst_c"] == 85.0
    assert result["gm1"] == pytest.approx(2 * math.pi * result["gb_ref"] * result["cc"])


# MIRROR RATIO
def test_mirror_ratio_gives_known_s6():
    assert size.mirror_s6(21.0, 15.0, 90.0) == 252.0
    assert size.mirror_s6(12.0, 10.0, 65.0) == 156.0


def test_mirror_ratio_holds_in_the_sizes():
    result = size.size(2e-4, 6e-5, 22.0, 8e-6, a_mu=-1.4, a_i=0.6, a_gmid=-0.9)
    assert result["s6"] / result["s4"] == pytest.approx(2 * result["s7"] / result["s5"])


# BAD INPUT
def test_missing_column_raises(tmp_path):
    path = write_table(tmp_path / "reference.dat", "temp-sweep ibias", [TEMPS, TEMPS * 0 + 1e-5])
    with pytest.raises(ValueError, match="no column iref"):
        size.read_columns(path, ["iref"])


def test_garbled_value_raises(tmp_path):
    path = write_table(tmp_path / "reference.dat", "temp-sweep iref", [TEMPS, TEMPS * 0 + 1e-5])
    path.write_text(path.read_text().replace("1.000000000e-05", "1.0x0e-05", 1))
    with pytest.raises(ValueError):
        size.read_columns(path, ["iref"])


def test_short_row_raises(tmp_path):
    path = write_table(tmp_path / "device.dat", "temp-sweep kn kp gmid",
                       [TEMPS, TEMPS * 0 + 2e-4, TEMPS * 0 + 6e-5, TEMPS * 0 + 22.0])
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="columns"):
        size.read_columns(path, ["kn"])
