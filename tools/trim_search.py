"""Production trim search over the signed code t = (1 - 2*sign)*magnitude."""

from dataclasses import dataclass, field

from model.equations import FULL_SCALE, null_code
from model.equations import gp_residue as gate_residue  # kept here for the search's tests

PROBE = 16                # small enough that the probe codes keep out linear
PINS = ["trim_sign", "trim_mag5", "trim_mag4", "trim_mag3", "trim_mag2", "trim_mag1", "trim_mag0"]


class TrimError(RuntimeError):
    pass


def levels(sign, magnitude):
    """Pin levels in the order of PINS; sign 1 with magnitude 0 is the negative zero."""
    return [sign] + [(magnitude >> bit) & 1 for bit in range(5, -1, -1)]


def bits(code):
    """Pin levels for a signed code."""
    if not -FULL_SCALE <= code <= FULL_SCALE or int(code) != code:
        raise ValueError(f"code {code} is outside -63..63")
    return levels(1 if code < 0 else 0, abs(int(code)))


@dataclass
class TrimResult:
    code: int
    residue: complex
    null: float                   # linear estimate from the two probes, in steps
    readings: dict = field(default_factory=dict)

    @property
    def beyond_range(self):
        """The null lies more than half a step outside the code range, so the code is held at full scale."""
        return abs(self.null) > FULL_SCALE + 0.5


def search(measure, reference, probe=PROBE):
    """Find the code that nulls the common-mode residue.

    measure(code) returns the complex common-mode gain at the output. reference is the
    complex differential gain, whose phase marks the in-phase direction. A positive code
    must lower the gp residue, so the in-phase slope must be negative; a positive slope
    means the sign bit acts reversed, and the search stops with TrimError.
    """
    readings = {}

    def read(code):
        if code not in readings:
            readings[code] = complex(measure(code))
        return readings[code]

    low, high = read(-probe), read(probe)
    slope = (high - low) / (2 * probe)
    if slope == 0:
        raise TrimError("the residue does not move with the code")
    in_phase = (slope / reference).real
    if in_phase > 0:
        raise TrimError(f"trim acts reversed: in-phase slope {in_phase:+.3e} per step "
                        "where a positive code must lower the residue")

    # Residue is linear in the code, so the two probes give the null
    null = null_code(low + probe * slope, slope)
    best = max(-FULL_SCALE, min(FULL_SCALE, round(null)))

    # Confirm on the neighbours, stepping on while an edge reads lower
    for _ in range(4):
        candidates = [code for code in (best - 1, best, best + 1) if -FULL_SCALE <= code <= FULL_SCALE]
        lowest = min(candidates, key=lambda code: abs(read(code)))
        if lowest == best:
            break
        best = lowest
    else:
        raise TrimError(f"no minimum near code {best} after four steps")
    return TrimResult(code=best, residue=readings[best], null=null, readings=readings)
