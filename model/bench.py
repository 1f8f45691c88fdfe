"""The command bench `model`: the model at one corner, against the transistors.

At the corner signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR),
it runs four blocks on transistors (model/runner.py):
  core_ac      the input core's v(dp,dn)/i_pd  -> Z0 (core part), f_l, f_in, f_d
  buffer_ac    one follower's v(out)/v(in)     -> its gain at 10 MHz (into Z0), f_sf
  noise        the whole circuit's .noise      -> input-referred density
  frontend_ac  the whole circuit's ac (30 uA, trim code 0), the comparison
and prints, each as "name = number":
  zt_err_db     | |Zt model| - |Zt transistors| | at 10 MHz, dB
  f_hi_mhz      the model's upper -3 dB frequency (relative to 10 MHz), MHz
  f_hi_err_pct  its difference from the transistors' (frontend_ac), percent
  in_rms_ua     the model's input-referred noise, 10 kHz to 1 GHz, uArms:
                sqrt(integral of .noise's input density^2 |Zt model|^2) / |Zt model(10 MHz)|
  eye_mv        the vertical eye of a 32767-bit PRBS15 (tests/cases/prbs15.txt)
                through Zt(s): 37.5 uA average, extinction ratio 5 (62.5 and
                12.5 uA, 50 uA peak-to-peak), 1.25 Gb/s, the PRBS7 bench's
                80 ps 20-80 % edges; measured by benches/eye.py's eye_opening
  sens_dbm      sensitivity at BER 1e-12 (Q 7.03), 0.9 A/W, extinction ratio 5,
                from in_rms_ua, raised by the eye's ISI penalty:
                10 log10(Z0 x 50 uA / model's PRBS15 opening)
and, for the record, the fitted parameters, the transistors' own figures and
wander_mv (below). zt_tr_db and f_hi_tr_mhz are the transistors' (frontend_ac);
the other figures are the model's or compare the two.

What the PRBS15 run shows about the low corner (Design review of the
rx_frontend plan, lesser findings: the signal at RB's terminals rectifies
slowly): the pattern is 26.2 us long, so its line spectrum starts at 38 kHz,
and its longest runs (15 bits, 12 ns) and its slow-moving density pass through
the model's single high-pass pole f_l. wander_mv is how much that high-pass
closes the eye: the PRBS15 eye with f_l taken to 1 mHz, less the eye with the
fitted f_l (f_l is one pole fitted over 10 kHz to 1 MHz; the core's own
path to DC below 1 kHz is not in it, and the pattern has no line there).
The model is linear: it cannot show rectification, a DC shift of
RB's operating point by the signal's own swing with a time constant of 1 us
or more, nor any other large-signal effect; only a long transistor run can.

The bench writes its curves into $SIGNOFF_DIR for `make model-plots`:
zt_curves.txt, noise_density.txt and eye_traces.txt. It exits non-zero, with
no figure printed, when a block run, a fit or a reading fails.
"""
import dataclasses
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

from model import runner, zt

ROOT = Path(__file__).resolve().parent.parent
UI = 800e-12            # 1.25 Gb/s
IAVG = 37.5e-6          # average photocurrent of the PRBS15 run
SAMPLES_PER_UI = 32     # 25 ps: the 133 ps (0-100 %) edge spans five samples


def _load(name, path):
    """A project module that lives outside a package (benches/eye.py, tools/prbs7.py)."""
    spec = importlib.util.spec_from_file_location(name, path)
    if spec is None:
        raise runner.RunError(f"{path} can't be loaded")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


eye = _load("eye", ROOT / "benches" / "eye.py")
prbs7 = _load("prbs7", ROOT / "tools" / "prbs7.py")


def fit_model(core, buf):
    """ZtModel from core_ac's (f, h) and buffer_ac's (f, h); see model/zt.py."""
    f_c, h_c = core
    f_b, h_b = buf
    z_c, f_in, f_d = zt.core_poles(f_c, h_c)
    f_l = zt.fit_high_pass(f_c, h_c, z_c, f_in, f_d)
    f3 = zt.f_upper_3db(f_c, h_c)
    gain, f_sf = zt.follower_pole(f_b, h_b, f3)
    return zt.ZtModel(z0=z_c * gain, f_l=f_l, f_in=f_in, f_d=f_d, f_sf=f_sf), gain


def prbs_eye(model, bits, iavg=IAVG, re=zt.EXTINCTION, ui=UI, spu=SAMPLES_PER_UI):
    """(opening V, delay s, t, v) of the periodic pattern `bits` through the model.

    The optical pattern is the PRBS7 bench's (tools/prbs7.py's pwl_points:
    linear 80 ps 20-80 % edges centred on the bit boundaries, bit k from k UI
    to (k + 1) UI); one period is computed exactly (model/zt.py's
    periodic_response) and repeated for the 4 UI of delay that the eye
    measurement searches."""
    n = len(bits)
    pts = np.array(prbs7.pwl_points(list(bits), ui=ui, edge=prbs7.EDGE))
    pattern = lambda t: np.interp(t, pts[:, 0], pts[:, 1])  # noqa: E731
    t, i = zt.photocurrent(pattern, n, ui, iavg, re, spu)
    dt = ui / spu
    v = zt.periodic_response(model, i, dt)
    extra = 5 * spu
    t_ext = np.arange(n * spu + extra) * dt
    v_ext = np.concatenate([v, v[:extra]])
    opening, tau = eye.eye_opening(t_ext, v_ext, bits, ui, 0.0, max_delay_ui=4.0, steps=64)
    return opening, tau, t_ext, v_ext


def write_curves(out, model, ftr, htr, f_n, s_n, bits, t, v, tau, opening):
    """The datasheet's curves, as small text files in `out`."""
    f = np.logspace(2, 10, 321)
    f = f[(f >= ftr[0]) & (f <= ftr[-1])]
    mag_tr = np.interp(np.log10(f), np.log10(ftr), 20 * np.log10(np.abs(htr)))
    np.savetxt(out / "zt_curves.txt", np.column_stack([f, 20 * np.log10(np.abs(model(f))), mag_tr]),
               fmt="%.6e", header="f_hz zt_model_dbohm zt_transistors_dbohm (model bench)")
    np.savetxt(out / "noise_density.txt", np.column_stack([f_n, s_n * 1e12]), fmt="%.6e",
               header="f_hz input_referred_pa_per_rthz (.noise, whole circuit, 30 uA, code 0)")
    # every 16th bit's 2 UI trace, starting half a UI before its centre at the eye's delay
    spu = SAMPLES_PER_UI
    dt = UI / spu
    rows = []
    for k in range(0, len(bits) - 2, 16):
        t0 = k * UI + tau
        tt = t0 + np.arange(2 * spu + 1) * dt
        rows.append(np.column_stack([np.full(len(tt), k), (tt - t0) * 1e12,
                                     np.interp(tt, t, v) * 1e3]))
    np.savetxt(out / "eye_traces.txt", np.vstack(rows), fmt="%.5g",
               header=f"bit t_ps v_mv (model, PRBS15, eye {opening * 1e3:.2f} mV, "
                      f"bit centres at t = {UI / 2 * 1e12:.0f} and {1.5 * UI * 1e12:.0f} ps)")


def main(argv=None):
    try:
        corner = runner.Corner.from_env()
        bits = eye.read_bits(ROOT / "tests" / "cases" / "prbs15.txt")
        if len(bits) != 32767:
            raise runner.RunError(f"tests/cases/prbs15.txt holds {len(bits)} bits, not 32767")
        core = runner.core_ac(corner)
        buf = runner.buffer_ac(corner)
        ftr, htr = runner.frontend_ac(corner)
        f_n, s_n = runner.frontend_noise(corner)

        model, gain = fit_model(core, buf)
        zt_model_db = 20 * math.log10(abs(model(zt.F_REF)))
        zt_tr_db = 20 * math.log10(abs(zt.value_at(ftr, htr, zt.F_REF)))
        f_dense = np.logspace(6, 11, 2001)
        f_hi = zt.f_upper_3db(f_dense, model(f_dense))
        f_hi_tr = zt.f_upper_3db(ftr, htr)
        in_rms = zt.input_noise_rms(f_n, s_n, model)

        i_pp = 2 * IAVG * (zt.EXTINCTION - 1) / (zt.EXTINCTION + 1)     # 50 uA
        opening, tau, t, v = prbs_eye(model, bits)
        flat, _, _, _ = prbs_eye(dataclasses.replace(model, f_l=1e-3), bits)
        penalty = zt.isi_penalty_db(model.z0, i_pp, opening)
        sens = zt.sensitivity_dbm(in_rms, penalty)
        write_curves(Path(corner.workdir), model, ftr, htr, f_n, s_n, bits, t, v, tau, opening)
    except (runner.RunError, zt.FitError, eye.EyeError, ValueError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1

    figures = [
        ("zt_err_db", abs(zt_model_db - zt_tr_db)),
        ("f_hi_mhz", f_hi / 1e6),
        ("f_hi_err_pct", (f_hi - f_hi_tr) / f_hi_tr * 100),
        ("in_rms_ua", in_rms * 1e6),
        ("eye_mv", opening * 1e3),
        ("sens_dbm", sens),
        # the record: parameters and the transistors' own figures
        ("zt_model_db", zt_model_db),
        ("zt_tr_db", zt_tr_db),
        ("f_hi_tr_mhz", f_hi_tr / 1e6),
        ("z0_db", 20 * math.log10(model.z0)),
        ("buf_gain", gain),
        ("f_l_khz", model.f_l / 1e3),
        ("f_in_mhz", abs(model.f_in) / 1e6),
        ("f_d_mhz", abs(model.f_d) / 1e6),
        ("core_q", zt.pole_q(model.f_in, model.f_d)),
        ("f_sf_mhz", model.f_sf / 1e6),
        ("isi_penalty_db", penalty),
        ("eye_delay_ps", tau * 1e12),
        ("wander_mv", (flat - opening) * 1e3),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
