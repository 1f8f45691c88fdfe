"""The command bench `model`."""
import dataclasses
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

from model import la, runner, zt

ROOT = Path(__file__).resolve().parent.parent
UI = 800e-12            # 1.25 Gb/s
IAVG = 37.5e-6          # average photocurrent of the PRBS15 run: 62.5 and 12.5 uA at ER 5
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


def fit_la(ac, dc):
    """LaModel from la_ac's (f, h) and la_dc's (v_in, v_out); see model/la.py."""
    a0, p1, p2 = la.fit_gain_poles(*ac)
    v_lo, v_hi = la.limiter_rails(*dc)
    return la.LaModel(a0=a0, p1=p1, p2=p2, v_lo=v_lo, v_hi=v_hi)


def prbs_eye(model, bits, iavg=IAVG, re=zt.EXTINCTION, ui=UI, spu=SAMPLES_PER_UI):
    """(opening V, delay s, t, v) of the periodic pattern `bits` through the model.

    The optical pattern is the PRBS7 bench's (tools/prbs7.py's pwl_points:
    linear 80 ps 20-80 % edges centred on the bit boundaries, bit k from k UI
    to (k + 1) UI); one period is computed exactly (model/zt.py's
    periodic_response) and repeated for the 4 UI of delay that the eye
    measurement searches."""
    # build the optical pattern and its photocurrent
    n = len(bits)
    pts = np.array(prbs7.pwl_points(list(bits), ui=ui, edge=prbs7.EDGE))
    pattern = lambda t: np.interp(t, pts[:, 0], pts[:, 1])  # noqa: E731
    t, i = zt.photocurrent(pattern, n, ui, iavg, re, spu)
    dt = ui / spu
    v = zt.periodic_response(model, i, dt)
    # repeat the period's start for the delays that the eye searches
    extra = 5 * spu
    t_ext = np.arange(n * spu + extra) * dt
    v_ext = np.concatenate([v, v[:extra]])
    opening, tau = eye.eye_opening(t_ext, v_ext, bits, ui, 0.0, max_delay_ui=4.0, steps=64)
    return opening, tau, t_ext, v_ext


def write_curves(out, model, ftr, htr, f_n, s_n, bits, t, v, tau, opening):
    """The datasheet's curves, as small text files in `out`."""
    # sample both |Zt| curves on one grid within the transistors' sweep
    f = np.logspace(2, 10, 321)
    f = f[(f >= ftr[0]) & (f <= ftr[-1])]
    mag_tr = np.interp(np.log10(f), np.log10(ftr), 20 * np.log10(np.abs(htr)))
    np.savetxt(out / "zt_curves.txt", np.column_stack([f, 20 * np.log10(np.abs(model(f))), mag_tr]),
               fmt="%.6e", header="f_hz zt_model_dbohm zt_transistors_dbohm (model bench)")
    np.savetxt(out / "noise_density.txt", np.column_stack([f_n, s_n * 1e12]), fmt="%.6e",
               header="f_hz input_referred_pa_per_rthz (.noise, whole circuit, 30 uA, code 0)")
    # write every 16th bit's 2 UI trace, starting half a UI before its centre at the eye's delay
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


def write_la_curves(out, la_model, f_tr, h_tr, v_in, v_out, f_e, e):
    """The LA's curves beside the model's: gain, DC transfer, noise density."""
    f = f_tr[(f_tr >= la.F_LA / 100) & (f_tr <= 10e9)]
    np.savetxt(out / "la_curves.txt",
               np.column_stack([f, 20 * np.log10(np.abs(la_model(f))),
                                np.interp(np.log10(f), np.log10(f_tr), 20 * np.log10(np.abs(h_tr)))]),
               fmt="%.6e", header="f_hz la_model_db la_transistors_db (model bench, cal high)")
    np.savetxt(out / "la_dc.txt", np.column_stack([v_in * 1e3, v_out * 1e3, la_model.limit(
        la_model.a0 * v_in) * 1e3]), fmt="%.6g",
               header="v_in_mv v_out_transistors_mv v_out_model_mv (la_ac's circuit, cal high)")
    np.savetxt(out / "la_noise_density.txt", np.column_stack([f_e, e * 1e9]), fmt="%.6e",
               header="f_hz la_input_referred_nv_per_rthz (.noise, la_noise's circuit, cal high)")


def main(argv=()):
    """Print the figures as "name = number"; 1, with no figure, on a failure.

    With `--lane` (the command bench `lane_model`) the LA's runs are added and
    only the lane's figures are printed: the bench `model` keeps the front
    end's rows on the drawn cells alone, while the LA is simulated from its
    schematic until it is drawn."""
    argv = list(argv)
    if argv not in ([], ["--lane"]):
        print(f"model: unknown arguments {' '.join(argv)} (none, or --lane)", file=sys.stderr)
        return 1
    lane = argv == ["--lane"]
    try:
        # run the four blocks on the transistors
        corner = runner.Corner.from_env()
        bits = eye.read_bits(ROOT / "tests" / "cases" / "prbs15.txt")
        if len(bits) != 32767:
            raise runner.RunError(f"tests/cases/prbs15.txt holds {len(bits)} bits, not 32767")
        core = runner.core_ac(corner)
        buf = runner.buffer_ac(corner)
        ftr, htr = runner.frontend_ac(corner)
        f_n, s_n = runner.frontend_noise(corner)
        if lane:
            la_ac = runner.la_ac(corner)
            la_dc = runner.la_dc(corner)
            f_e, e_la = runner.la_noise(corner)
            la_tr_db = runner.la_gain_db(corner)

        # fit the model and compare it with the whole circuit
        model, gain = fit_model(core, buf)
        zt_model_db = 20 * math.log10(abs(model(zt.F_REF)))
        zt_tr_db = 20 * math.log10(abs(zt.value_at(ftr, htr, zt.F_REF)))
        f_dense = np.logspace(6, 11, 2001)
        f_hi = zt.f_upper_3db(f_dense, model(f_dense))
        f_hi_tr = zt.f_upper_3db(ftr, htr)
        in_rms = zt.input_noise_rms(f_n, s_n, model)

        # fit the LA and compare its gain with a fresh run; its noise at its input
        if lane:
            la_model = fit_la(la_ac, la_dc)
            la_db = la.gain_db(la_model)
            f_la_hi = zt.f_upper_3db(f_dense, la_model(f_dense), la.F_LA)
            f_la_hi_tr = zt.f_upper_3db(*la_ac, la.F_LA)
            la_rms_db = la.fit_residual_db(la_model, *la_ac)
            vn_la = la.noise_rms(f_e, e_la)
            lane_rms = la.lane_noise_rms(in_rms, vn_la, abs(model(zt.F_REF)))

        # run the PRBS15 eye, and again with f_l at 1 mHz for the wander
        i_pp = 2 * IAVG * (zt.EXTINCTION - 1) / (zt.EXTINCTION + 1)     # 50 uA
        opening, tau, t, v = prbs_eye(model, bits)
        flat, _, _, _ = prbs_eye(dataclasses.replace(model, f_l=1e-3), bits)
        # raise the noise's sensitivity by the eye's ISI penalty
        penalty = zt.isi_penalty_db(model.z0, i_pp, opening)
        sens = zt.sensitivity_dbm(in_rms, penalty)
        write_curves(Path(corner.workdir), model, ftr, htr, f_n, s_n, bits, t, v, tau, opening)
        if lane:
            lane_sens = zt.sensitivity_dbm(lane_rms, penalty)
            write_la_curves(Path(corner.workdir), la_model, *la_ac, *la_dc, f_e, e_la)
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
        # add, for the record, the parameters and the transistors' own figures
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
        # measure how much the fitted high-pass closes the eye
        ("wander_mv", (flat - opening) * 1e3),
    ]
    if lane:
        figures = [
            # the front end's own, for the record
            ("in_rms_ua", in_rms * 1e6),
            ("sens_dbm", sens),
            ("zt_model_db", zt_model_db),
            # the lane: the LA's noise added at its input; the LA's fit and its check
            ("lane_in_rms_ua", lane_rms * 1e6),
            ("lane_sens_dbm", lane_sens),
            ("la_gain_err_db", la.gain_error_db(la_db, la_tr_db)),
            ("la_gain_db", la_db),
            ("la_gain_tr_db", la_tr_db),
            ("la_a0_db", 20 * math.log10(la_model.a0)),
            ("la_p1_ghz", abs(la_model.p1) / 1e9),
            ("la_p2_ghz", abs(la_model.p2) / 1e9),
            ("la_q", zt.pole_q(la_model.p1, la_model.p2)),
            ("la_f_hi_ghz", f_la_hi / 1e9),
            ("la_f_hi_tr_ghz", f_la_hi_tr / 1e9),
            ("la_fit_rms_db", la_rms_db),
            ("la_noise_mvrms", vn_la * 1e3),
            ("la_swing_mv", la_model.swing * 1e3),
        ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
