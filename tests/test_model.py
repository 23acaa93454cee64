import math
from pathlib import Path

import pytest

from model import drawing as drawn
from model import equations as eq
from model.cedrel import Bank, Drawing, Model, Parameters
from tools import ngspice
from tools import model as bench

CASES = Path(__file__).parent / "cases"
C, LSB = 2e-12, 1.1e-15
CT = 8e-12
GAIN = 800 * complex(0.6, -0.8)       # out per volt of gp - gn, with a real amplifier's phase


def drawing():
    unit = Bank(22.2, 22.2, 2)
    return Drawing(c_p=unit, c_n=unit, c2_p=Bank(22.2, 22.2, 4), c2_n=Bank(22.2, 22.2, 4),
                   series_p=Bank(9.15, 9.15, 1), series_n=Bank(9.15, 9.15, 1),
                   trim_unit_p=Bank(2, 2, 128), trim_unit_n=Bank(2, 2, 128),
                   pair_area=200, load_area=40, mim_coefficient=4.7e-3,
                   pair_vt_coefficient=3.356e-3, load_vt_coefficient=1.089e-2)


def plant(ratio_error=0.0, eps=0.0, reversed_sign=False):
    """A symmetric macro whose gp 2C is off by ratio_error; its averager is off by eps."""
    parameters = Parameters(
        c_p=C, c_n=C, c2_p=2 * C * (1 + ratio_error), c2_n=2 * C, lsb=-LSB if reversed_sign else LSB,
        ct=((CT, 0), (0, CT)), averager_gain=-(1 + eps) / 2, averager_difference=0,
        gain_p=GAIN, gain_n=-GAIN, diode_alone=0.5, diode_together=0.01, temperature=27)
    return Model(parameters, drawing())


def test_known_residue_at_plus_32_on_a_matched_pair():
    assert eq.gp_charge(C, 2 * C, 0.0, 32, LSB) == pytest.approx(-16 * LSB, rel=1e-9)
    assert eq.gn_charge(C, 2 * C, 0.0) == pytest.approx(0.0, abs=1e-27)
    assert eq.gn_residue(C, 2 * C, CT, 0.03) == pytest.approx(-0.03 * C / CT, rel=1e-9)

    # out = A_g (v_p - v_n), and C/Ct of the difference is in phase with A_g
    assert plant().in_phase_common_mode(32) == pytest.approx(-16 * LSB / CT * abs(GAIN), rel=1e-9)
    assert plant().null() == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("ratio_error", [0.004, -0.004])
@pytest.mark.parametrize("eps", [0.0, -0.03, 0.05])
def test_null_lands_on_the_side_that_the_ratio_error_asks(ratio_error, eps):
    # Too much 2C on gp needs a negative code, too little a positive one: t = -2C ratio_error/LSB
    null = plant(ratio_error, eps).null()
    assert null == pytest.approx(-2 * C * ratio_error / LSB, rel=1e-6)
    assert math.copysign(1, null) == -math.copysign(1, ratio_error)


def test_reversed_sign_bit_is_flagged():
    model = plant(0.001)
    reversed_array = plant(0.001, reversed_sign=True)
    error, codes, _, _ = bench.compare(model, lambda code, amplitude: reversed_array.in_phase_common_mode(code))
    assert len(codes) == 3
    assert error > 9.5
    error, _, _, _ = bench.compare(model, lambda code, amplitude: model.in_phase_common_mode(code))
    assert error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("model, transistors", [(2.0, 1.0), (1.0, 2.0), (-2.0, -1.0)])
def test_agreement_is_the_ratio_in_db_in_both_orders(model, transistors):
    assert eq.agreement_db(model, transistors) == pytest.approx(20 * math.log10(2), rel=1e-9)


def test_agreement_of_opposite_signs_fails():
    assert eq.agreement_db(1.0, -1.0) == pytest.approx(20 * math.log10(3), rel=1e-9)
    assert eq.agreement_db(0.0, 1.0) == math.inf


def test_codes_keep_their_distance_from_both_nulls():
    assert bench.choose_codes([0.2, -0.4]) == [-32, 32, 48]
    assert bench.choose_codes([30]) == [-32, 48, -48]
    with pytest.raises(bench.ModelError, match="fewer than three"):
        bench.choose_codes([-48, -16, 16, 48])


def test_coverage_counts_the_range_beside_the_null():
    assert eq.coverage(0, LSB, LSB) == pytest.approx(63)
    assert eq.coverage(10, LSB, LSB) == pytest.approx(53)
    assert eq.coverage(-10, LSB, LSB) == pytest.approx(53)
    assert eq.coverage(-900, LSB, LSB) < 0


def test_series_array_sigma_known_answer():
    # Cs = Con = Coff: dC_eff/dCs = 2/9, dC_eff/dCon = 2/9, dC_eff/dCoff = -1/9
    assert eq.series_array_sigma(1, 1, 1, 0.3, 0, 0) == pytest.approx(0.3 * 2 / 9)
    assert eq.series_array_sigma(1, 1, 1, 0, 0, 0.3) == pytest.approx(0.3 / 9)


def test_common_current_share_inverts_the_diode_ratio():
    share = 0.012
    ratio = 2 * share / (1 + share)        # i_c over gm/2 + i_c/2
    assert eq.common_current_share(ratio, 1.0) == pytest.approx(share)


def test_null_sigma_grows_with_the_mim_coefficient():
    model = plant()
    base = model.null_sigma()
    model.d.mim_coefficient *= 2
    assert model.null_sigma() > 1.9 * base


def test_drawing_reads_banks_and_devices(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {CASES / 'kit' / 'models_global.spice'}\n")
    result = drawn.read(CASES / "model_core.spice", header)
    assert (result.c_p.count, result.c2_n.count, result.series_p.count, result.trim_unit_n.count) == (2, 4, 1, 2)
    assert result.pair_area == pytest.approx(20) and result.load_area == pytest.approx(10)
    assert result.mim_coefficient == pytest.approx(4.7e-3)
    assert result.load_vt_coefficient == pytest.approx(1.089e-2)


def test_drawing_refuses_unequal_units():
    text = (CASES / "model_core.spice").read_text().replace("X1 gp inp sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2",
                                                            "X1 gp inp sky130_fd_pr__cap_mim_m3_1 l=22 w=22.2")
    with pytest.raises(drawn.DrawingError, match="not equal"):
        drawn.banks(drawn.instances(text))


def test_drawing_without_the_core_fails():
    with pytest.raises(drawn.DrawingError, match="no subcircuit"):
        drawn.instances(".subckt other a b\n.ends other\n")


def test_missing_or_garbled_block_output_fails():
    log = (CASES / "model_capacitors_garbled.log").read_text()
    with pytest.raises(ngspice.SimulationError, match="lacks"):
        ngspice.figures(log, bench.CAPACITOR_FIGURES)


def test_gate_capacitance_that_is_not_positive_fails():
    figures = {name: 1e-12 for name in bench.CAPACITOR_FIGURES}
    amplifier = {name.lower(): 0.0 for name in bench.AMPLIFIER_FIGURES}
    for gate in "pn":
        amplifier[f"{gate}_v{gate}_re"] = 1.0
        amplifier[f"{gate}_out_re"] = 800.0 if gate == "p" else -800.0
        amplifier[f"{gate}_diode_re"] = 0.5
    figures.update({f"held_{gate}_v{gate}_re": 1.0 for gate in "pn"})
    with pytest.raises(bench.ModelError, match="gate capacitances"):
        bench.parameters(amplifier, figures, 27)


def test_null_shift_of_a_charge_on_gp_is_twice_that_charge_in_2c():
    model = plant()
    assert abs(model.null_shift(model.out(1e-15, 0))) == pytest.approx(2e-15, rel=1e-9)
    assert abs(model.null_shift(model.out(0, 1e-15))) == pytest.approx(2e-15, rel=1e-9)
    quadrature = model.differential_gain() * 1j * 1e-3
    assert model.null_shift(quadrature) == pytest.approx(0.0, abs=1e-24)
