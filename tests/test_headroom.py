# ============================================================================
# test_headroom.py  known answers for the slice headroom figures
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

HOT  = 125.0
COLD = -40.0
THERMAL_HOT  = 8.617333e-5 * (HOT + 273.15)
THERMAL_COLD = 8.617333e-5 * (COLD + 273.15)


def write_rows(path, temperature, special=None, vds=0.3, vdsat=0.06):
    """Eight slices at one vds and vdsat, except the (slice, role) entries of special."""
    special = special or {}
    lines = [f"temperature {temperature:g}"]
    for index in range(measure.SLICES):
        for role in measure.SLICE_ROLES:
            copies = 1 if role.endswith("tail") else 2
            for _ in range(copies):
                value, saturation = special.get((index, role), (vds, vdsat))
                lines.append(f"{index} {role} {value:g} {saturation:g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(path):
    return dict(measure.headroom(path.parent))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_weak_inversion_hot(tmp_path):
    write_rows(tmp_path / "headroom.txt", HOT, {(3, "pmos_input"): (0.2, 0.05)})
    found = figures(tmp_path / "headroom.txt")
    assert found["pmos_input_sat_mv"] == pytest.approx(150.0, abs=1e-6)
    assert found["pmos_input_kt"] == pytest.approx(0.2 / THERMAL_HOT, rel=1e-6)
    assert found["pmos_input_kt"] == pytest.approx(5.829, abs=0.01)
    assert found["margin_mv"] == pytest.approx(1e3 * (0.2 - 4 * THERMAL_HOT), abs=1e-6)
    assert found["margin_mv"] == pytest.approx(62.76, abs=0.01)
    assert found["nmos_tail_sat_mv"] == pytest.approx(240.0, abs=1e-6)


def test_strong_inversion_cold_takes_vdsat(tmp_path):
    write_rows(tmp_path / "headroom.txt", COLD, {(0, "pmos_tail"): (0.15, 0.1)})
    found = figures(tmp_path / "headroom.txt")
    assert 4 * THERMAL_COLD < 0.1
    assert found["margin_mv"] == pytest.approx(50.0, abs=1e-6)
    assert found["pmos_tail_kt"] == pytest.approx(0.15 / THERMAL_COLD, rel=1e-6)


def test_reversed_device_gives_negative_margin(tmp_path):
    write_rows(tmp_path / "headroom.txt", HOT, {(5, "nmos_cascode"): (-0.05, 0.07)})
    found = figures(tmp_path / "headroom.txt")
    assert found["nmos_cascode_sat_mv"] == pytest.approx(-120.0, abs=1e-6)
    assert found["margin_mv"] < -150


# ----------------------------------------------------------------------------
# Least in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, last", [(0.14, 0.25), (0.25, 0.14)])
def test_least_over_slices(tmp_path, first, last):
    special = {(0, "nmos_input"): (first, 0.06), (7, "nmos_input"): (last, 0.06)}
    found = figures(write_rows(tmp_path / "headroom.txt", HOT, special))
    assert found["nmos_input_sat_mv"] == pytest.approx(80.0, abs=1e-6)
    assert found["margin_mv"] == pytest.approx(1e3 * (0.14 - 4 * THERMAL_HOT), abs=1e-6)


@pytest.mark.parametrize("first, last", [(0.16, 0.19), (0.19, 0.16)])
def test_least_over_roles(tmp_path, first, last):
    special = {(2, "pmos_tail"): (first, 0.06), (2, "nmos_tail"): (last, 0.06)}
    found = figures(write_rows(tmp_path / "headroom.txt", HOT, special))
    assert found["margin_mv"] == pytest.approx(1e3 * (0.16 - 4 * THERMAL_HOT), abs=1e-6)


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        figures(tmp_path / "headroom.txt")


def test_missing_slice_fails(tmp_path):
    path = write_rows(tmp_path / "headroom.txt", HOT)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("6 ")) + "\n")
    with pytest.raises(measure.MeasureError, match="slice 6"):
        figures(path)


def test_garbled_value_fails(tmp_path):
    path = write_rows(tmp_path / "headroom.txt", HOT)
    path.write_text(path.read_text().replace("0.3 0.06", "0.3 oops", 1))
    with pytest.raises(measure.MeasureError, match="not a row"):
        figures(path)


def test_missing_temperature_fails(tmp_path):
    path = write_rows(tmp_path / "headroom.txt", HOT)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(measure.MeasureError, match="temperature"):
        figures(path)


def test_unknown_role_fails(tmp_path):
    path = write_rows(tmp_path / "headroom.txt", HOT)
    path.write_text(path.read_text().replace("pmos_cascode", "pmos_load", 1))
    with pytest.raises(measure.MeasureError, match="not a row"):
        figures(path)


def test_failed_operating_point_fails(tmp_path):
    write_rows(tmp_path / "headroom.txt", HOT, {(1, "pmos_input"): (0.2, 0.0)})
    with pytest.raises(measure.MeasureError, match="not a real operating point"):
        figures(tmp_path / "headroom.txt")


def test_command_line_fails_on_missing_input(tmp_path):
    assert measure.main(["measure.py", "headroom", str(tmp_path)]) == 1
