"""Tests of meas/jitter.py (the random-jitter estimate's arithmetic and files) and tools/jitter_plot.py: signals with
known answers, both orders where a worst is picked, and missing or garbled inputs, which must fail."""
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import jitter as J  # noqa: E402
from meas.io import MeasError  # noqa: E402

T = 250e-12


# ---- psd_fit
def test_psd_fit_white_plus_flicker():
    f = np.logspace(3, 9, 13)
    w, fl = J.psd_fit(f, 2e-23 + 3e-17 / f)
    assert w == pytest.approx(2e-23, rel=1e-6)
    assert fl == pytest.approx(3e-17, rel=1e-6)


def test_psd_fit_pure_white_and_pure_flicker():
    f = np.logspace(3, 9, 13)
    assert J.psd_fit(f, np.full(f.size, 5e-24)) == pytest.approx((5e-24, 0.0), abs=1e-30)
    w, fl = J.psd_fit(f, 4e-18 / f)
    assert fl == pytest.approx(4e-18, rel=1e-6) and w == pytest.approx(0.0, abs=1e-27)


def test_psd_fit_refuses_other_shapes_and_bad_values():
    f = np.logspace(3, 9, 13)
    with pytest.raises(MeasError):
        J.psd_fit(f, 1e-12 / f ** 2)          # 1/f^2 is not W + F/f
    with pytest.raises(MeasError):
        J.psd_fit(f, np.full(f.size, -1e-23))
    s = np.full(f.size, 1e-23)
    s[3] = np.nan
    with pytest.raises(MeasError):
        J.psd_fit(f, s)
    with pytest.raises(MeasError):
        J.psd_fit(f[:2], s[:2])


# ---- window_parts
def test_window_parts_closed_form():
    h = np.full(10, 3e3)               # s/C
    w = np.full(10, 2e-23)             # A^2/Hz, one-sided
    fl = np.full(10, 4e-17)            # A^2
    var, g = J.window_parts(h, w, fl, 5e-12)
    # a constant h over 50 ps of white noise: h^2 (W/2) x 50 ps (one-sided W is W/2 two-sided: a factor 2 caught)
    assert var == pytest.approx(3e3 ** 2 * 1e-23 * 50e-12, rel=1e-12)
    assert g == pytest.approx(3e3 * math.sqrt(4e-17) * 50e-12, rel=1e-12)


def test_window_parts_sign_of_h_matters_for_flicker_only():
    h = np.array([1e3, -1e3])
    var, g = J.window_parts(h, [1e-23, 1e-23], [1e-17, 1e-17], 1e-12)
    assert var > 0 and g == pytest.approx(0.0, abs=1e-30)


def test_window_parts_bad_inputs_fail():
    with pytest.raises(MeasError):
        J.window_parts([1.0, 2.0], [1e-23], [1e-17, 1e-17], 1e-12)
    with pytest.raises(MeasError):
        J.window_parts([], [], [], 1e-12)
    with pytest.raises(MeasError):
        J.window_parts([1.0], [-1e-23], [1e-17], 1e-12)
    with pytest.raises(MeasError):
        J.window_parts([1.0], [1e-23], [1e-17], 0.0)
    with pytest.raises(MeasError):
        J.window_parts([np.inf], [1e-23], [1e-17], 1e-12)


# ---- the loop's factors: a known first-order high-pass
def test_loop_means_first_order_high_pass():
    fc = 20e6
    e_fn = lambda f: (1j * f / fc) / (1 + 1j * f / fc)      # noqa: E731
    fac = J.loop_means(e_fn, T, f_lo=1e3)
    fh = 0.5 / T
    # |E|^2 = f^2 / (f^2 + fc^2)
    assert fac["line"][1] == pytest.approx(0.5 * math.log((fh ** 2 + fc ** 2) / (1e6 + fc ** 2)), rel=1e-4)
    assert fac["line"][0] == pytest.approx(1 - fc / fh * math.atan(fh / fc), rel=1e-4)
    # |1 - E|^2 = fc^2 / (f^2 + fc^2): integral of that over f is ln f - ln(f^2 + fc^2) / 2
    lo = math.log(1e3) - 0.5 * math.log(1e6 + fc ** 2)
    hi = math.log(fh) - 0.5 * math.log(fh ** 2 + fc ** 2)
    assert fac["pfd"][1] == pytest.approx(hi - lo, rel=1e-4)
    assert fac["open"] == pytest.approx((1.0, math.log(fh / 1e3)), rel=1e-6)


def test_loop_means_with_the_models_error_transfer():
    from model.loop import e_of
    fac = J.loop_means(lambda f: e_of(0.04, f, T), T)
    # the loop removes the flicker below its bandwidth: far less than the open integral, white almost untouched
    assert fac["line"][1] < 0.5 * fac["open"][1]
    assert 0.95 < fac["line"][0] < 1.1
    assert fac["pfd"][0] < 0.05


def test_log_integral_bad_range_fails():
    with pytest.raises(MeasError):
        J.log_integral(lambda f: f, 1e3, 1e2)


# ---- stage gains and combine
def test_stage_gains_by_class_and_distance():
    # leading to t8n: t8n (d 0) 3, t7p (d 1) 1; leading to t8p: t8p (d 0) 0.5, t4p (d 4) 1, t2p (d 6) 2 (magnitudes)
    r = {(8, "n", e): 3.0 for e in ("rise", "fall")}
    r.update({(7, "p", e): -1.0 for e in ("rise", "fall")})
    r.update({(8, "p", "rise"): 0.5, (4, "p", "rise"): 1.0, (2, "p", "rise"): 2.0})
    r.update({(8, "p", "fall"): 1.0})
    g = J.stage_gains(r)
    # rise: t8n-class k8n 3, k7p 1, the rest (k6n .. k1p) 1 flat; t8p-class d 0..7: 0.5, .625, .75, .875, 1, 1.5, 2, 2
    direct = [3] + [1] * 7
    crossed = [0.5, 0.625, 0.75, 0.875, 1.0, 1.5, 2.0, 2.0]
    assert g["rise"][0] == pytest.approx(sum(x * x for x in direct + crossed))
    assert g["rise"][1] == pytest.approx(2.0 ** 2 + 1.0 ** 2)   # t0p (t8p class, d 8) 2, t0n (t8n class) 1
    assert g["fall"][0] == pytest.approx(9 + 7 + 8)
    with pytest.raises(MeasError):
        J.stage_gains({(4, "p", "rise"): 1.0, (4, "p", "fall"): 1.0})      # no t8n-class gain


def _factors():
    return {"line": (1.0, 2.0), "pfd": (0.5, 3.0), "open": (1.0, 4.0)}


def test_combine_known_answer():
    parts = {"line": [("rise", 1e-26, 1e-14), ("fall", 1e-26, 1e-14)],
             "buffer": [("rise", 4e-26, 0.0), ("fall", 1e-26, 0.0)]}
    gains = {"rise": (16.0, 2.0), "fall": (16.0, 2.0)}
    src, rise, fall = J.combine(parts, _factors(), gains)
    v_rise = 16e-26 + 16 * 1e-28 * 2 + 2e-26 + 2 * 1e-28 * 4 + 4e-26 + 2 * 4e-26 * 0.5
    assert rise == pytest.approx(math.sqrt(v_rise), rel=1e-12)
    assert fall < rise
    assert {s["edge"] for s in src} == {"rise"}
    byname = {s["name"]: s["rms_ps"] for s in src}
    assert byname["line_stages_white"] == pytest.approx(math.sqrt(16e-26) * 1e12)
    assert byname["pfd_buffers_white"] == pytest.approx(math.sqrt(4e-26) * 1e12)
    assert byname["last_tap_buffer_flicker"] == 0.0
    assert sum(s["rms_ps"] ** 2 for s in src) == pytest.approx(v_rise * 1e24, rel=1e-12)


def test_combine_picks_the_worse_edge_in_both_orders():
    gains = {"rise": (16.0, 2.0), "fall": (16.0, 2.0)}
    line = [("rise", 1e-26, 0.0), ("fall", 1e-26, 0.0)]
    a = J.combine({"line": line, "buffer": [("rise", 9e-26, 0.0), ("fall", 1e-26, 0.0)]}, _factors(), gains)
    b = J.combine({"line": line, "buffer": [("rise", 1e-26, 0.0), ("fall", 9e-26, 0.0)]}, _factors(), gains)
    assert a[1] == pytest.approx(b[2]) and a[2] == pytest.approx(b[1])
    assert a[0][0]["edge"] == "rise" and b[0][0]["edge"] == "fall"
    assert max(a[1], a[2]) == pytest.approx(max(b[1], b[2]))


def test_combine_missing_parts_fail():
    gains = {"rise": (1.0, 1.0), "fall": (1.0, 1.0)}
    with pytest.raises(MeasError):
        J.combine({"line": [], "buffer": [("rise", 1e-26, 0.0)]}, _factors(), gains)
    with pytest.raises(MeasError):
        J.combine({"line": [("up", 1e-26, 0.0)], "buffer": [("rise", 1e-26, 0.0)]}, _factors(), gains)
    with pytest.raises(MeasError):
        J.combine({"line": [("rise", 1e-26, 0.0)], "buffer": [("rise", 1e-26, 0.0)]}, {"line": (1, 1)}, gains)
    with pytest.raises(MeasError):
        J.combine({"line": [("rise", 1e-26, 0.0)], "buffer": [("rise", 1e-26, 0.0)]}, _factors(), {"rise": (1, 1)})


# ---- kick shifts against the kick-free reference
def _edges(n, shifts, t0=1e-9, drift=(2e-15, -3e-17)):
    k = np.arange(n)
    e = t0 + k * T + drift[0] * k + drift[1] * k ** 2
    for i, s in shifts.items():
        e[i] += s
    return e


def test_kick_shifts_recovers_known_shifts_under_drift():
    rise = _edges(30, {4: -300e-15, 9: 120e-15})
    fall = _edges(30, {5: 250e-15}, t0=1e-9 + 0.5 * T)
    kicks = [{"t": rise[4] - 50e-12, "edge": "rise"}, {"t": fall[5] - 200e-12, "edge": "fall"},
             {"t": rise[9] - 10e-12, "edge": "rise"}]
    shifts, resid = J.kick_shifts({"rise": rise, "fall": fall}, kicks, T, 0.5e-9)
    assert shifts == pytest.approx([-300e-15, 250e-15, 120e-15], abs=1e-18)
    assert resid["rise"] < 1e-18 and resid["fall"] < 1e-18


def test_kick_shifts_two_kicks_on_one_edge_or_none_after_fail():
    rise = _edges(30, {})
    fall = _edges(30, {}, t0=1e-9 + 0.5 * T)
    with pytest.raises(MeasError):
        J.kick_shifts({"rise": rise, "fall": fall}, [{"t": rise[4] - 50e-12, "edge": "rise"},
                                                     {"t": rise[4] - 20e-12, "edge": "rise"}], T, 0.5e-9)
    with pytest.raises(MeasError):
        J.kick_shifts({"rise": rise, "fall": fall}, [{"t": rise[-1] + 1e-12, "edge": "rise"}], T, 0.5e-9)
    with pytest.raises(MeasError):
        J.kick_shifts({"rise": rise[:3], "fall": fall}, [], T, 0.5e-9)


def test_plan_kicks_leaves_every_fifth_edge_free_and_targets_are_distinct():
    grids = [{"node": "t4p", "window": "rise", "edge": "rise", "tk": 1.0e-9 + i * 5e-12, "point": i}
             for i in range(12)]
    grids += [{"node": "fbb", "window": "fall", "edge": "fall", "tk": 1.1e-9 + i * 3e-12, "point": i}
              for i in range(3)]
    fe = {"rise": 1.2e-9, "fall": 1.2e-9 + 0.5 * T}
    kicks = J.plan_kicks(grids, fe, T, 2e-9)
    assert len(kicks) == 15
    for kind in ("rise", "fall"):
        mine = [k for k in kicks if k["edge"] == kind]
        idx = []
        for k in mine:
            lat = (fe[kind] - k["tk"]) % T
            assert k["t"] >= 2e-9 and 0 < lat <= T
            idx.append(round((k["t"] + lat - fe[kind]) / T))
        assert len(set(idx)) == len(idx)
        free = set(range(min(idx), max(idx) + 1)) - set(idx)
        assert all((i - min(idx) + 1) % J.FREE_EVERY == 0 for i in free)
    assert [k["t"] for k in kicks] == sorted(k["t"] for k in kicks)


# ---- the decks' text
CELLS = """.subckt phase_buf a y vdd vss
Np1 y1 a vdd vdd pmos_slvt nfin=1 l=21n
Nn1 y1 a vss vss nmos_slvt nfin=1 l=21n
Np2 y2 y1 vdd vdd pmos_slvt nfin=6 l=21n
Nn2 y2 y1 vss vss nmos_slvt nfin=5 l=21n
Np3 y y2 vdd vdd pmos_slvt nfin=24 l=21n
Nn3 y y2 vss vss nmos_slvt nfin=20 l=21n
.ends
"""


def test_phase_buf_variant_brings_out_the_inner_nodes():
    v = J.phase_buf_variant(CELLS)
    assert v.startswith(".subckt jphase_buf a y vdd vss y1 y2")
    assert v.count("\nN") == 6 and v.rstrip().endswith(".ends jphase_buf")
    with pytest.raises(MeasError):
        J.phase_buf_variant(CELLS.replace("phase_buf", "other_buf"))
    with pytest.raises(MeasError):
        J.phase_buf_variant(CELLS.replace("y1", "m1").replace("y2", "m2"))


def _point(node):
    v = {f"t{k}{s}": 0.1 * k for k in range(9) for s in "pn"}
    v.update({"fbb_y1": 0.2, "fbb_y2": 0.5, "fbb": 0.3})
    return {"node": node, "v": v}


def test_noise_deck_uses_no_klu_and_sets_each_point():
    body = J.noise_deck([_point("t4p"), _point("fbb_y2"), _point("t4p")], 6, 0.38, (0.61, 0.13), "")
    assert "klu" not in body.lower()
    assert body.count("\nnoise v(n_line_outp) ik_line") == 2 and body.count("\nnoise v(n_y2_y2) ik_y2") == 1
    assert "alter vh_line_inp dc = 0.300000" in body       # t3p of stage 4's input
    assert "alter vf_line dc = 0.400000" in body           # t4p, the kicked node, through its inductor
    assert "setplot noise5" in body and J.DONE_LINE in body
    with pytest.raises(MeasError):
        J.noise_deck([_point("xx")], 6, 0.38, (0.61, 0.13), "")


def test_pwl_carries_the_kick_charge():
    text = J._pwl([1e-9], 0.1e-15)
    pts = [float(x) for x in text[4:-1].split()]
    t, i = np.array(pts[0::2]), np.array(pts[1::2])
    assert np.trapezoid(i, t) == pytest.approx(0.1e-15, rel=1e-6)


# ---- the jitter file, the bench's lines and the plot
def _result():
    src = [{"name": "line_stages_white", "block": "line", "kind": "white", "rms_ps": 0.2, "edge": "rise"},
           {"name": "last_tap_buffer_white", "block": "buffer", "kind": "white", "rms_ps": 0.1, "edge": "rise"},
           {"name": "line_stages_flicker", "block": "line", "kind": "flicker", "rms_ps": 0.02, "edge": "rise"}]
    rj = math.sqrt(sum(s["rms_ps"] ** 2 for s in src)) * 1e-12
    return {"corner": "tt_0p70v_25c", "rj_s": rj, "rj_rise_s": rj, "rj_fall_s": 0.9 * rj, "sources": src,
            "residual_s": {"rise": 5e-15, "fall": 7e-15}, "ratios": {"t4p/rise": 1.0, "t7p/rise": 1.5}}


def test_report_lines_say_estimate_and_sum():
    lines = J.report_lines(_result())
    assert lines[0].startswith("# rj_ps is an estimate")
    vals = dict(x.split(" = ") for x in lines if not x.startswith("#"))
    assert float(vals["rj_ps"]) == pytest.approx(math.sqrt(0.2 ** 2 + 0.1 ** 2 + 0.02 ** 2), abs=1e-4)
    assert float(vals["rj_line_white_ps"]) == pytest.approx(0.2) and float(vals["rj_buf_flicker_ps"]) == 0.0
    assert float(vals["rj_reference_residual_fs"]) == pytest.approx(7.0)
    assert float(vals["rj_stage_ratio_max"]) == pytest.approx(1.5)
    bad = _result()
    bad["rj_s"] = float("nan")
    with pytest.raises(MeasError):
        J.report_lines(bad)


def test_json_round_trip_and_garbled_files_fail(tmp_path):
    p = tmp_path / "jitter_sources.json"
    doc = J.write_json(str(p), _result())
    back = J.load_json(str(p))
    assert back == doc and "estimate" in back["estimate"] and back["rj_ps"] == pytest.approx(0.2245, abs=1e-4)
    with pytest.raises(MeasError):
        J.load_json(str(tmp_path / "missing.json"))
    (tmp_path / "garbled.json").write_text("{\"corner\": \"tt\", \"rj_ps\": ")
    with pytest.raises(MeasError):
        J.load_json(str(tmp_path / "garbled.json"))
    for change in ({"rj_ps": "0.2"}, {"estimate": "a figure"}, {"sources": []},
                   {"sources": [{"name": "x", "block": "pump", "kind": "white", "rms_ps": 0.1}]},
                   {"sources": [{"name": "x", "block": "line", "kind": "white", "rms_ps": -0.1}]}):
        bad = dict(doc, **change)
        (tmp_path / "bad.json").write_text(json.dumps(bad))
        with pytest.raises(MeasError):
            J.load_json(str(tmp_path / "bad.json"))


def test_jitter_plot_writes_a_small_png_and_fails_on_garbled(tmp_path):
    p = tmp_path / "j.json"
    J.write_json(str(p), _result())
    png = tmp_path / "j.png"
    run = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "jitter_plot.py"), "--json", str(p), "--out",
                          str(png)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and png.stat().st_size < 80_000
    (tmp_path / "g.json").write_text("not json")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "jitter_plot.py"), "--json",
                          str(tmp_path / "g.json"), "--out", str(tmp_path / "g.png")], capture_output=True, text=True)
    assert run.returncode != 0 and not (tmp_path / "g.png").exists()


# ---- windows and the kicks' grid on synthetic waveforms (known crossings)
def _square(t, c_rise, width=20e-12, vdd=0.7):
    """A clock-like wave: rising through vdd/2 at c_rise (+ n T), falling at c_rise + T/2, linear edges."""
    ph = (t - c_rise + T / 4) % T - T / 4           # time from the nearest rising crossing, in -T/4 .. 3T/4
    up = np.clip(0.5 + ph / width, 0, 1)
    down = np.clip(0.5 - (ph - T / 2) / width, 0, 1)
    return vdd * np.where(ph < T / 4, up, down)


def _waves():
    t = np.arange(0, 5 * T, 0.25e-12)
    w = {"time": t}
    for k in range(9):
        w[f"t{k}p"] = _square(t, 20e-12 + k * 31e-12)
        w[f"t{k}n"] = 0.7 - w[f"t{k}p"]
    w["fbb_y1"] = _square(t, 290e-12, 10e-12)
    w["fbb_y2"] = 0.7 - _square(t, 296e-12, 10e-12)
    w["fbb"] = _square(t, 302e-12, 10e-12)
    return w


def test_node_windows_known_crossings_and_edges():
    w = J.node_windows(_waves(), 0.7, T, 5 * T, ("t4p", "t7n"))
    t4r = w[("t4p", "rise")]
    c = 20e-12 + 4 * 31e-12 + 3 * T                    # the last whole period's rising crossing of t4p
    assert t4r["cross"] == pytest.approx(c, abs=1e-15)
    assert t4r["start"] == pytest.approx(c - 0.4 * 20e-12 - J.WINDOW_LEAD_S, abs=1e-14)
    assert t4r["end"] == pytest.approx(c + 31e-12, abs=1e-15)      # t5p's crossing
    assert t4r["edge"] == "rise" and w[("t4p", "fall")]["edge"] == "fall"
    assert w[("t7n", "rise")]["edge"] == "fall" and w[("t7n", "fall")]["edge"] == "rise"
    assert w[("fbb_y1", "rise")]["edge"] == "rise"
    assert w[("fbb_y2", "rise")]["edge"] == "fall" and w[("fbb_y2", "fall")]["edge"] == "rise"
    # fbb_y1's rising transition ends at fbb_y2's falling crossing; fbb's window ends at its own crossing
    y1 = w[("fbb_y1", "rise")]
    assert y1["end"] - y1["cross"] == pytest.approx(6e-12, abs=1e-15)
    assert w[("fbb", "fall")]["end"] == pytest.approx(w[("fbb", "fall")]["cross"])


def test_kick_grid_points_and_gain_references():
    w = J.node_windows(_waves(), 0.7, T, 5 * T, ("t4p", "t7n"))
    g = J.kick_grid(w, "t4p", ("t7n",))
    t4 = [x for x in g if x["node"] == "t4p" and x["window"] == "rise"]
    assert len(t4) == J.LINE_POINTS and t4[0]["tk"] == pytest.approx(w[("t4p", "rise")]["start"])
    assert t4[-1]["tk"] + t4[-1]["dtau"] == pytest.approx(w[("t4p", "rise")]["end"])
    assert sum(1 for x in g if x["node"] == "fbb_y1") == 2 * J.BUF_POINTS["fbb_y1"]
    gain = [x for x in g if x["node"] == "t7n"]
    assert len(gain) == 2 and all(x["point"] == -1 for x in gain)
    rise = next(x for x in gain if x["window"] == "rise")
    assert rise["ref"] == "fall" and rise["edge"] == "fall"       # a side-n rise is a side-p fall
    ref = min((x for x in g if x["node"] == "t4p" and x["window"] == "fall"), key=lambda x: abs(x["offset"]))
    assert rise["offset"] == ref["offset"]
    assert rise["tk"] == pytest.approx(w[("t7n", "rise")]["cross"] + ref["offset"])


def test_node_windows_missing_crossing_fails():
    w = _waves()
    w["fbb_y2"] = np.zeros_like(w["time"])
    with pytest.raises(MeasError):
        J.node_windows(w, 0.7, T, 5 * T, ("t4p",))


def test_line_deck_kicks_the_named_nodes_of_the_line_copy():
    body = J.line_deck(6, 0.38, T, 2e-9, (0.61, 0.13), {"t4p": [1e-9], "fbb_y1": [1.2e-9]}, "VARIANT")
    assert "xb_fbb t8n fbb vdd vss fbb_y1 fbb_y2 jphase_buf" in body and "VARIANT" in body
    sub = body[body.index(".subckt lsline"):body.index(".ends lsline")]
    assert "ikick0 0 fbb_y1 pwl(" in sub and "ikick1 0 t4p pwl(" in sub      # inside the copy, into the node
    assert f"{2 * J.KICK_Q_C['fbb_y1'] / J.KICK_W_S:.6e}" in sub            # the node's own peak current
    assert "vctl vctl 0 0.380000" in body and f"{J.MAX_STEP_S:.3e} uic" in body
    assert "vb_1 c_b1 0 {vdd*1}" in body and "vb_0 c_b0 0 {vdd*0}" in body   # band 6 = 0110
