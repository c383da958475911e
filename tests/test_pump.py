"""Tests of meas/pump.py: the arithmetic of the pump's block measurements on synthetic tables with known answers,
and the completeness of its deck text (no kit needed)."""
import math
import os

import numpy as np
import pytest

from meas.io import MeasError
from meas.pump import (
    COMPLIANCE_GRID,
    PUMP_CELLS,
    SHIFTS_S,
    compliance_range,
    currents_body,
    detector_body,
    detector_fit,
    parse_currents,
)
from meas.spice import DONE_LINE

# the pump's nets as pump_nets gives them (the bench's nets between rbias and cp, then internal nets)
NETS = ["iref", "vbcp", "vbn", "vbp", "vmid", "xbias.k1", "xcp.dum", "xcp.oa"]

GRID = np.round(np.arange(0.05, 0.651, 0.01), 3)


def plateau(v, lo, hi, i0=40e-6, droop=0.5):
    """A current that is i0 between lo and hi and falls by `droop` (a share of i0) per 0.1 V outside."""
    out = np.full_like(v, i0)
    out = np.where(v < lo, i0 * (1 - droop * (lo - v) / 0.1), out)
    out = np.where(v > hi, i0 * (1 - droop * (v - hi) / 0.1), out)
    return np.maximum(out, 0.01 * i0)


# ---- compliance ----

def test_compliance_known_edges():
    # the sink current collapses below 0.17 V and the source current above 0.48 V
    up = plateau(GRID, 0.0, 0.48)
    dn = plateau(GRID, 0.17, 1.0)
    lo, hi = compliance_range(GRID, up, dn, tol=0.05)
    # 10 mV past a plateau's end one current is 5 % low: within 5 % of i_mid, but 5.1 % from the other
    # current, so the edges are the plateaus' ends
    assert lo == pytest.approx(0.17, abs=1e-9)
    assert hi == pytest.approx(0.48, abs=1e-9)
    # with 6 % allowed, the points 10 mV outside count too
    assert compliance_range(GRID, up, dn, tol=0.06) == pytest.approx((0.16, 0.49), abs=1e-9)


def test_compliance_swapped_sides_gives_mirrored_edges():
    up = plateau(GRID, 0.30, 1.0)   # the other order: the source fails low, the sink high
    dn = plateau(GRID, 0.0, 0.40)
    assert compliance_range(GRID, up, dn) == pytest.approx((0.30, 0.40), abs=1e-9)
    assert compliance_range(GRID, dn, up) == pytest.approx((0.30, 0.40), abs=1e-9)


def test_compliance_mismatch_limits_the_range():
    # equal levels but a slope of opposite sign: |up - dn| passes 5 % of their mean at |v - 0.35| > 0.125 V
    up = 40e-6 * (1 + 0.2 * (GRID - 0.35))
    dn = 40e-6 * (1 - 0.2 * (GRID - 0.35))
    lo, hi = compliance_range(GRID, up, dn, tol=0.05)
    assert lo == pytest.approx(0.23, abs=1e-9)
    assert hi == pytest.approx(0.47, abs=1e-9)
    # a tolerance twice as large: twice the half-width (about 0.25 V), clipped at neither end of the grid
    lo2, hi2 = compliance_range(GRID, up, dn, tol=0.10)
    assert (hi2 - lo2) == pytest.approx(0.48, abs=0.011)


def test_compliance_reaching_the_grid_end_fails():
    up = np.full(GRID.size, 40e-6)
    dn = plateau(GRID, 0.2, 1.0)
    with pytest.raises(MeasError, match="end of the grid"):
        compliance_range(GRID, up, dn)


@pytest.mark.parametrize("bad", ["short", "unequal", "nan", "negative", "unsorted", "nowhere"])
def test_compliance_bad_input_fails(bad):
    up = plateau(GRID, 0.17, 0.48)
    dn = plateau(GRID, 0.17, 0.48)
    v = GRID.copy()
    if bad == "short":
        v, up, dn = v[:3], up[:3], dn[:3]
    elif bad == "unequal":
        dn = dn[:-1]
    elif bad == "nan":
        up[10] = np.nan
    elif bad == "negative":
        dn = -dn
    elif bad == "unsorted":
        v = v[::-1]
    elif bad == "nowhere":
        up = up * np.where(np.arange(v.size) % 2, 1.0, 2.0)
    with pytest.raises(MeasError):
        compliance_range(v, up, dn)


# ---- detector offset and gain ----

def charges(shifts, offset, gain, curve=0.0):
    s = np.asarray(shifts)
    return gain * (s - offset) + curve * gain * (s - offset) ** 2 / 20e-12


def test_detector_zero_crossing_and_gain():
    q = charges(SHIFTS_S, offset=1.2e-12, gain=40e-6)   # 40 uA: 0.04 fC per ps
    fit = detector_fit(SHIFTS_S, q)
    assert fit["offset_s"] == pytest.approx(1.2e-12, abs=1e-15)
    assert fit["charge_per_s"] == pytest.approx(40e-6, rel=1e-9)


def test_detector_negative_offset_and_any_order():
    s = [10e-12, -3e-12, 0.0, -10e-12, 3e-12]
    q = charges(s, offset=-2.5e-12, gain=20e-6)
    fit = detector_fit(s, q)
    assert fit["offset_s"] == pytest.approx(-2.5e-12, abs=1e-15)
    assert fit["charge_per_s"] == pytest.approx(20e-6, rel=1e-9)


def test_detector_interpolates_between_neighbours():
    # a slight curvature: the crossing is read between its two neighbours, not from the line through all
    s = SHIFTS_S
    q = charges(s, offset=0.5e-12, gain=40e-6, curve=0.2)
    fit = detector_fit(s, q)
    lo, hi = 0.0, 3e-12
    qlo, qhi = charges([lo, hi], 0.5e-12, 40e-6, 0.2)
    assert fit["offset_s"] == pytest.approx(lo + (hi - lo) * (-qlo) / (qhi - qlo), abs=1e-16)
    assert 0 < fit["offset_s"] < 3e-12


def test_detector_swapped_sign_fails():
    q = -charges(SHIFTS_S, offset=0.0, gain=40e-6)
    with pytest.raises(MeasError, match="does not rise"):
        detector_fit(SHIFTS_S, q)


def test_detector_dead_zone_fails():
    q = np.array([-0.4e-15, 0.0, 0.0, 0.0, 0.4e-15])
    with pytest.raises(MeasError, match="does not rise"):
        detector_fit(SHIFTS_S, q)


def test_detector_offset_outside_the_shifts_fails():
    q = charges(SHIFTS_S, offset=15e-12, gain=40e-6)
    with pytest.raises(MeasError, match="outside the shifts"):
        detector_fit(SHIFTS_S, q)


@pytest.mark.parametrize("bad", ["short", "unequal", "nan", "twice"])
def test_detector_bad_input_fails(bad):
    s = list(SHIFTS_S)
    q = list(charges(s, 0.0, 40e-6))
    if bad == "short":
        s, q = s[:2], q[:2]
    elif bad == "unequal":
        q = q[:-1]
    elif bad == "nan":
        q[1] = float("nan")
    elif bad == "twice":
        s[1] = s[2]
    with pytest.raises(MeasError):
        detector_fit(s, q)


# ---- the deck text and its parsing ----

def test_currents_deck_is_complete():
    body = currents_body([0, 7, 15], [0.2, 0.35], NETS)
    assert DONE_LINE in body
    assert body.rstrip().endswith(".endc")
    assert body.index(DONE_LINE) > body.rindex("tran ")
    # each run is measured after the pulse's edges and before it ends
    from meas import pump
    assert pump.CUR_T_ON + pump.CUR_EDGE < pump.CUR_FROM < pump.CUR_TO
    assert "xcp up upb dn dnb en icp0 icp1 icp2 icp3 vbcp vctl vdd 0 cp" in body
    assert "rbias" in body and "iref vdd iref dc 10u" in body
    # code 7 = icp0..2 on, icp3 off; each point printed once for each state
    for c in (0, 7, 15):
        for j in range(2):
            assert body.count(f'echo "iup_c{c}_p{j} = ') == 1
            assert body.count(f'echo "idn_c{c}_p{j} = ') == 1
    assert not body.lstrip().startswith(("v", "x", "."))   # the title line is run_deck's, the body's first is a comment


def test_currents_deck_bits_of_a_code():
    body = currents_body([5], [0.3], NETS)
    seg = body.split("alter vup")[0]
    assert "alter vi0 dc = $vddv" in seg and "alter vi2 dc = $vddv" in seg
    assert "alter vi1 dc = 0\n" in seg and "alter vi3 dc = 0\n" in seg
    # the up state pulses up high and upb low, and holds dn low and dnb high; the dn state the reverse
    up_state, dn_state = body.split("alter @vup[pulse]")[1:3]
    assert up_state.startswith(" = [ 0 $vddv") and "alter @vupb[pulse] = [ $vddv 0" in up_state
    assert "alter @vdn[pulse] = [ 0 0 " in up_state and "alter @vdnb[pulse] = [ $vddv $vddv " in up_state
    assert dn_state.startswith(" = [ 0 0 ") and "alter @vdn[pulse] = [ 0 $vddv" in dn_state
    assert "let val = iav" in up_state and "let val = -iav" in dn_state


def test_detector_deck_is_complete():
    body = detector_body(0.3, 7, 3e-12)
    assert DONE_LINE in body and body.index(DONE_LINE) > body.index("tran ")
    for part in ("BUFx4_ASAP7_75t_R", "xpfd ref fb up upb dn dnb vdd 0 pfd", "vc vctl 0 0.3", "integ i(vc)",
                 'echo "qcyc = ', 'echo "t_ov = ', " 100\n", "uic"):
        assert part in body
    # fb's source is 3 ps later than ref's
    t_ref = float(body.split("vrs ref_s 0 pulse(0 {vdd} ")[1].split()[0])
    t_fb = float(body.split("vfs fb_s 0 pulse(0 {vdd} ")[1].split()[0])
    assert t_fb - t_ref == pytest.approx(3e-12, abs=1e-18)
    assert "vi3 icp3 0 {vdd*0}" in body and "vi0 icp0 0 {vdd*1}" in body


@pytest.mark.parametrize("args", [(0.3, 16, 0.0), (0.3, 7, 100e-12), (1.5, 7, 0.0), (0.3, -1, 0.0)])
def test_detector_deck_refuses_bad_arguments(args):
    with pytest.raises(MeasError):
        detector_body(*args)


def test_parse_currents_table_and_missing_value():
    vals = {"iup_c3_p0": 19e-6, "idn_c3_p0": 18.8e-6, "iup_c3_p1": 19.5e-6, "idn_c3_p1": 19.4e-6}
    tab = parse_currents(vals, [3], [0.2, 0.3])
    assert tab["i_up"] == [[19e-6, 19.5e-6]] and tab["i_dn"] == [[18.8e-6, 19.4e-6]]
    assert tab["vctl"] == [0.2, 0.3] and tab["codes"] == [3]
    del vals["idn_c3_p1"]
    with pytest.raises(MeasError, match="idn_c3_p1"):
        parse_currents(vals, [3], [0.2, 0.3])


@pytest.mark.parametrize("codes,points", [([], [0.3]), ([3, 3], [0.3]), ([3], []), ([3], [0.3, 0.3]),
                                          ([3], [-0.1]), ([20], [0.3])])
def test_currents_deck_refuses_bad_arguments(codes, points):
    with pytest.raises(MeasError):
        currents_body(codes, points, NETS)


def test_constants():
    assert set(PUMP_CELLS) >= {"pfd", "cp", "rbias", "BUFx4_ASAP7_75t_R"}
    assert COMPLIANCE_GRID[0] == pytest.approx(0.05) and COMPLIANCE_GRID[-1] == pytest.approx(0.65)
    assert len(COMPLIANCE_GRID) == 61


# ---- line gain and the load on vctl ----

def square(t, edges, width, vdd=0.7, rise=10e-12):
    """A train of pulses of `width` starting at `edges`, with linear edges of `rise`."""
    v = np.zeros_like(t)
    for e in edges:
        v = np.maximum(v, np.clip((t - e) / rise, 0, 1) * np.clip((e + width - t) / rise + 1, 0, 1))
    return vdd * v


def synthetic_line(k_dl=-140e-12, c=300e-15, dv=0.01, i_dc=2e-9, order=1):
    from meas import pump
    per = 250e-12
    t1 = pump.LG_SETTLE_S
    t2 = t1 + pump.LG_RAMP_S
    tstop = t2 + pump.LG_HOLD_S
    t = np.arange(0, tstop + 1e-12, 1e-12)
    ref_edges = np.arange(50e-12, tstop - per, per)
    vctl = np.interp(ref_edges, [0, t1, t2, tstop], [-dv, -dv, dv, dv])
    e = 3e-12 + k_dl * vctl * order
    ref = square(t, ref_edges, per / 2)
    fb = square(t, ref_edges + e, per / 2)
    # the source delivers C dv/dt during the ramp plus a DC leakage (ivf = i(vforce) = minus the delivered current)
    ramp = (t > t1) & (t < t2)
    i_in = np.full_like(t, i_dc) + np.where(ramp, c * 2 * dv / (t2 - t1), 0.0)
    return t, ref, fb, -i_in, per, dv, t1, t2, tstop


def test_line_gain_known_answer():
    from meas.pump import line_gain_from_waves
    t, ref, fb, ivf, per, dv, t1, t2, tstop = synthetic_line()
    out = line_gain_from_waves(t, ref, fb, ivf, 0.7, per, dv, t1, t2, tstop)
    assert out["k_dl_s_per_v"] == pytest.approx(-140e-12, rel=0.01)
    assert out["c_vctl_f"] == pytest.approx(300e-15, rel=0.01)
    assert out["e_lo_s"] == pytest.approx(3e-12 + 140e-12 * 0.01, abs=0.05e-12)


def test_line_gain_sign_follows_the_line():
    from meas.pump import line_gain_from_waves
    t, ref, fb, ivf, per, dv, t1, t2, tstop = synthetic_line(k_dl=-70e-12, c=150e-15)
    out = line_gain_from_waves(t, ref, fb, ivf, 0.7, per, dv, t1, t2, tstop)
    assert out["k_dl_s_per_v"] == pytest.approx(-70e-12, rel=0.01)     # half the gain, not twice
    assert out["c_vctl_f"] == pytest.approx(150e-15, rel=0.01)
    t, ref, fb, ivf, per, dv, t1, t2, tstop = synthetic_line(k_dl=+70e-12)
    out = line_gain_from_waves(t, ref, fb, ivf, 0.7, per, dv, t1, t2, tstop)
    assert out["k_dl_s_per_v"] > 0


def test_line_gain_short_run_fails():
    from meas.pump import line_gain_from_waves
    t, ref, fb, ivf, per, dv, t1, t2, tstop = synthetic_line()
    keep = t < t2
    with pytest.raises(MeasError):
        line_gain_from_waves(t[keep], ref[keep], fb[keep], ivf[keep], 0.7, per, dv, t1, t2, tstop)


@pytest.mark.parametrize("ref_column", ["v(phb0)", "v(xdut.xtop.ref)"])
def test_line_gain_and_load_reads_phb0_as_the_reference(monkeypatch, tmp_path, ref_column):
    # the deck's table read back: fb against phb0 gives the known K_DL and C; a table whose reference column is the
    # former internal ref (no phb0) fails
    from meas import pump
    t, ref, fb, ivf, per, dv, t1, t2, tstop = synthetic_line()
    keep = np.arange(t.size) % 4 == 0
    keep[-1] = True

    def fake_run_deck(name, body, folder=None, need=(), header=None, netlist=None):
        with open(os.path.join(folder, "linegain.txt"), "w") as fh:
            fh.write(f" time {ref_column} v(xdut.xtop.fb) ivf\n")
            np.savetxt(fh, np.column_stack([t[keep], ref[keep], fb[keep], ivf[keep]]), fmt="%.12e")
        return {"tend": float(t[-1])}, ""
    monkeypatch.setattr(pump, "run_deck", fake_run_deck)
    if ref_column == "v(phb0)":
        out = pump.line_gain_and_load(str(tmp_path), 5, 0.3, dv=dv, period_s=per, vdd=0.7)
        assert out["k_dl_s_per_v"] == pytest.approx(-140e-12, rel=0.01)
        assert out["c_vctl_f"] == pytest.approx(300e-15, rel=0.02)
    else:
        with pytest.raises(MeasError, match="no column for phb0"):
            pump.line_gain_and_load(str(tmp_path), 5, 0.3, dv=dv, period_s=per, vdd=0.7)


def test_line_gain_deck_is_complete():
    from meas.pump import LOOP_CELLS, line_gain_body
    body = line_gain_body(5, 0.3)
    assert DONE_LINE in body and body.index(DONE_LINE) > body.index("tran ")
    for part in ("BUFx4_ASAP7_75t_R", " patap", "vforce xdut.xtop.vctl 0 pwl(0 0.29000", "0.31000",
                 "vcpen cp_en 0 0", "let ivf = i(vforce)", "vband0 band0 0 {vdd*1}",
                 "vband1 band1 0 {vdd*0}", "vband2 band2 0 {vdd*1}", "uic"):
        assert part in body
    # the error is fb against phb0, the detector's reference in patap (pref tied to phb0)
    assert "wrdata linegain.txt v(phb0) v(xdut.xtop.fb) ivf" in body and "xtop.ref" not in body
    assert "dl_stage" in LOOP_CELLS and "BUFx4_ASAP7_75t_R" in LOOP_CELLS
    with pytest.raises(MeasError):
        line_gain_body(16, 0.3)
    with pytest.raises(MeasError):
        line_gain_body(5, 0.005)


# ---- the operating point of the currents deck, the pump's state and the detector's start from it ----

CELLS = """.subckt rbias iref en vbn vbp vbcp vmid vdd vss
N1 vbcp vbcp vss vss nmos_rvt nfin=2 l=42n
C1 k1 vss 1f
.ends
.subckt cp up upb dn dnb en icp0 icp1 icp2 icp3 vbcp vctl vdd vss
N1 dum up vctl vss nmos_rvt nfin=2
N2 oa dum vdd vdd pmos_rvt nfin=2
Cd dum vss {150e-15*cscale}
.ends
"""


def test_currents_deck_starts_each_op_from_the_one_before():
    body = currents_body([7, 8], [0.29], NETS)
    # the deck's first op by gmin stepping (noopiter in the deck's options, which reset brings back)
    assert "noopiter" in body.split(".options")[1].splitlines()[0]
    assert "pst_" not in body
    # every start level is also the next op's first guess: one parameter for both cards
    lines = body.splitlines()
    ic = [ln for ln in lines if ln.startswith(".ic ")]
    ns = [ln for ln in lines if ln.startswith(".nodeset ")]
    assert len(ic) == len(ns) == 1 and ic[0].split()[1:] == ns[0].split()[1:]
    ops = [i for i, ln in enumerate(lines) if ln == "op"]
    assert len(ops) == 3
    # the first point's op follows the deck's first op with no reset between; the second's starts after a reset
    # that takes in the first point's levels, with direct iteration on
    between = lines[ops[0]:ops[1]]
    assert "reset" not in between and "option noopiter=0" not in between
    seg = lines[ops[1]:ops[2]]
    last_tran = max(k for k, ln in enumerate(seg) if ln.startswith("tran "))
    tail = seg[last_tran:]
    assert tail.index("reset") < tail.index("option noopiter=0")
    assert any(ln.startswith("alter vi3 dc = ") for ln in tail[tail.index("reset"):])


def test_currents_deck_starts_both_runs_from_one_operating_point():
    body = currents_body([7, 8], [0.2, 0.3], NETS, nodes_file="cur_nodes.txt")
    lines = body.splitlines()
    ic_nets = ["vdd", "en", "vctl", "up", "upb", "dn", "dnb", "icp0", "icp1", "icp2", "icp3"] + NETS
    # every net of the deck has a start level, a parameter of its own (names of one width)
    ic = [ln for ln in lines if ln.startswith(".ic ")]
    assert len(ic) == 1
    assert ic[0].split()[1:] == [f"v({n})={{icn{k:03d}}}" for k, n in enumerate(ic_nets)]
    assert f".param icn000=0" in body and f"icn{len(ic_nets) - 1:03d}=0" in body
    # one op per code and point (after the first op, which reads vdd and writes the node file), two transients
    # per op, none with uic (a transient's operating point is held at the start levels)
    ops = [i for i, ln in enumerate(lines) if ln == "op"]
    trans = [i for i, ln in enumerate(lines) if ln.startswith("tran ")]
    assert len(ops) == 1 + 4 and len(trans) == 2 * 4
    assert not any("uic" in lines[i] for i in trans)
    assert lines[ops[0] + 3] == "wrnodev cur_nodes.txt"
    for k, i in enumerate(ops[1:]):
        # each op after the first point's from the point before (reset, direct iteration); its levels into every
        # start level; reset; direct iteration for the two runs
        if k:
            before = lines[trans[2 * k - 1]:i]
            assert before.index("reset") < before.index("option noopiter=0")
        assert lines[i - 1].startswith("alter vc dc = ")
        seg = lines[i:trans[2 * k]]
        assert [ln for ln in seg if ln.startswith("alterparam")] == \
            [f"alterparam icn{j:03d} = $&hi+$&lo" for j in range(len(ic_nets))]
        assert seg.index("reset") < seg.index("option noopiter=0")
        assert max(j for j, ln in enumerate(seg) if ln.startswith("alterparam")) < seg.index("reset")
        # after reset the code and vctl are set again before the runs
        after = seg[seg.index("reset"):]
        assert any(ln.startswith("alter vi0 dc = ") for ln in after) and any(ln.startswith("alter vc dc = ")
                                                                          for ln in after)
        if k + 1 < 4:   # the next point's op after this point's two runs
            assert ops[k + 2] > trans[2 * k + 1]
    # each point's level is split into a rounded part and the rest (printed exactly, then to 6 digits)
    assert "let hi = floor(x * 10000) / 10000" in body and "let lo = x - hi" in body


def test_currents_deck_needs_the_pump_nets():
    with pytest.raises(MeasError, match="no nets"):
        currents_body([7], [0.2], [])
    with pytest.raises(MeasError, match="twice"):
        currents_body([7], [0.2], NETS + ["vbcp"])


def test_read_nodes_file(tmp_path):
    from meas.pump import read_nodes_file
    good = tmp_path / "n.txt"
    good.write_text("* Intermediate Transient Solution\n* Recorded at simulation time: 0\n"
                    ".ic v(vdd) = 0.7\n.ic v(xcp.DUM) = 9.8e-08\n.ic v(vbcp) = -1e-09\n")
    assert read_nodes_file(str(good)) == ["vdd", "xcp.dum", "vbcp"]
    bad = tmp_path / "b.txt"
    bad.write_text(".ic v(vdd) = 0.7\n.nodeset v(x) = 1\n")
    with pytest.raises(MeasError, match="no node level"):
        read_nodes_file(str(bad))
    bad.write_text(".ic v(vdd) = abc\n")
    with pytest.raises(MeasError, match="no number"):
        read_nodes_file(str(bad))
    bad.write_text("* only a comment\n")
    with pytest.raises(MeasError, match="names no node"):
        read_nodes_file(str(bad))
    with pytest.raises(MeasError, match="no node file"):
        read_nodes_file(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("extra", [None, "xcp.hidden"])
def test_pump_currents_refuses_a_node_without_start_level(tmp_path, monkeypatch, extra):
    """pump_currents on a faked deck run: the node file names the deck's nets (a pass) or one more (a fail)."""
    from meas import pump
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    nets = pump.pump_nets(str(path))

    def fake_run_deck(name, body, folder=None, need=(), header=None, netlist=None):
        names = list(pump.CUR_BENCH_NETS) + nets + ([extra] if extra else [])
        with open(os.path.join(folder, f"{name}_nodes.txt"), "w") as fh:
            fh.write("* Intermediate Transient Solution\n" + "".join(f".ic v({n}) = 0.1\n" for n in names))
        return {"iup_c7_p0": 40e-6, "idn_c7_p0": 39e-6}, ""
    monkeypatch.setattr(pump, "run_deck", fake_run_deck)
    if extra is None:
        tab = pump.pump_currents(str(tmp_path), [7], [0.3], netlist=str(path), name="cur")
        assert tab["i_up"] == [[40e-6]] and tab["i_dn"] == [[39e-6]]
    else:
        with pytest.raises(MeasError, match="xcp.hidden"):
            pump.pump_currents(str(tmp_path), [7], [0.3], netlist=str(path), name="cur")


def test_currents_deck_prints_the_state_of_one_run(tmp_path):
    from meas.pump import pump_nets
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    nets = pump_nets(str(path))
    assert nets[:5] == ["iref", "vbcp", "vbn", "vbp", "vmid"]
    assert "xbias.k1" in nets and "xcp.dum" in nets and "xcp.oa" in nets
    assert "xcp.vctl" not in nets and "xcp.vss" not in nets      # ports are the bench's nets
    body = currents_body([7, 8], [0.2, 0.3], nets, state_at=(8, 1))
    lines = body.splitlines()
    # printed once, from the operating point of code 8 at the second point, before that point's runs
    k = [i for i, ln in enumerate(lines) if ln.startswith('echo "pst_0 ')]
    assert len(k) == 1
    before = "\n".join(lines[:k[0]])
    assert before.rstrip().rsplit("iup_c", 1)[1].startswith("8_p0")
    assert before.rsplit("\nop\n", 1)[0].rstrip().endswith("alter vc dc = 0.3")
    assert "reset\noption noopiter=0\nalter vi0" in before.rsplit("\nop\n", 1)[0].rsplit("tran ", 1)[1]
    assert "tran " not in before.rsplit("\nop\n", 1)[1]
    assert f"let pst = v({nets[0]})" == lines[k[0] - 1]
    assert sum(ln.startswith('echo "pst_') for ln in lines) == len(nets)
    with pytest.raises(MeasError, match="state_at"):
        currents_body([7], [0.2], nets, state_at=(8, 0))
    with pytest.raises(MeasError, match="state_at"):
        currents_body([7], [0.2], nets, state_at=(7, 1))


def test_pump_nets_missing_cell_fails(tmp_path):
    from meas.pump import pump_nets
    path = tmp_path / "cells.spice"
    path.write_text(CELLS.split(".subckt cp")[0])
    with pytest.raises(MeasError, match="no subcircuit cp"):
        pump_nets(str(path))
    with pytest.raises(MeasError, match="no netlist"):
        pump_nets(str(tmp_path / "none.spice"))


def test_detector_deck_starts_from_a_given_state():
    body = detector_body(0.3, 15, 0.0, ic={"xcp.dum": 0.3, "vbn": 0.45}, settle_cycles=8, meas_cycles=8,
                         tstep_s=2e-12)
    ic = [ln for ln in body.splitlines() if ln.startswith(".ic")]
    assert ic == [".ic v(xcp.dum)=0.3 v(vbn)=0.45"]
    assert "tran 2.000e-12" in body and " uic" in body
    plain = detector_body(0.3, 15, 0.0)
    assert ".ic" not in plain and "tran 1.000e-12" in plain
    # 8 + 8 cycles end 8 periods earlier than 16 + 8
    t_end = lambda b: float(b.split("if tend < ")[1].split()[0])  # noqa: E731
    assert t_end(plain) - t_end(body) == pytest.approx(8 * 250e-12, rel=1e-3)
    with pytest.raises(MeasError, match="not a voltage"):
        detector_body(0.3, 15, 0.0, ic={"xcp.dum": float("nan")})
    with pytest.raises(MeasError, match="not a voltage"):
        detector_body(0.3, 15, 0.0, ic={"xcp.dum": 3.0})


def test_compliance_on_an_uneven_grid_takes_the_widest_in_volts():
    # coarse 60 mV grid with 20 mV points next to the edges: the plateau 0.13 .. 0.53 V
    v = np.array([0.05, 0.11, 0.13, 0.15, 0.17, 0.23, 0.29, 0.35, 0.41, 0.47, 0.53, 0.55, 0.57, 0.59, 0.65])
    up = plateau(v, 0.0, 0.53)
    dn = plateau(v, 0.13, 1.0)
    assert compliance_range(v, up, dn) == pytest.approx((0.13, 0.53), abs=1e-9)
    # two runs: 0.07 .. 0.11 V (three points) and 0.30 .. 0.50 V (two points, the wider in volts)
    v2 = np.array([0.05, 0.07, 0.09, 0.11, 0.13, 0.30, 0.50, 0.70])
    up3 = np.array([10, 40, 40, 40, 10, 40, 40, 10]) * 1e-6
    assert compliance_range(v2, up3, up3) == pytest.approx((0.30, 0.50), abs=1e-9)


def test_compliance_reference_choice_and_garbled_ref():
    # a current that falls 8 % over the grid: the range is where it stays within 5 % of the reference
    v = np.round(np.arange(0.05, 0.651, 0.02), 3)
    i = 40e-6 * (1 - 0.08 * (v - 0.05) / 0.6)
    i[0] = i[-1] = 1e-6                                   # both ends outside
    lo, hi = compliance_range(v, i, i)
    assert compliance_range(v, i, i, ref="interp") == pytest.approx((lo, hi))
    with pytest.raises(MeasError, match="ref"):
        compliance_range(v, i, i, ref="middle")


# ---- the settle rule (settle_cycle, settled_mean, detector_settled) ----

def _approach(a, tau, n, q_inf=0.0):
    """A first-order approach: q_k = q_inf + a exp(-k / tau), k = 0 .. n-1."""
    return q_inf + a * np.exp(-np.arange(n) / tau)


def _rule_answer(a, tau, tol, block, n):
    """settle_cycle's answer for _approach, from its closed form: the block means fall monotonically, so their
    spread from s on is the mean at s less the last one (at n - block)."""
    c = np.mean(np.exp(-np.arange(block) / tau))
    s = 0
    while abs(a) * c * (np.exp(-s / tau) - np.exp(-(n - block) / tau)) > tol:
        s += 1
    return s


@pytest.mark.parametrize("tau,want", [(4.0, 16), (8.0, 34)])
def test_settle_cycle_first_order_known_cycle(tau, want):
    from meas.pump import settle_cycle
    q = _approach(100.0, tau, 200, q_inf=-40.0)
    assert _rule_answer(100.0, tau, 1.0, 8, 200) == want
    assert settle_cycle(q, 1.0, 8, 16) == want
    # a falling approach reads alike (the spread is a magnitude)
    assert settle_cycle(-q, 1.0, 8, 16) == want


def test_settle_cycle_tells_a_factor_two_in_the_time_constant():
    from meas.pump import settle_cycle
    s1 = settle_cycle(_approach(100.0, 5.0, 300), 1.0, 8, 16)
    s2 = settle_cycle(_approach(100.0, 10.0, 300), 1.0, 8, 16)
    assert 1.8 < s2 / s1 < 2.3
    # and a tolerance ten times looser settles ln(10) time constants sooner
    s3 = settle_cycle(_approach(100.0, 10.0, 300), 10.0, 8, 16)
    assert s2 - s3 == pytest.approx(10.0 * np.log(10.0), abs=1.5)


def test_settle_cycle_block_cancels_a_ring_of_its_period_not_a_slower_one():
    from meas.pump import settle_cycle
    k = np.arange(120)
    fast = 50.0 * np.cos(2 * np.pi * k / 8)                     # an undamped ring of 8 cycles: the 8-means cancel it
    assert settle_cycle(fast, 0.5, 8, 16) == 0
    with pytest.raises(MeasError):
        settle_cycle(fast, 0.5, 4, 16)                          # 4-means do not
    slow = 50.0 * np.exp(-k / 10.0) * np.cos(2 * np.pi * k / 20)   # a damped 20-cycle ring: read where it has died
    s = settle_cycle(slow, 0.5, 8, 16)
    assert 25 <= s <= 45
    m = np.convolve(slow, np.ones(8) / 8, mode="valid")
    assert np.ptp(m[s:]) <= 0.5 < np.ptp(m[s - 1:])


def test_settle_cycle_still_moving_at_the_end_is_undecided():
    from meas.pump import SettleUndecided, settle_cycle
    q = _approach(100.0, 40.0, 64)              # 40-cycle time constant, 64 cycles: still moving at the end
    with pytest.raises(SettleUndecided, match="undecided") as err:
        settle_cycle(q, 1.0, 8, 16)
    assert err.value.spread > 1.0 and err.value.n == 64
    ramp = np.arange(64) * 0.2                   # a steady drift of 0.2 a cycle: 1.6 over the last 8 means
    with pytest.raises(SettleUndecided):
        settle_cycle(ramp, 1.0, 8, 16)
    # the same drift twenty times slower moves the means by 0.56 over the whole run, within the tolerance: read as
    # settled from the first cycle (the rule's stated limit: it reads only the cycles that were run)
    assert settle_cycle(ramp / 20, 1.0, 8, 16) == 0


@pytest.mark.parametrize("args", [
    ([1.0] * 10, 1.0, 8, 16),                    # fewer cycles than the hold
    ([1.0] * 40 + [float("nan")], 1.0, 8, 16),   # a value that is not finite
    (np.ones((4, 20)), 1.0, 8, 16),              # not 1-D
    ([1.0] * 40, 0.0, 8, 16),                    # no tolerance
    ([1.0] * 40, -1.0, 8, 16),
    ([1.0] * 40, float("nan"), 8, 16),
    ([1.0] * 40, "x", 8, 16),
    ([1.0] * 40, 1.0, 16, 16),                   # block not under hold
    ([1.0] * 40, 1.0, 0, 16),
    ([1.0] * 40, 1.0, 8.5, 16),                  # not whole numbers
    ([1.0] * 40, 1.0, True, 16),
    (["a"] * 40, 1.0, 8, 16),                    # not numbers
    (None, 1.0, 8, 16),
])
def test_settle_cycle_garbled_input_raises(args):
    from meas.pump import SettleUndecided, settle_cycle
    with pytest.raises(MeasError) as err:
        settle_cycle(*args)
    assert not isinstance(err.value, SettleUndecided)


def test_settled_mean_takes_whole_blocks_at_the_end():
    from meas.pump import settled_mean
    q = np.concatenate([np.full(5, 100.0), np.tile([1.0, 3.0], 10)])     # 25 cycles: a 2-cycle pattern from 5 on
    assert settled_mean(q, 5, 2) == pytest.approx(2.0)
    assert settled_mean(q, 6, 2) == pytest.approx(2.0)                   # 19 cycles: the last 18
    assert settled_mean(q, 4, 2) == pytest.approx(2.0)                   # 21 cycles: the last 20, not the 100
    with pytest.raises(MeasError):
        settled_mean(q, 24, 2)
    with pytest.raises(MeasError):
        settled_mean(q, 30, 2)


def _fake_detector(monkeypatch, gain, offset, lag, tau, ring_s=0.0):
    """meas.pump.run_deck faked for detector_settled: each run's charge a cycle is gain (shift - offset) times
    (1 - lag exp(-k / tau)) (the servoed pump's approach to its charge after the start), plus an undamped ring of
    40 cycles of gain x ring_s, t_ov 30 ps."""
    import re

    import meas.pump as mp
    names = []

    def fake(name, body, folder=None, need=(), header=None, netlist=None):
        names.append(name)
        m = re.search(r"fb shifted by ([-+0-9.]+) ps", body)
        s = float(m.group(1)) * 1e-12
        n = len(re.findall(r"^meas tran qk ", body, re.M))
        k = np.arange(n)
        q = gain * (s - offset) * (1 - lag * np.exp(-k / tau)) + gain * ring_s * np.cos(2 * np.pi * k / 40)
        vals = {f"q_{j}": float(x) for j, x in enumerate(q)}
        vals.update(qcyc=float(np.mean(q)), t_ov=30e-12, deck_done=1.0)
        return vals, ""
    monkeypatch.setattr(mp, "run_deck", fake)
    return names


def test_detector_settled_known_answer(monkeypatch, tmp_path):
    from meas.pump import detector_settled
    names = _fake_detector(monkeypatch, 75e-6, -0.5e-12, 0.2, 4.0)
    r = detector_settled(str(tmp_path), 0.33, 7, 250e-12, (-5e-12, 0.0, 5e-12), {"xcp.dum": 0.3}, 64, 8, 16,
                         0.2e-12)
    assert names == ["detector_c7_s0", "detector_c7_s1", "detector_c7_s2"]
    # the largest shift's run moves most: 0.2 x 5.5 ps of error, settled to 0.2 ps
    want = _rule_answer(0.2 * 5.5e-12, 4.0, 0.2e-12, 8, 64)
    assert r["settle_cycles"] == want == max(r["settle_by_shift"]) == r["settle_by_shift"][2]
    assert r["settle_by_shift"][0] == _rule_answer(0.2 * 4.5e-12, 4.0, 0.2e-12, 8, 64)
    assert r["charge_per_s"] == pytest.approx(75e-6, rel=0.005)
    assert r["offset_s"] == pytest.approx(-0.5e-12, abs=0.01e-12)
    assert r["overlap_s"] == pytest.approx(30e-12) and r["max_cycles"] == 64
    # read at cycles 8..15 the approach would have left 0.2 e^-2 = 2.7 % of the gain out
    slow = detector_settled(str(tmp_path), 0.33, 7, 250e-12, (-5e-12, 0.0, 5e-12), None, 64, 8, 16, 0.2e-12)
    assert slow["settle_cycles"] == r["settle_cycles"]


def test_detector_settled_tells_a_factor_two(monkeypatch, tmp_path):
    from meas.pump import detector_settled
    _fake_detector(monkeypatch, 75e-6, 0.0, 0.5, 3.0)
    a = detector_settled(str(tmp_path), 0.33, 7, 250e-12, (-5e-12, 0.0, 5e-12), None, 96, 8, 16, 0.05e-12)
    _fake_detector(monkeypatch, 75e-6, 0.0, 0.5, 6.0)
    b = detector_settled(str(tmp_path), 0.33, 7, 250e-12, (-5e-12, 0.0, 5e-12), None, 96, 8, 16, 0.05e-12)
    assert 1.8 < b["settle_cycles"] / a["settle_cycles"] < 2.3


def test_detector_settled_still_moving_or_garbled_fails(monkeypatch, tmp_path):
    from meas.pump import SettleUndecided, detector_settled
    _fake_detector(monkeypatch, 75e-6, 0.0, 0.2, 4.0, ring_s=1e-12)    # a 40-cycle ring of 1 ps that does not die
    with pytest.raises(SettleUndecided, match=r"-5.00 ps.*undecided"):
        detector_settled(str(tmp_path), 0.33, 7, 250e-12, (-5e-12, 0.0, 5e-12), None, 64, 8, 16, 0.2e-12)
    _fake_detector(monkeypatch, -75e-6, 0.0, 0.2, 4.0)       # the charge falls with the error: a swapped sign
    with pytest.raises(MeasError, match="not positive"):
        detector_settled(str(tmp_path), 0.33, 7, 250e-12, (-5e-12, 0.0, 5e-12), None, 64, 8, 16, 0.2e-12)
    _fake_detector(monkeypatch, 75e-6, 0.0, 0.2, 4.0)
    with pytest.raises(MeasError, match="fewer than"):
        detector_settled(str(tmp_path), 0.33, 7, 250e-12, (-5e-12, 0.0, 5e-12), None, 12, 8, 16, 0.2e-12)
    with pytest.raises(MeasError, match="3 shifts"):
        detector_settled(str(tmp_path), 0.33, 7, 250e-12, (-5e-12, 5e-12), None, 64, 8, 16, 0.2e-12)

    import meas.pump as mp

    def missing(name, body, folder=None, need=(), header=None, netlist=None):
        return {"qcyc": 0.0, "t_ov": 30e-12, "q_0": 1e-16}, ""
    monkeypatch.setattr(mp, "run_deck", missing)
    with pytest.raises(MeasError, match="no charge printed"):
        detector_settled(str(tmp_path), 0.33, 7, 250e-12, (-5e-12, 0.0, 5e-12), None, 64, 8, 16, 0.2e-12)


def test_pump_levels_reads_the_pump_nets_of_a_node_file():
    """pump_levels keeps the pump's own nets (xcp.NET, named without the instance) of wrnodev's .ic lines, with
    their values; the bias's and the bench's nets are left out; a garbled value and a file without a pump net fail."""
    from meas.pump import pump_levels
    lines = [".ic v(vbcp) = 0.462341", ".ic v(xcp.oa) = 0.346094", ".ic v(xbias.k1) = 0.5",
             ".ic v(xcp.DUM) = 3.1e-01", "* a comment"]
    assert pump_levels(lines) == {"oa": pytest.approx(0.346094), "dum": pytest.approx(0.31)}
    with pytest.raises(MeasError, match="not a voltage"):
        pump_levels([".ic v(xcp.oa) = nan"])
    with pytest.raises(MeasError, match="not a voltage"):
        pump_levels([".ic v(xcp.oa) = 0.3x"])
    with pytest.raises(MeasError, match="no pump net"):
        pump_levels([".ic v(vbcp) = 0.46"])


def test_parked_lines_park_both_halves_and_hold_vctl():
    from meas.pump import parked_lines
    text = "\n".join(parked_lines(8, 0.3127))
    for card in ("vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}", "vc vctl 0 0.312700",
                 "vi3 icp3 0 {vdd*1}", "vi0 icp0 0 {vdd*0}"):
        assert card in text


def _fake_offsets(monkeypatch, gain, offset_of, lag=0.2, tau=4.0, ring_s=0.0):
    """meas.pump.run_deck faked for detector_offsets: each run at zero shift gives a charge a cycle of
    -gain offset_of(vctl) (1 - lag exp(-k / tau)), plus an undamped ring of gain x ring_s."""
    import re

    import meas.pump as mp
    names = []

    def fake(name, body, folder=None, need=(), header=None, netlist=None):
        names.append(name)
        v = float(re.search(r"vctl = ([0-9.]+) V", body).group(1))
        s = float(re.search(r"fb shifted by ([-+0-9.]+) ps", body).group(1)) * 1e-12
        n = len(re.findall(r"^meas tran qk ", body, re.M))
        k = np.arange(n)
        q = gain * (s - offset_of(v)) * (1 - lag * np.exp(-k / tau)) + gain * ring_s * np.cos(2 * np.pi * k / 40)
        vals = {f"q_{j}": float(x) for j, x in enumerate(q)}
        vals.update(qcyc=float(np.mean(q)), deck_done=1.0)
        return vals, ""
    monkeypatch.setattr(mp, "run_deck", fake)
    return names


def test_detector_offsets_known_answer_and_order(monkeypatch, tmp_path):
    """Two points whose offsets differ (+0.4 and -0.6 ps, so that a swapped point or sign shows), each from one run at
    zero shift over the given gain; twice the gain read as the gain halves the offsets (a factor of two is seen)."""
    from meas.pump import detector_offsets
    off = {0.21: 0.4e-12, 0.37: -0.6e-12}
    names = _fake_offsets(monkeypatch, 88e-6, lambda v: off[round(v, 3)])
    r = detector_offsets(str(tmp_path), [0.21, 0.37], 8, 250e-12, {"xcp.dum": 0.3}, 88e-6, 72, 8, 16, 0.2e-12)
    assert names == ["detector_off_c8_v0", "detector_off_c8_v1"]
    assert r["vctl"] == [0.21, 0.37]
    assert r["offset_s"][0] == pytest.approx(0.4e-12, abs=0.02e-12)
    assert r["offset_s"][1] == pytest.approx(-0.6e-12, abs=0.02e-12)
    assert all(0 <= n < 72 for n in r["settle_cycles"])
    r2 = detector_offsets(str(tmp_path), [0.37, 0.21], 8, 250e-12, None, 2 * 88e-6, 72, 8, 16, 0.2e-12)
    assert r2["offset_s"][0] == pytest.approx(-0.3e-12, abs=0.02e-12)
    assert r2["offset_s"][1] == pytest.approx(0.2e-12, abs=0.02e-12)


def test_detector_offsets_unsettled_or_garbled_fail(monkeypatch, tmp_path):
    from meas.pump import SettleUndecided, detector_offsets
    _fake_offsets(monkeypatch, 88e-6, lambda v: 0.0, ring_s=1e-12)
    with pytest.raises(SettleUndecided, match=r"0\.210 V.*undecided"):
        detector_offsets(str(tmp_path), [0.21], 8, 250e-12, None, 88e-6, 72, 8, 16, 0.2e-12)
    _fake_offsets(monkeypatch, 88e-6, lambda v: 0.0)
    for gain in (0.0, -88e-6, math.nan):
        with pytest.raises(MeasError, match="not positive"):
            detector_offsets(str(tmp_path), [0.21], 8, 250e-12, None, gain, 72, 8, 16, 0.2e-12)
    with pytest.raises(MeasError, match="fewer than"):
        detector_offsets(str(tmp_path), [0.21], 8, 250e-12, None, 88e-6, 12, 8, 16, 0.2e-12)
    import meas.pump as mp
    monkeypatch.setattr(mp, "run_deck", lambda name, body, folder=None, need=(), header=None, netlist=None:
                        ({"qcyc": 0.0, "q_0": 1e-16}, ""))
    with pytest.raises(MeasError, match="no charge printed"):
        detector_offsets(str(tmp_path), [0.21], 8, 250e-12, None, 88e-6, 72, 8, 16, 0.2e-12)
