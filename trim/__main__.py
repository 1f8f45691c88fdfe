"""python3 -m trim: the trim procedure at one corner and mismatch sample, as
the sign-off command bench `trim` runs it.

Reads $SIGNOFF_HEADER (the corner's models, seed and vdd), $SIGNOFF_NETLIST
(the leaf cells) and works in $SIGNOFF_DIR. Prints
  raw_mv          the offset v(outp,outn) at code 0, dark, signed, mV
  code            the 6-bit register value (sign in bit 5, magnitude in 4..0)
  residual_mv     |offset| at that code, dark, mV
  trimmed_30u_mv, trimmed_100u_mv, trimmed_300u_mv
                  the offset at that code with 30, 100 and 300 uA average
                  photocurrent, signed, mV (for the datasheet; no row)
  readings        operating points read in the session
and writes the same, with the signed trimmed offset in the dark
(trimmed_0u_mv), as trim.csv in $SIGNOFF_DIR, the session's deck
(trim_session.sp) and every command with ngspice's answer
(trim_session.log). Exits 1 on any failed simulation or reading.
"""
import os
import sys
from pathlib import Path

from .frontend import IAVG_UA, deck_text, run
from .search import ReadingError
from .session import NgspiceError


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        out = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as e:
        print(f"trim: {e.args[0]} is not set (run as a sign-off command bench)", file=sys.stderr)
        return 1
    for f in (header, netlist):
        if not Path(f).is_file():
            print(f"trim: {f} does not exist", file=sys.stderr)
            return 1
    deck = out / "trim_session.sp"
    deck.write_text(deck_text(header, netlist))
    try:
        result, lit, count = run(deck, cwd=out, log=out / "trim_session.log")
    except (NgspiceError, ReadingError) as e:
        print(f"trim: {e}", file=sys.stderr)
        return 1
    rows = [("raw_mv", f"{result.raw_mv:.4f}"),
            ("code", str(result.code)),
            ("residual_mv", f"{result.residual_mv:.4f}")]
    rows += [(f"trimmed_{i}u_mv", f"{lit[i]:.4f}") for i in IAVG_UA]
    rows += [("readings", str(count))]
    for k, v in rows:
        print(f"{k} = {v}")
    # the CSV adds the signed trimmed offset in the dark (trimmed_0u_mv)
    cols = rows + [("trimmed_0u_mv", f"{result.offset_mv:.4f}")]
    (out / "trim.csv").write_text(
        "corner,seed," + ",".join(k for k, _ in cols) + "\n"
        + f"{os.environ.get('SIGNOFF_CORNER', '')},{os.environ.get('SIGNOFF_SEED', '')},"
        + ",".join(v for _, v in cols) + "\n")
    for s, m, v in result.readings:
        print(f"trim: read s={s} m={m:2d}: {v:+.4f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
