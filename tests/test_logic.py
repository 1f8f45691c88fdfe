"""trim_reg's command bench tests."""
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN = ROOT / "tb" / "run_logic.sh"
RTL = (ROOT / "rtl" / "trim_reg.sv").read_text()


def run(tmp_path, rtl_text=None, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work"))
    if path is not None:
        env["PATH"] = path
    args = ["bash", str(RUN)]
    if rtl_text is not None:
        f = tmp_path / "trim_reg.sv"
        f.write_text(rtl_text)
        args.append(str(f))
    r = subprocess.run(args, capture_output=True, text=True, env=env, cwd=ROOT)
    figures = dict((k, int(v)) for k, v in re.findall(r"^(\w+) = (\d+)$", r.stdout, re.M))
    return r.returncode, figures, r.stdout + r.stderr


def mutate(old, new):
    assert RTL.count(old) == 1, old
    return RTL.replace(old, new)


def test_icarus_is_there():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on PATH"


def test_product_passes(tmp_path):
    rc, fig, out = run(tmp_path)
    assert rc == 0, out
    assert fig == {"failures": 0, "reset_unknowns": 0}, out


def test_sign_left_out_of_reset_is_unknown(tmp_path):
    rc, fig, out = run(tmp_path, mutate("trim[5]   <= 1'b0;      // sign\n", ""))
    assert rc == 0, out
    assert fig["reset_unknowns"] == 1 and fig["failures"] > 0, out


def test_wrong_reset_constant_is_caught_by_the_bench(tmp_path):
    # a known 1 is no unknown (Design review of the rx_frontend plan, R4):
    # the self-checking bench must catch it by comparing with the reset value
    rc, fig, out = run(tmp_path, mutate("trim[5]   <= 1'b0;", "trim[5]   <= 1'b1;"))
    assert rc == 0, out
    assert fig["reset_unknowns"] == 0 and fig["failures"] > 0, out


@pytest.mark.parametrize("old,new", [
    ("else if (load)", "else if (!load)"),                    # load inverted
    ("or negedge rst_n", ""),                                 # reset made synchronous
    ("trim <= code;", "trim <= {code[4:0], code[5]};"),       # bits rotated
    ("trim <= code;", "trim <= {code[5], code[3], code[4], code[2:0]};"),  # two bits swapped
    ("trim[4:0] <= 5'd0;", "trim[4:0] <= 5'd1;"),             # magnitude reset to 1
])
def test_mutants_fail_the_bench(tmp_path, old, new):
    rc, fig, out = run(tmp_path, mutate(old, new))
    assert rc == 0, out
    assert fig["failures"] > 0, out


def test_syntax_error_fails(tmp_path):
    rc, fig, out = run(tmp_path, mutate("trim <= code;", "trim <= code"))
    assert rc != 0 and "failures" not in fig, out


def test_missing_rtl_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run(["bash", str(RUN), str(tmp_path / "none.sv")], capture_output=True, text=True, env=env)
    assert r.returncode != 0 and "failures =" not in r.stdout


def test_missing_icarus_fails(tmp_path):
    # a PATH with the shell's tools and no Icarus
    tools = tmp_path / "bin"
    tools.mkdir()
    for t in ["bash", "mkdir", "dirname", "grep", "head", "cat"]:
        (tools / t).symlink_to(shutil.which(t))
    rc, fig, out = run(tmp_path, path=str(tools))
    assert rc != 0 and not fig, out
    assert "iverilog is not on PATH" in out


def test_bench_that_stops_early_fails(tmp_path):
    # the RTL ends the simulation at time 0: no figure line, so no pass
    rc, fig, out = run(tmp_path, mutate("endmodule", "initial $finish;\nendmodule"))
    assert rc != 0 and "failures" not in fig, out


def test_flow_without_its_tools_fails(tmp_path):
    # the flow bench (flow/run_flow.tcl) refuses to start without the flow
    # or without openroad on PATH, and prints no figure
    base = {k: v for k, v in os.environ.items() if k != "FLOW_HOME"}
    r = subprocess.run(["tclsh", str(ROOT / "flow" / "run_flow.tcl")], capture_output=True, text=True,
                       env=base, cwd=ROOT)
    assert r.returncode != 0 and " = " not in r.stdout
    assert "FLOW_HOME" in r.stderr
    tools = tmp_path / "bin"
    tools.mkdir()
    for t in ["tclsh", "make"]:
        (tools / t).symlink_to(shutil.which(t))
    env = dict(os.environ, PATH=str(tools), FLOW_HOME=os.environ.get("FLOW_HOME", str(tmp_path)),
               PDK_ROOT=os.environ.get("PDK_ROOT", str(tmp_path)))
    r = subprocess.run([str(tools / "tclsh"), str(ROOT / "flow" / "run_flow.tcl")], capture_output=True,
                       text=True, env=env, cwd=ROOT)
    assert r.returncode != 0 and " = " not in r.stdout
    assert "openroad is not on PATH" in r.stderr
