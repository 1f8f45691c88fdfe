"""The command bench `trim`."""
import os
import sys
from pathlib import Path

from .frontend import IAVG_UA, deck_text, run
from .search import ReadingError
from .session import NgspiceError


def main():
    """Trim one corner and sample; print the figures and write trim.csv; 1 on a failure."""
    # read signoff's corner header, leaf cells and run folder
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
    # write the session's deck and trim
    deck = out / "trim_session.sp"
    deck.write_text(deck_text(header, netlist))
    try:
        result, lit, count = run(deck, cwd=out, log=out / "trim_session.log")
    except (NgspiceError, ReadingError) as e:
        print(f"trim: {e}", file=sys.stderr)
        return 1
    # print each figure as "name = value"
    rows = [("raw_mv", f"{result.raw_mv:.4f}"),
            ("code", str(result.code)),
            ("residual_mv", f"{result.residual_mv:.4f}")]
    rows += [(f"trimmed_{i}u_mv", f"{lit[i]:.4f}") for i in IAVG_UA]
    rows += [("readings", str(count))]
    for k, v in rows:
        print(f"{k} = {v}")
    # write the CSV, with the signed trimmed offset in the dark (trimmed_0u_mv) added
    cols = rows + [("trimmed_0u_mv", f"{result.offset_mv:.4f}")]
    (out / "trim.csv").write_text(
        "corner,seed," + ",".join(k for k, _ in cols) + "\n"
        + f"{os.environ.get('SIGNOFF_CORNER', '')},{os.environ.get('SIGNOFF_SEED', '')},"
        + ",".join(v for _, v in cols) + "\n")
    # list every reading, in the order read
    for s, m, v in result.readings:
        print(f"trim: read s={s} m={m:2d}: {v:+.4f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
