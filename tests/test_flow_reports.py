"""Flow report reading tests."""
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TCL = ROOT / "flow" / "reports.tcl"

STA_SLOW = """OpenROAD 26Q2
Startpoint: rst_n (input port clocked by clk)
Path Type: max
                              0.444   data required time
---------------------------------------------------------------------------
                              0.779   slack (MET)
corner slow
setup_slack_ns 13.8023
hold_slack_ns 0.7787
"""

DRC_TWO = """  violation type: Short
    srcs: net1 net2
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
  violation type: Metal Spacing
    srcs: net3 _04_
    bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met2
"""


def tcl(script):
    # tclsh on a pipe goes on after an error: catch it and exit non-zero
    wrapped = f"source {{{TCL}}}\nif {{[catch {{\n{script}\n}} e]}} {{ puts stderr $e; exit 1 }}\n"
    r = subprocess.run(["tclsh"], input=wrapped, capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(r.stderr.strip())
    return r.stdout.strip()


def read_sta(path):
    out = tcl(f"set r [flow_read_sta_report {{{path}}}]\n"
              "puts \"[dict get $r corner] [dict get $r setup] [dict get $r hold]\"")
    corner, setup, hold = out.split()
    return corner, float(setup), float(hold)


def worst(reports):
    items = " ".join(f"{{corner {c} setup {s} hold {h}}}" for c, s, h in reports)
    out = tcl(f"set w [flow_worst_slacks [list {items}]]\n"
              "puts \"[dict get $w setup] [dict get $w setup_corner] [dict get $w hold] [dict get $w hold_corner]\"")
    s, sc, h, hc = out.split()
    return float(s), sc, float(h), hc


def violations(tmp_path, report, metrics):
    rpt = tmp_path / "5_route_drc.rpt"
    js = tmp_path / "5_2_route.json"
    if report is not None:
        rpt.write_text(report)
    if metrics is not None:
        js.write_text(metrics)
    return int(tcl(f"puts [flow_route_violations {{{rpt}}} {{{js}}}]"))


def metrics_json(n):
    return ('{\n\t"detailedroute__route__wirelength": 700,\n'
            f'\t"detailedroute__route__drc_errors__iter:0": 5,\n\t"detailedroute__route__drc_errors": {n},\n'
            '\t"detailedroute__route__net": 40\n}\n')


def test_known_report(tmp_path):
    p = tmp_path / "sta_slow.log"
    p.write_text(STA_SLOW)
    assert read_sta(p) == ("slow", 13.8023, 0.7787)


def test_negative_slack_is_read_with_its_sign(tmp_path):
    p = tmp_path / "sta_fast.log"
    p.write_text("corner fast\nsetup_slack_ns -0.0400\nhold_slack_ns -1.2500\n")
    assert read_sta(p) == ("fast", -0.04, -1.25)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_two_corners_either_order(order):
    a = ("slow", 2.5, 0.9)     # worse setup
    b = ("fast", 7.0, 0.2)     # worse hold
    reports = [a, b] if order == 0 else [b, a]
    assert worst(reports) == (2.5, "slow", 0.2, "fast")


@pytest.mark.parametrize("order", [0, 1])
def test_worst_with_negative_slacks(order):
    a = ("slow", -0.3, 0.1)
    b = ("fast", 0.3, -0.1)
    reports = [a, b] if order == 0 else [b, a]
    assert worst(reports) == (-0.3, "slow", -0.1, "fast")


def test_no_corner_fails():
    with pytest.raises(RuntimeError, match="no corner"):
        worst([])


def test_missing_report_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no report"):
        read_sta(tmp_path / "none.log")


@pytest.mark.parametrize("text,why", [
    ("corner slow\nsetup_slack_ns 1.0\n", "no 'hold_slack_ns'"),
    ("setup_slack_ns 1.0\nhold_slack_ns 0.5\n", "no 'corner'"),
    ("corner slow\nsetup_slack_ns INF\nhold_slack_ns 0.5\n", "not a number"),
    ("corner slow\nsetup_slack_ns 1.0\nhold_slack_ns 0.5ns\n", "not a number"),
    ("corner slow\nsetup_slack_ns 1.0\nhold_slack_ns 0.5\nhold_slack_ns 0.7\n", "twice"),
    ("", "no 'corner'"),
])
def test_garbled_report_fails(tmp_path, text, why):
    p = tmp_path / "sta.log"
    p.write_text(text)
    with pytest.raises(RuntimeError, match=why):
        read_sta(p)


def test_clean_route(tmp_path):
    assert violations(tmp_path, "", metrics_json(0)) == 0


def test_two_violations(tmp_path):
    assert violations(tmp_path, DRC_TWO, metrics_json(2)) == 2


@pytest.mark.parametrize("report,metrics,why", [
    (DRC_TWO, metrics_json(0), "lists 2 violations, the metrics 0"),
    ("", metrics_json(3), "lists 0 violations, the metrics 3"),
    (None, metrics_json(0), "no report"),
    ("", None, "no report"),
    ("", '{\n\t"detailedroute__route__wirelength": 700\n}\n', "no detailedroute__route__drc_errors"),
    ("", '{\n\t"detailedroute__route__drc_errors": "ERR"\n}\n', "is '\"ERR\"'"),
])
def test_route_report_problems_fail(tmp_path, report, metrics, why):
    with pytest.raises(RuntimeError, match=why):
        violations(tmp_path, report, metrics)


def reset_unknowns(tmp_path, text):
    log = tmp_path / "reset_routed.log"
    log.write_text(text)
    return int(tcl(f"puts [flow_reset_unknowns {{{log}}}]"))


@pytest.mark.parametrize("n", [0, 3, 6])
def test_reset_unknowns_known_count(tmp_path, n):
    text = f"UNKNOWN 15.5 ns right after rst_n falls: trim[5] = x\nchecks = 9\nreset_unknowns = {n}\n"
    assert reset_unknowns(tmp_path, text) == n


@pytest.mark.parametrize("text", [
    "checks = 9\n",                                        # no figure line
    "reset_unknowns = 0\nreset_unknowns = 1\n",            # two figure lines
    "reset_unknowns = x\n",                                # not a count
    "reset_unknowns = -1\n",                               # negative
    "reset_unknowns = \n",                                 # empty
    "trim_reg_reset_tb: did not finish\n",                 # a bench that stopped
])
def test_reset_unknowns_garbled_fails(tmp_path, text):
    with pytest.raises(RuntimeError):
        reset_unknowns(tmp_path, text)


def test_reset_unknowns_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        tcl(f"flow_reset_unknowns {{{tmp_path / 'none.log'}}}")
