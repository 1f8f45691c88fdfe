"""The tester's trim search: sign first, then a binary search on the
magnitude from the top bit, then a one-LSB comparison.

Everything here is pure Python. The circuit is reached only through
`read(sign, magnitude)`, which returns the differential output offset
v(outp,outn) in mV at that trim setting, in the dark.

The trim DAC (Design review of the rx_frontend plan, R2 and R7):
  sign s = 1 moves outp down against outn, s = 0 moves it up;
  magnitude m = m4..m0, 0 to 31 units;
  the register's code is s * 32 + m (code[5] is the sign, code[4:0] the
  magnitude, as trim_reg holds it).

The search:
  1. read the offset at code 0 (the untrimmed offset, raw);
  2. choose s to oppose it: raw >= 0 takes s = 1 (pulls outp down), raw < 0
     takes s = 0;
  3. for m4 down to m0: set the bit, read, and keep it unless the offset's
     sign has flipped against raw's (a reading of exactly 0 is no flip);
  4. compare |offset| at the result c and at c + 1 and keep the smaller
     (a tie keeps c). At c = 31 there is no c + 1 with the same sign: no
     reading is made and 31 stays (Design review, R7: the comparison is
     clamped at full scale and never crosses the sign bit).
A setting already read is not read again (the circuit is static), so a
search takes 6 to 8 readings.
"""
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
    """Run the trim search through `read(sign, magnitude) -> mV`; return a
    Result. Any failed reading raises (ReadingError, or whatever `read`
    raises)."""
    seen = {}
    order = []

    def at(sign, magnitude):
        if not (sign in (0, 1) and 0 <= magnitude <= FULL_SCALE):
            raise ValueError(f"setting out of range: s={sign} m={magnitude}")
        key = (sign, magnitude)
        if key not in seen:
            seen[key] = checked(read(sign, magnitude), sign, magnitude)
            order.append((sign, magnitude, seen[key]))
        return seen[key]

    raw = at(0, 0)
    positive = raw >= 0
    sign = 1 if positive else 0

    def flipped(v):
        return v < 0 if positive else v > 0

    mag = 0
    for bit in range(BITS - 1, -1, -1):
        trial = mag | (1 << bit)
        if not flipped(at(sign, trial)):
            mag = trial

    # one-LSB comparison, clamped at full scale and within the sign
    if mag < FULL_SCALE:
        here = at(sign, mag)
        above = at(sign, mag + 1)
        if abs(above) < abs(here):
            mag += 1
    return Result(sign=sign, magnitude=mag, raw_mv=raw,
                  offset_mv=at(sign, mag), readings=order)
