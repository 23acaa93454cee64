"""Cedrel's model at one corner, from the parameters that its block simulations give."""

import math
from dataclasses import dataclass

from model import equations as eq

BOLTZMANN_OVER_Q = 8.617333e-5      # V/K


@dataclass
class Bank:
    """Equal MIM units in parallel: drawn width and length in um, and their count."""
    width: float
    length: float
    count: int

    @property
    def area(self):
        return self.width * self.length * self.count


@dataclass
class Drawing:
    """What the model needs from the drawn core and the kit: unit banks, device areas, matching coefficients."""
    c_p: Bank
    c_n: Bank
    c2_p: Bank
    c2_n: Bank
    series_p: Bank                    # Cs, gate to X
    series_n: Bank
    trim_unit_p: Bank                 # every unit on X, on and off
    trim_unit_n: Bank
    pair_area: float                  # um2, one side
    load_area: float
    mim_coefficient: float            # relative sigma times sqrt(um2)
    pair_vt_coefficient: float        # V um
    load_vt_coefficient: float
    mid_scale: int = 64               # units on at code 0


@dataclass
class Parameters:
    """Block-simulation results at one corner; capacitances in F, gains as complex phasors at 20 kHz."""
    c_p: float
    c_n: float
    c2_p: float                       # vf to gp at code 0, with the array
    c2_n: float
    lsb: float                        # vf to gp change per step, from codes -63 and +63
    ct: tuple                         # gate capacitance matrix ((pp, pn), (np, nn)), admittance over j w
    averager_gain: complex            # vf/vcm
    averager_difference: complex      # vf/vdm, from the two inputs' unequal coupling
    gain_p: complex                   # out/gp with gn held
    gain_n: complex                   # out/gn with gp held
    diode_alone: complex              # mirror diode node per volt on gp alone
    diode_together: complex           # the same per volt on both gates
    temperature: float                # C
    ct_held: tuple = None             # the gate capacitance matrix with out1 held
    amplifier_noise: float = math.nan     # V/rtHz at 100 kHz, referred to the gates
    source_ohms: float = 0.0              # each input's source resistance


class Model:
    def __init__(self, parameters, drawing):
        self.p = parameters
        self.d = drawing

    # SIGNAL

    @property
    def eps(self):
        return eq.averager_error(self.p.averager_gain)

    @property
    def gate_gain(self):
        """A_g, out per volt of gp - gn."""
        return (self.p.gain_p - self.p.gain_n) / 2

    @property
    def conversion(self):
        return eq.pair_conversion(self.p.gain_p + self.p.gain_n, self.gate_gain)

    def out(self, charge_p, charge_n):
        return eq.output_gain(self.gate_gain, self.conversion, *eq.gate_voltages(self.p.ct, charge_p, charge_n))

    def charges(self, code):
        p = self.p
        return (eq.gp_charge(p.c_p, p.c2_p, self.eps, code, p.lsb), eq.gn_charge(p.c_n, p.c2_n, self.eps))

    def common_mode_gain(self, code):
        return self.out(*self.charges(code))

    def differential_gain(self):
        p = self.p
        return self.out(p.c_p / 2 + p.averager_difference * p.c2_p, -p.c_n / 2 + p.averager_difference * p.c2_n)

    def in_phase_common_mode(self, code):
        """Signed common-mode gain in phase with the differential gain, V/V."""
        return eq.in_phase(self.common_mode_gain(code), self.differential_gain())

    def null(self):
        """Signed code, not rounded, where the in-phase common-mode gain vanishes."""
        reference = self.differential_gain() / abs(self.differential_gain())
        offset = self.common_mode_gain(0)
        slope = self.common_mode_gain(1) - offset
        return eq.null_code(offset / reference, slope / reference)

    # MISMATCH

    def bank_sigma(self, bank, capacitance):
        relative = eq.unit_sigma(self.d.mim_coefficient, bank.width, bank.length)
        return eq.bank_sigma(capacitance / bank.count, relative, bank.count)

    def trim_sigma(self, series, units):
        """Relative spread of one side's array at mid-scale, from the drawn areas (X's parasitic left out)."""
        d = self.d
        unit = units.width * units.length
        relative = eq.unit_sigma(d.mim_coefficient, units.width, units.length)
        off = units.count - d.mid_scale
        cs, c_on, c_off = series.area, unit * d.mid_scale, unit * off
        spread = eq.series_array_sigma(
            cs, c_on, c_off,
            eq.bank_sigma(series.width * series.length,
                          eq.unit_sigma(d.mim_coefficient, series.width, series.length), series.count),
            eq.bank_sigma(unit, relative, d.mid_scale), eq.bank_sigma(unit, relative, off))
        return spread / (cs * c_on / (cs + c_on + c_off))

    def array_capacitance(self):
        """The array's share of vf to gp at mid-scale. Every unit stays on X and only its bottom plate moves,
        so X's total is fixed and C_eff = (64 + t) LSB exactly."""
        return self.d.mid_scale * self.p.lsb

    def conversion_sigma(self):
        d = self.d
        gm_over_id = 1 / (BOLTZMANN_OVER_Q * (self.p.temperature + 273.15))
        share = eq.common_current_share(self.p.diode_together, self.p.diode_alone)
        return eq.conversion_spread(share, gm_over_id, eq.vt_sigma(d.pair_vt_coefficient, d.pair_area),
                                    eq.vt_sigma(d.load_vt_coefficient, d.load_area))

    def null_shift(self, output):
        """The change of gp's 2C, in F, that moves out as the in-phase part of `output` does."""
        return eq.null_shift(output, self.out(-(1 + self.eps) / 2, 0), self.differential_gain())

    def null_shifts(self):
        """One sigma of every mismatch term, as the null shift it causes, F of gp's 2C.

        The gm/Id of the pair and mirror is taken at its weak-inversion bound q/kT, so the conversion
        term is an upper bound.
        """
        p, d = self.p, self.d
        two_c = -(1 + self.eps) / 2
        array = self.array_capacitance()
        gate_p, gate_n = eq.gate_voltages(p.ct, *self.charges(0))
        outputs = {
            "c_p": self.out(self.bank_sigma(d.c_p, p.c_p), 0),
            "c_n": self.out(0, self.bank_sigma(d.c_n, p.c_n)),
            "c2_p": self.out(two_c * self.bank_sigma(d.c2_p, p.c2_p - array), 0),
            "c2_n": self.out(0, two_c * self.bank_sigma(d.c2_n, p.c2_n - array)),
            "trim_p": self.out(two_c * self.trim_sigma(d.series_p, d.trim_unit_p) * array, 0),
            "trim_n": self.out(0, two_c * self.trim_sigma(d.series_n, d.trim_unit_n) * array),
            "conversion": self.gate_gain * self.conversion_sigma() * (gate_p + gate_n) / 2,
        }
        return {name: self.null_shift(output) for name, output in outputs.items()}

    def null_sigma(self):
        """Sigma of the null as a gp-side 2C change, F."""
        return eq.null_spread(self.null_shifts().values())

    def range_over_sigma(self):
        return eq.coverage(self.null(), self.p.lsb, self.null_sigma())

    # NOISE

    def input_noise(self):
        """Input-referred density at 100 kHz: the amplifier's noise at the gates and the two sources' own.

        The gates' coupling to out feeds signal and noise back alike, so the amplifier's noise is referred
        through the gates' own capacitance with out1 held, C0, as stage 2's Miller capacitor holds it in the
        circuit: e_in = e |A_p| / |A C0^-1 q_dm|. The pseudo-resistors' noise is far below it at 100 kHz.
        """
        p = self.p
        gate_p, gate_n = eq.gate_voltages(p.ct_held, p.c_p / 2 + p.averager_difference * p.c2_p,
                                          -p.c_n / 2 + p.averager_difference * p.c2_n)
        attenuation = abs(p.gain_p * gate_p + p.gain_n * gate_n) / abs(p.gain_p)
        sources = eq.resistor_noise(2 * p.source_ohms, p.temperature)
        return eq.noise_sum(eq.input_noise(p.amplifier_noise, attenuation), sources)
