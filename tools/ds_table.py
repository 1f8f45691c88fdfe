#!/usr/bin/env python3
"""Datasheet table."""
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "rx_frontend.toml"

# where each bench's figures come from, in the datasheet's words
SOURCE = {
    "model": "model",
    "logic": "RTL, Icarus",
    "flow": "routed, OpenROAD",
    # the lane: the LA from its schematic, behind the extracted front end or,
    # for its own benches, the extracted out_buffer and bias_tree
    "lane_eye": "LA schematic, extracted front end",
    "lane_pdown": "LA schematic, extracted front end",
    "lane_power": "LA schematic, extracted front end",
    "lane_wake": "LA schematic, extracted front end",
    "lane_zt": "LA schematic, extracted front end",
    "lane_trim": "LA schematic, extracted front end",
    "la_ac": "LA schematic",
    "la_noise": "LA schematic",
    "dcoc_step": "LA schematic",
    "lane_model": "model, LA schematic",
}
SOURCE_DEFAULT = "extracted"   # the extracted macro (the block benches: the extracted leaves)


class TableError(Exception):
    """A run's values or the configuration can't make the table."""


def load_rows(config=CONFIG):
    """Row name -> its [[spec]] entry, from the configuration and its include."""
    rows = {}
    seen = set()

    def read(path):
        path = Path(path)
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise TableError(f"{path}: {e}")
        inc = data.get("include")
        for p in ([inc] if isinstance(inc, str) else inc or []):
            read(ROOT / p if not Path(p).is_absolute() else p)
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec

    read(config)
    return rows


def read_values(paths):
    """Row name -> list of (where, value) from the values.csv files that
    `signoff sim` writes (spec/values.csv: row, where, value, unit, netlist)."""
    out = {}
    for path in paths:
        try:
            with open(path, newline="") as f:
                reader = csv.DictReader(f)
                if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                    raise TableError(f"{path}: no header row,where,value")
                for rec in reader:
                    try:
                        v = float(rec["value"])
                    except (TypeError, ValueError):
                        raise TableError(f"{path}: unparsable value {rec.get('value')!r} of {rec.get('row')}")
                    if not math.isfinite(v):
                        raise TableError(f"{path}: non-finite value of {rec['row']}")
                    out.setdefault(rec["row"], []).append((rec["where"], v))
        except OSError as e:
            raise TableError(f"{path}: {e}")
    return out


def num(v):
    """A figure to four significant digits, as the datasheet prints it."""
    return f"{v:.4g}"


def summary(values):
    """(least, typical, greatest) as text, over a row's (where, value) pairs:
    the smallest, the value at tt (a range when tt has several; "-" when the
    row is not run at tt), the largest."""
    vals = [v for _, v in values]
    at_tt = [v for w, v in values if w.split(",")[0].split(" ")[0] == "tt" and "sample" not in w]
    if not at_tt:
        typ = "-"
    elif num(min(at_tt)) == num(max(at_tt)):
        # one figure where tt's cases agree to the printed digits
        typ = num(at_tt[0])
    else:
        typ = f"{num(min(at_tt))} to {num(max(at_tt))}"
    return num(min(vals)), typ, num(max(vals))


def limit(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if lo is not None:
        return f">= {lo:g}"
    if hi is not None:
        return f"<= {hi:g}"
    raise TableError(f"row {spec['name']} has no limit")


ONCE = {"logic", "flow"}   # command benches that no analog corner bears on


def condition(spec):
    """Where the row is held: its corners, samples and conditions."""
    parts = []
    corners = spec.get("corners")
    if spec["figure"].split(".")[0] in ONCE:
        parts.append("once (no analog corner)")
    else:
        parts.append(", ".join(corners) if corners else "five corners")
    if spec.get("samples"):
        stat = spec.get("statistic")
        parts.append(f"{spec['samples']} samples" + (f" ({stat})" if stat else ""))
    for k, v in (spec.get("at") or {}).items():
        parts.append(f"{k} = {v}")
    if spec.get("stretch"):
        parts.append("stretch")
    return "; ".join(parts)


def table(rows, values, runs="the runs of make datasheet-runs", benches=None):
    """The RST list-table, rows in the configuration's order; `runs` names
    the runs that the values come from. With `benches`, only the rows whose
    figures those benches print; a value of any other row still fails."""
    if benches is not None:
        unknown = sorted(b for b in benches if not any(r["figure"].split(".")[0] == b for r in rows.values()))
        if unknown:
            raise TableError(f"benches with no row in the configuration: {', '.join(unknown)}")
        rows = {n: r for n, r in rows.items() if r["figure"].split(".")[0] in benches}
    unknown = sorted(set(values) - set(rows))
    if unknown:
        raise TableError(f"values of rows the configuration doesn't know: {', '.join(unknown)}")
    missing = [r for r in rows if r not in values]
    if missing:
        raise TableError(f"rows with no value in the runs: {', '.join(missing)}")
    lines = [
        ".. Generated by tools/ds_table.py from",
        f"   {runs}; edit neither by hand.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 14 10 12 9 9 11 9 8 10",
        "",
        "   * - row",
        "     - figure",
        "     - held at",
        "     - limit",
        "     - least",
        "     - typical (tt)",
        "     - greatest",
        "     - unit",
        "     - source",
    ]
    for name, spec in rows.items():
        least, typ, greatest = summary(values[name])
        bench = spec["figure"].split(".")[0]
        lines += [
            f"   * - ``{name}``",
            f"     - ``{spec['figure']}``",
            f"     - {condition(spec)}",
            f"     - {limit(spec)}",
            f"     - {least}",
            f"     - {typ}",
            f"     - {greatest}",
            f"     - {spec.get('unit', '') or '-'}",
            f"     - {SOURCE.get(bench, SOURCE_DEFAULT)}",
        ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("--config", default=str(CONFIG))
    ap.add_argument("--runs", default="the runs of make datasheet-runs",
                    help="the runs that the values come from, for the table's header")
    ap.add_argument("--benches", help="only these benches' rows, with commas between them")
    ap.add_argument("values", nargs="+")
    args = ap.parse_args(argv)
    benches = args.benches.split(",") if args.benches else None
    # fail on any row without a value and any value that can't be read
    try:
        text = table(load_rows(args.config), read_values(args.values), args.runs, benches)
    except TableError as e:
        print(f"ds_table: {e}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"{args.out}: {text.count('   * - ``')} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
