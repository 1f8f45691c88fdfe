"""The command benches `trim` (the front end) and `lane_trim` (`--lane`: the lane)."""
import os
import sys
from pathlib import Path

from . import lane
from .frontend import IAVG_UA, deck_text, run
from .search import ReadingError
from .session import NgspiceError


def main(argv=None):
    """Trim one corner and sample; print the figures and write trim.csv; 1 on a failure."""
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["--lane"]:
        return main_lane()
    if argv:
        print(f"trim: unknown arguments {' '.join(argv)} (none, or --lane)", file=sys.stderr)
        return 1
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


def signoff_env(name):
    """(header, netlist, run folder) from signoff's environment, or None after a message."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        out = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as e:
        print(f"{name}: {e.args[0]} is not set (run as a sign-off command bench)", file=sys.stderr)
        return None
    for f in (header, netlist):
        if not Path(f).is_file():
            print(f"{name}: {f} does not exist", file=sys.stderr)
            return None
    return header, netlist, out


def main_lane():
    """The lane trim of one corner and sample, then the dark and 7.5 uA
    readings with cal low; print the figures, write lane_trim.csv; 1 on a failure."""
    env = signoff_env("lane_trim")
    if env is None:
        return 1
    header, netlist, out = env
    try:
        deck = out / "lane_trim_session.sp"
        deck.write_text(lane.deck_text(header, netlist))
        result, dark, count = lane.run(deck, cwd=out, log=out / "lane_trim_session.log")
        la_out, la_in, gain, dout = dark
        eye_ui = lane.eye_opening_ui(out / lane.EYE_FILE)
    except (NgspiceError, ReadingError, lane.LaneDeckError, lane.EyeError) as e:
        print(f"lane_trim: {e}", file=sys.stderr)
        return 1
    if not gain > 0:
        print(f"lane_trim: the LA's midband gain reads {gain}", file=sys.stderr)
        return 1
    rows = [("raw_mv", f"{result.raw_mv:.4f}"),
            ("code", str(result.code)),
            ("la_out_cal_mv", f"{result.offset_mv:.4f}"),
            ("la_in_mv", f"{la_in:.4f}"),
            ("la_out_dark_mv", f"{la_out:.4f}"),
            ("gain_mid", f"{gain:.5g}"),
            ("dcoc_residual_signed_mv", f"{la_out / gain:.5f}"),
            ("dcoc_residual_mv", f"{abs(la_out) / gain:.5f}"),
            ("dout_dark_v", f"{dout:.5f}"),
            ("eye_7u5_ui", f"{eye_ui:.4f}"),
            ("readings", str(count))]
    for k, v in rows:
        print(f"{k} = {v}")
    (out / "lane_trim.csv").write_text(
        "corner,seed," + ",".join(k for k, _ in rows) + "\n"
        + f"{os.environ.get('SIGNOFF_CORNER', '')},{os.environ.get('SIGNOFF_SEED', '')},"
        + ",".join(v for _, v in rows) + "\n")
    for s, m, v in result.readings:
        print(f"lane_trim: read s={s} m={m:2d}: {v:+.4f} mV (la_out, cal high)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
