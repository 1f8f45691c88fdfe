"""The trim search."""
import math
from dataclasses import dataclass, field

BITS = 5
FULL_SCALE = (1 << BITS) - 1  # 31
SIGN_BIT = 1 << BITS          # 32: code[5]


class ReadingError(RuntimeError):
    """A reading that is missing, not a number, or not finite."""


def checked(value, sign, magnitude):
    """The reading as a float, or ReadingError: None, a bool, a string or
    any other non-number, NaN and +-inf never pass as an offset."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReadingError(f"reading at s={sign} m={magnitude}: not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ReadingError(f"reading at s={sign} m={magnitude}: not finite: {value!r}")
    return value


@dataclass
class Result:
    sign: int            # 0 or 1
    magnitude: int       # 0 .. 31
    raw_mv: float        # signed offset at code 0
    offset_mv: float     # signed offset at the chosen code
    readings: list = field(default_factory=list)  # (sign, magnitude, mV) in the order read

    @property
    def code(self):
        """The 6-bit register value: sign in bit 5, magnitude in bits 4..0."""
        return self.sign * SIGN_BIT + self.magnitude

    @property
    def residual_mv(self):
        return abs(self.offset_mv)


def search(read):
    """Run the trim search through `read(sign, magnitude) -> mV` (the dark
    offset v(outp,outn) at that setting); return a Result. Any failed reading
    raises (ReadingError, or whatever `read` raises)."""
    seen = {}
    order = []

    # read each setting once: the circuit is static
    def at(sign, magnitude):
        if not (sign in (0, 1) and 0 <= magnitude <= FULL_SCALE):
            raise ValueError(f"setting out of range: s={sign} m={magnitude}")
        key = (sign, magnitude)
        if key not in seen:
            seen[key] = checked(read(sign, magnitude), sign, magnitude)
            order.append((sign, magnitude, seen[key]))
        return seen[key]

    # choose the sign that opposes the untrimmed offset: s = 1 pulls outp down
    raw = at(0, 0)
    positive = raw >= 0
    sign = 1 if positive else 0

    # count a reading of exactly 0 as no flip
    def flipped(v):
        return v < 0 if positive else v > 0

    # set each bit from m4 down; keep it unless the offset's sign flipped
    mag = 0
    for bit in range(BITS - 1, -1, -1):
        trial = mag | (1 << bit)
        if not flipped(at(sign, trial)):
            mag = trial

    # compare with one LSB above, clamped at full scale and within the sign (a tie keeps mag)
    if mag < FULL_SCALE:
        here = at(sign, mag)
        above = at(sign, mag + 1)
        if abs(above) < abs(here):
            mag += 1
    return Result(sign=sign, magnitude=mag, raw_mv=raw,
                  offset_mv=at(sign, mag), readings=order)
