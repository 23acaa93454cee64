import pytest

from tools.trim_search import TrimError, bits, gate_residue, search

C, C2, CT = 1e-12, 2e-12, 3.2e-12
LSB = 0.52e-15
GAIN = 700 * complex(0.6, -0.8)       # differential gain, with the phase of a real amplifier


def plant(eps, reversed_sign=False):
    """Output common-mode gain of an amplifier whose gp ratio is off by eps (gn is exact)."""
    def measure(code):
        code = -code if reversed_sign else code
        gp = gate_residue(C, C2, CT, eps, code, LSB)
        gn = gate_residue(C, C2, CT, 0.0, 0, LSB)
        return GAIN * (gp - gn)
    return measure


def test_known_residue_at_plus_32_on_a_matched_pair():
    # t*LSB lands on the 2C that vf drives, so a positive code lowers the residue by t*LSB/2
    assert gate_residue(C, C2, CT, 0.0, 32, LSB) == pytest.approx(-16 * LSB / CT, rel=1e-9)
    assert gate_residue(C, C2, CT, 0.0, 0, LSB) == pytest.approx(0.0, abs=1e-15)


def test_matched_pair_nulls_at_zero():
    result = search(plant(0.0), GAIN)
    assert result.code == 0
    assert abs(result.residue) < 1e-9


@pytest.mark.parametrize("eps, expected", [(-0.004, 15), (0.004, -15), (-0.0125, 49), (0.0001, 0)])
def test_mismatch_nulls_at_known_code(eps, expected):
    # Null where (1 + eps)(C2 + t*LSB) = 2C, so t = (2C/(1 + eps) - C2)/LSB
    exact = (2 * C / (1 + eps) - C2) / LSB
    assert round(exact) == expected
    result = search(plant(eps), GAIN)
    assert result.code == expected
    assert len(result.readings) <= 6


def test_reversed_sign_bit_is_caught():
    with pytest.raises(TrimError, match="reversed"):
        search(plant(-0.004, reversed_sign=True), GAIN)


def test_beyond_range_stops_at_full_scale():
    result = search(plant(-0.03), GAIN)
    assert result.code == 63


def test_dead_array_fails():
    with pytest.raises(TrimError, match="does not move"):
        search(lambda code: 1e-3 + 0j, GAIN)


def test_bits_are_sign_and_magnitude():
    assert bits(5) == [0, 0, 0, 0, 1, 0, 1]
    assert bits(-5) == [1, 0, 0, 0, 1, 0, 1]
    assert bits(-63) == [1, 1, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        bits(64)


def test_null_beyond_range_is_reported():
    # eps = -3 % puts the null near code +118, far outside the array
    result = search(plant(-0.03), GAIN)
    assert result.beyond_range
    assert result.null == pytest.approx((2 * C / 0.97 - C2) / LSB, abs=0.5)
    assert not search(plant(-0.004), GAIN).beyond_range
    below = search(plant(0.03), GAIN)
    assert below.code == -63 and below.beyond_range
