# ============================================================================
# test_trim.py  known answers for the trim bench's reading and arithmetic
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_printed_values():
    log = (CASES / "offset_op.txt").read_text()
    found = trim.values(log, ["vg", "vfb", "vout"])
    assert found == {"vg": pytest.approx(-1.25e-3), "vfb": pytest.approx(-1.31e-3), "vout": pytest.approx(0.1263)}


def test_missing_value_fails():
    with pytest.raises(trim.TrimError, match="no value for vout"):
        trim.values("vg = 1e-3\nvfb = 2e-3\n", ["vg", "vfb", "vout"])


def test_garbled_value_fails():
    with pytest.raises(trim.TrimError, match="no value for vg"):
        trim.values("vg = 1.2.3e\n", ["vg"])


def test_transient_fallback_fails():
    with pytest.raises(trim.TrimError, match="fell back"):
        trim.check_log("Note: Transient op started\nTransient op finished successfully\n", "offset")


def test_error_line_fails():
    with pytest.raises(trim.TrimError, match="no such vector"):
        trim.check_log("Error: no such vector v(xdut.vgp)\n", "offset")


def test_code_bits_in_order():
    low, high = 0.0, 1.8
    assert trim.code_from_levels([high] + [low] * 7, 1.8) == 1
    assert trim.code_from_levels([low] * 7 + [high], 1.8) == 128
    assert trim.code_from_levels([high, low, high, low, low, low, low, high], 1.8) == 0b10000101


def test_code_bit_at_mid_level_fails():
    with pytest.raises(trim.TrimError, match="bit 3"):
        trim.code_from_levels([0, 0, 0, 0.9, 0, 0, 0, 0], 1.8)


def test_first_stage_offset_and_share():
    # A first-stage offset of +1 mV puts vg at -1 mV in both phases; a second-stage
    # share of 0.2 mV adds in one phase and subtracts in the other.
    offset, share = trim.first_stage_offset(-1.2e-3, -0.8e-3)
    assert offset == pytest.approx(1.0e-3) and share == pytest.approx(-0.2e-3)
    offset, share = trim.first_stage_offset(0.8e-3, 1.2e-3)
    assert offset == pytest.approx(-1.0e-3) and share == pytest.approx(-0.2e-3)


def test_output_offset_follows_the_feedback_chopper():
    # The outputs swap sign between the phases while vg keeps its sign.
    assert trim.output_offset(0.101, -0.101) == pytest.approx(-1.0e-3)
    assert trim.output_offset(-0.0505, 0.0505) == pytest.approx(0.5e-3)


def test_fixed_part_is_half_the_sum():
    assert trim.fixed_part(0.3e-3, -0.1e-3) == pytest.approx(0.1e-3)
    assert trim.fixed_part(-0.1e-3, 0.3e-3) == pytest.approx(0.1e-3)


def test_complement_of_code():
    assert trim.complement(0b10100101) == 0b01011010
    with pytest.raises(trim.TrimError):
        trim.complement(256)


def test_edge_windows_follow_the_trim_clock():
    windows = trim.edge_windows(100e-6)
    assert [start for start, _ in windows] == pytest.approx([25e-6, 50e-6, 75e-6])
    assert all(end - start == pytest.approx(trim.EDGE_SETTLING) for start, end in windows)


def test_tolerance_is_tight_only_inside_the_windows():
    lines = trim.windowed_transient("2u", 60e-6, [(25e-6, 26e-6), (50e-6, 51e-6)])
    assert lines[0] == trim.QUIET_ACCURACY
    assert [line for line in lines if line.startswith("stop")] == [
        "stop when time=2.5e-05", "stop when time=2.6e-05", "stop when time=5e-05", "stop when time=5.1e-05"]
    settings = [line for line in lines[lines.index("tran 2u 6e-05"):] if line.startswith("set")]
    assert settings == [trim.EDGE_ACCURACY, trim.QUIET_ACCURACY] * 2
    assert lines.count("resume") == 4


# ----------------------------------------------------------------------------
# make trim report
# ----------------------------------------------------------------------------

def test_fused_bits_put_flp7_first():
    assert trim.fuse_bits(0x80) == "10000000"
    assert trim.fuse_bits(0x01) == "00000001"
    assert trim.fuse_bits(0x1B) == "00011011"


def test_fused_bits_of_a_wide_code_fail():
    with pytest.raises(trim.TrimError, match="not 8 bits"):
        trim.fuse_bits(256)


def test_report_leads_with_offsets_then_code():
    result = {"code": 0x1B, "wrong_decisions": 0, "vos_untrimmed": -6.3e-4, "vos_trimmed_signed": 1.25e-4,
              "vos_trimmed": 1.25e-4}
    lines = trim.report(result, 1.8, 27)
    assert "FLP = 0" in lines[0] and lines[0].endswith("-0.6300 mV")
    assert "trimmed" in lines[1] and lines[1].endswith("+0.1250 mV")
    assert "00011011  (0x1B)" in lines[2]
    assert lines[4:] == ["wrong_decisions = 0", "vos_trimmed = 0.000125"]


def test_report_without_an_offset_fails():
    with pytest.raises(trim.TrimError, match="vos_trimmed_signed"):
        trim.report({"code": 3, "vos_untrimmed": 1e-4}, 1.8, 27)
