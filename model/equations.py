"""Cedrel's common-mode cancellation, trim and noise as equations.

Capacitances are in farads and gains are complex phasors at the tone's frequency, so that a lagging
averager or a Miller-loaded gate keeps its phase. The signed code is t = (1 - 2 trim_sign) m, and a
positive code adds t LSB to the gp side's 2C.
"""

import math

FULL_SCALE = 63


# GATE RESIDUES

def averager_error(gain):
    """eps from the averager's common-mode gain vf/vcm = -(1 + eps)/2."""
    return -2 * gain - 1


def gp_charge(c, c2, eps, code, lsb):
    """Charge that a volt of input common mode leaves on gp: C - (1 + eps)(C2 + t LSB)/2."""
    return c - (1 + eps) * (c2 + code * lsb) / 2


def gn_charge(c, c2, eps):
    """Charge that a volt of input common mode leaves on gn: C - (1 + eps) C2/2; its array stays at mid-scale."""
    return c - (1 + eps) * c2 / 2


def gp_residue(c, c2, ct, eps, code, lsb):
    """Common-mode gain at the gp gate: (C - (1 + eps)(C2 + t LSB)/2)/Ct."""
    return gp_charge(c, c2, eps, code, lsb) / ct


def gn_residue(c, c2, ct, eps):
    """Common-mode gain at the gn gate: (C - (1 + eps) C2/2)/Ct."""
    return gn_charge(c, c2, eps) / ct


def gate_voltages(ct, charge_p, charge_n):
    """Both gates' voltages from their charges, Ct v = q, where Ct is the 2 x 2 capacitance matrix of the gates.

    The pair's Cgd on gn sees out1, which follows gp - gn, so the gates couple and gn alone looks several
    times larger than gp; with Ct diagonal this is the residue above on each gate.
    """
    (pp, pn), (np_, nn) = ct
    determinant = pp * nn - pn * np_
    return ((nn * charge_p - pn * charge_n) / determinant, (pp * charge_n - np_ * charge_p) / determinant)


# PAIR AND MIRROR

def pair_conversion(gate_common_gain, gate_difference_gain):
    """k = A_gc/A_g: what the pair and its mirror make of the gates' common mode, relative to a difference."""
    return gate_common_gain / gate_difference_gain


def common_current_share(together, alone):
    """x = i_c/gm = R/(2 - R), R = v_dn(both gates)/v_dn(gp alone).

    The mirror diode carries gm/2 + i_c/2 for a volt on gp alone and i_c for a volt on both gates, where
    i_c is the current that a gate common mode pushes through each side against the tail.
    """
    ratio = together / alone
    return ratio / (2 - ratio)


def conversion_spread(share, gm_over_id, sigma_vt_pair, sigma_vt_load):
    """Sigma of k from mismatch: x (gm/Id) sqrt(2 sigma_Vt,pair^2 + 2 sigma_Vt,load^2).

    A gm imbalance d between the two sides turns the common current share x into a difference,
    k = k_0 + x d, and d = (gm/Id) dVt for the pair and for the mirror. Where gm follows the current,
    as in weak inversion, the mirror's gain error and the pair's imbalance that it forces cancel, so
    this is an upper bound.
    """
    return abs(share) * gm_over_id * math.sqrt(2 * sigma_vt_pair ** 2 + 2 * sigma_vt_load ** 2)


# OUTPUT

def output_gain(gate_gain, conversion, gate_p, gate_n):
    """out per volt of input from the gates' voltages: A_g ((v_p - v_n) + k (v_p + v_n)/2)."""
    return gate_gain * ((gate_p - gate_n) + conversion * (gate_p + gate_n) / 2)


def in_phase(value, reference):
    """Signed part of value in phase with reference: Re(value conj(reference))/|reference|."""
    return (value * reference.conjugate()).real / abs(reference)


def agreement_db(model, transistors):
    """20 log10(1 + |g_m - g_t|/min(|g_m|, |g_t|)).

    For values of one sign this is |20 log10(g_m/g_t)|; values of opposite sign read at least 9.5 dB,
    so a reversed sign bit cannot pass as agreement.
    """
    smaller = min(abs(model), abs(transistors))
    if smaller == 0:
        return math.inf
    return 20 * math.log10(1 + abs(model - transistors) / smaller)


def null_code(offset, slope):
    """Code where the in-phase part of offset + t slope vanishes, for complex offset and slope."""
    if slope == 0:
        raise ValueError("the residue does not move with the code")
    return -(offset * slope.conjugate()).real / abs(slope) ** 2


# MISMATCH

def unit_sigma(coefficient, width, length):
    """Relative sigma of one MIM unit, A/sqrt(W L), with the kit's coefficient and the drawn W and L in um."""
    return coefficient / math.sqrt(width * length)


def bank_sigma(unit_capacitance, relative_sigma, count):
    """Absolute sigma of `count` equal units in parallel: C_u sigma_u sqrt(n)."""
    return unit_capacitance * relative_sigma * math.sqrt(count)


def series_array_sigma(cs, c_on, c_off, sigma_cs, sigma_on, sigma_off):
    """Sigma of C_eff = Cs Con/(Cs + Con + Coff) from the sigmas of its three parts (first order)."""
    total = cs + c_on + c_off
    d_cs = c_on * (c_on + c_off) / total ** 2
    d_on = cs * (cs + c_off) / total ** 2
    d_off = -cs * c_on / total ** 2
    return math.sqrt((d_cs * sigma_cs) ** 2 + (d_on * sigma_on) ** 2 + (d_off * sigma_off) ** 2)


def vt_sigma(coefficient, area):
    """Sigma of one device's threshold, A_Vt/sqrt(W L), with the kit's coefficient in V um and the area in um2."""
    return coefficient / math.sqrt(area)


def null_shift(output, per_farad, reference):
    """Null shift, in F of gp's 2C, that an output error causes: only its part in phase with the
    differential gain moves the null, and the trim moves that part by per_farad for each F."""
    return in_phase(output, reference) / in_phase(per_farad, reference)


def null_spread(shifts):
    """Sigma of the null from independent terms' shifts: sqrt(sum s_i^2)."""
    return math.sqrt(sum(shift ** 2 for shift in shifts))


def coverage(null, lsb, sigma):
    """Trim range left on the nearer side of the null, over the null's sigma: min(63 - t0, 63 + t0) LSB/sigma."""
    return min(FULL_SCALE - null, FULL_SCALE + null) * lsb / sigma


# NOISE

def noise_sum(*densities):
    """Uncorrelated densities add in power: sqrt(sum e_i^2)."""
    return math.sqrt(sum(density ** 2 for density in densities))


def resistor_noise(ohms, temperature):
    """Thermal noise density of a resistor, sqrt(4 k T R)."""
    return math.sqrt(4 * 1.380649e-23 * (temperature + 273.15) * ohms)


def input_noise(gate_noise, attenuation):
    """Input-referred density: the noise at the gates over C/Ct."""
    return gate_noise / attenuation
