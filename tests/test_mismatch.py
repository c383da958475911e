"""Tests of meas/mismatch.py (the mismatch bench's flattening, offsets, spacing errors and lock search).

Waveforms are synthesised: trapezoids with 20 ps linear edges on irregular, seeded sample times, so that linear
interpolation gives the edge times exactly. Fixed netlists and operating-point listings are in tests/cases/.
"""
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.io import MeasError  # noqa: E402
from meas.mismatch import (NotSettled, OutOfRange, apply_offsets, check_start, deck_body, draw_offsets,  # noqa: E402
                           edge_chain, edge_time, find_lock, flatten, free_guess, op_listing, parse_subckts,
                           state_nets, summary, tap_spacing)

CASES = os.path.join(ROOT, "tests", "cases")
PS = 1e-12
T = 250 * PS
VDD = 0.7
TR = 20 * PS


def read(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as fh:
        return fh.read()


# ---- flattening ----

def test_flatten_names_nets_and_order():
    subs = parse_subckts(read("mismatch_cells.spice"))
    lines, devices, owner = flatten("xdut a b vdd 0 top", subs, omit=["xdut.xskip"])
    assert devices == ["N.xdut.xb.xi1.np1", "N.xdut.xb.xi1.nn1", "N.xdut.xb.xi2.np1", "N.xdut.xb.xi2.nn1"]
    assert all(owner[d] == "inv" for d in devices)
    text = "\n".join(lines)
    # ports map to the caller's nets, local nets get the path, ground stays 0; parameters are kept
    assert "N.xdut.xb.xi1.np1 xdut.xb.mid a vdd vdd pmos_slvt nfin=2 l=21n asej={2 * 1.458e-15}" in text
    assert "N.xdut.xb.xi2.nn1 b xdut.xb.mid 0 0 nmos_slvt nfin=2 l=21n" in text
    assert "C.xdut.xb.cw xdut.xb.mid 0 1f" in text
    assert "xskip" not in text                              # omitted instance
    assert "x.xdut.xk 0 vdd b xdut.kout KITCELL_X1".lower() in text.lower()   # unknown cell kept as an instance
    assert len(lines) == 4 + 3 + 1                          # 4 transistors, 2 + 1 capacitors, 1 kit instance
    assert state_nets(lines) == ["xdut.xb.mid", "a", "b", "xdut.kout"]


def test_flatten_fails_on_wrong_port_count():
    subs = parse_subckts(read("mismatch_cells.spice"))
    with pytest.raises(MeasError, match="ports"):
        flatten("xdut a b vdd top", subs)


def test_garbled_netlists_fail():
    with pytest.raises(MeasError, match="no .ends"):
        parse_subckts(read("mismatch_no_ends.spice"))
    subs = parse_subckts(read("mismatch_bad_element.spice"))
    with pytest.raises(MeasError, match="not handled"):
        flatten("x1 a y vdd 0 inv", subs)
    with pytest.raises(MeasError, match="expected 'N d g s b model"):
        flatten("x1 a y vdd 0 inv", parse_subckts(".subckt inv a y vdd vss\nNn1 y a vss nmos_rvt nfin=1\n.ends\n"))
    with pytest.raises(OSError):
        read("mismatch_missing_file.spice")


# ---- offsets ----

def test_offsets_are_seeded_and_have_the_sigma():
    a = draw_offsets(11, 20000, 0.015)
    assert np.array_equal(a, draw_offsets(11, 20000, 0.015))
    assert not np.array_equal(a, draw_offsets(23, 20000, 0.015))
    assert a.std() == pytest.approx(0.015, rel=0.02)        # a factor of 2 in sigma fails
    assert abs(a.mean()) < 0.0005
    with pytest.raises(MeasError):
        draw_offsets(1, 0, 0.015)


def test_offset_mask_by_instance_and_by_cell():
    from meas.mismatch import offset_mask
    subs = parse_subckts(read("mismatch_cells.spice"))
    _, devices, owner = flatten("xdut a b vdd 0 top", subs)
    assert devices == ["N.xdut.xb.xi1.np1", "N.xdut.xb.xi1.nn1", "N.xdut.xb.xi2.np1", "N.xdut.xb.xi2.nn1",
                       "N.xdut.xskip.np1", "N.xdut.xskip.nn1"]
    mask, counts = offset_mask(devices, owner, insts=["xb.xi2", "xskip"])
    assert mask.tolist() == [0, 0, 1, 1, 1, 1] and counts == {"xb.xi2": 2, "xskip": 2}
    assert offset_mask(devices, owner, insts=["xdut.xb"])[0].tolist() == [1, 1, 1, 1, 0, 0]   # from the top too
    assert offset_mask(devices, owner, insts=["XB.XI1.NN1"])[0].tolist() == [0, 1, 0, 0, 0, 0]  # one transistor
    # a path is matched whole: xb.xi selects nothing (not xb.xi1 and xb.xi2)
    with pytest.raises(MeasError, match="instance xb.xi: no transistor"):
        offset_mask(devices, owner, insts=["xb.xi"])
    for bad in (["xnone"], ["xb", "xnone"], ["xk"], [""]):      # unknown, or a kit cell with no transistor, or empty
        with pytest.raises(MeasError):
            offset_mask(devices, owner, insts=bad)
    # by cell: every transistor of inv; an unknown cell fails; both at once fail; neither keeps every transistor
    assert offset_mask(devices, owner, cells=["inv"])[0].tolist() == [1] * 6
    with pytest.raises(MeasError, match="cell buf2: no transistor"):
        offset_mask(devices, owner, cells=["inv", "buf2"])
    with pytest.raises(MeasError, match="not both"):
        offset_mask(devices, owner, cells=["inv"], insts=["xb"])
    assert offset_mask(devices, owner)[0].tolist() == [1] * 6
    # the draw stays the full one: the selected transistors keep the full run's offsets, the others none
    full = draw_offsets(11, len(devices), 0.015)
    kept = full * offset_mask(devices, owner, insts=["xskip"])[0]
    assert np.array_equal(kept[4:], full[4:]) and not kept[:4].any()


def test_apply_offsets_appends_in_order_and_checks_count():
    subs = parse_subckts(read("mismatch_cells.spice"))
    lines, devices, _ = flatten("xdut a b vdd 0 top", subs, omit=["xdut.xskip"])
    out = apply_offsets(lines, devices, [0.001, -0.002, 0.003, -0.004])
    got = [ln.split("delvtrand=")[1] for ln in out if "delvtrand=" in ln]
    assert [float(g) for g in got] == [0.001, -0.002, 0.003, -0.004]
    with pytest.raises(MeasError, match="offsets for"):
        apply_offsets(lines, devices, [0.001])


# ---- spacing ----

def trapezoid(t, rises, falls):
    """0 .. VDD wave with TR linear edges: a rising ramp starting at each rise - TR/2, so that it crosses VDD/2
    at the given time; the same for the falls."""
    v = np.zeros_like(t)
    for r, f in zip(rises, falls):
        up = np.clip((t - (r - TR / 2)) / TR, 0, 1)
        down = np.clip((t - (f - TR / 2)) / TR, 0, 1)
        v += VDD * (up - down)
    return v


def chain_waves(rise_sp, fall_sp, periods=6, t0=100 * PS):
    """Phases p0..p8 whose rising edges follow each other by rise_sp (8 values) and whose falling edges, half a
    period after p0's rise, follow by fall_sp; irregular sample times."""
    rng = np.random.default_rng(5)
    t = np.cumsum(rng.uniform(0.5, 1.5, int(periods * T / PS) + 2000) * PS)
    t = t[t < (periods + 2) * T]
    waves = {"time": t}
    r_off = np.concatenate([[0.0], np.cumsum(rise_sp)])
    f_off = np.concatenate([[0.0], np.cumsum(fall_sp)])
    for k in range(9):
        rises = [t0 + n * T + r_off[k] for n in range(periods)]
        falls = [t0 + n * T + T / 2 + f_off[k] for n in range(periods)]
        waves[f"p{k}"] = trapezoid(t, rises, falls)
    return waves


NAMES = [f"p{k}" for k in range(9)]
RISE = np.array([31, 31, 33, 31, 29, 31, 31, 31]) * PS     # mean 31, worst +2 (spacing 2)
FALL = np.array([31, 31, 31, 31, 31, 31, 31, 24]) * PS     # mean 30.125, worst -6.125 (spacing 7)


def test_spacing_known_answer_rising_and_falling():
    w = chain_waves(RISE, FALL)
    rows = edge_chain(w, NAMES, VDD / 2, True, 0.5 * T, 4 * T)
    res = tap_spacing(rows, settle_tol=0.01 * PS)
    assert np.allclose(res["spacings"], RISE, atol=1e-15)
    assert res["worst"] == pytest.approx(2 * PS, abs=1e-15)
    assert res["worst_index"] == 2
    rows = edge_chain(w, NAMES, VDD / 2, False, 0.5 * T, 4 * T)
    res = tap_spacing(rows)
    assert res["worst"] == pytest.approx(6.125 * PS, abs=1e-15)   # the falling edges' own pattern, not the rising
    assert res["worst_index"] == 7
    assert res["errors"][7] < 0


def test_spacing_factor_two_and_order():
    # doubling one spacing's error doubles the worst
    a = np.array([31, 31, 31, 31, 31, 31, 31, 31]) * PS
    b = a.copy()
    b[0] += 8 * PS
    c = a.copy()
    c[0] += 16 * PS
    wb = tap_spacing(edge_chain(chain_waves(b, a), NAMES, VDD / 2, True, 0.5 * T, 4 * T))["worst"]
    wc = tap_spacing(edge_chain(chain_waves(c, a), NAMES, VDD / 2, True, 0.5 * T, 4 * T))["worst"]
    assert wb == pytest.approx(7 * PS, abs=1e-15)
    assert wc == pytest.approx(14 * PS, abs=1e-15)
    # unequal errors in both orders: the larger one is picked wherever it stands
    for big, small in ((0, 7), (7, 0)):
        d = a.copy()
        d[big] += 6 * PS
        d[small] -= 2 * PS
        res = tap_spacing(edge_chain(chain_waves(d, a), NAMES, VDD / 2, True, 0.5 * T, 4 * T))
        assert res["worst_index"] == big
        assert res["worst"] == pytest.approx(5.5 * PS, abs=1e-15)


def test_spacing_fails_on_missing_garbled_or_unsettled_input():
    w = chain_waves(RISE, FALL)
    del w["p4"]
    with pytest.raises(MeasError, match="no waveform for p4"):
        edge_chain(w, NAMES, VDD / 2, True, 0.5 * T, 4 * T)
    w = chain_waves(RISE, FALL)
    w["p4"] = np.zeros_like(w["time"])                      # a dead phase
    with pytest.raises(MeasError, match="p4: no rising edge"):
        edge_chain(w, NAMES, VDD / 2, True, 0.5 * T, 4 * T)
    with pytest.raises(MeasError, match="no rising edge between"):
        edge_chain(chain_waves(RISE, FALL), NAMES, VDD / 2, True, 50 * T, 60 * T)
    rows = edge_chain(chain_waves(RISE, FALL), NAMES, VDD / 2, True, 0.5 * T, 4 * T)
    moved = rows.copy()
    moved[-1, 3:] += 1 * PS                                 # spacing 3 grows by 1 ps in the last period
    with pytest.raises(NotSettled, match="had not settled"):     # the bench runs such a seed once more, longer
        tap_spacing(moved, settle_tol=0.5 * PS)
    assert issubclass(NotSettled, MeasError)
    assert tap_spacing(moved, settle_tol=1.5 * PS)["spread"] == pytest.approx(1 * PS)
    with pytest.raises(MeasError) as other:                     # a garbled chain is no NotSettled: no retry
        tap_spacing(rows[:, ::-1], settle_tol=0.5 * PS)
    assert not isinstance(other.value, NotSettled)
    bad = rows.copy()
    bad[0, 5] = np.nan
    with pytest.raises(MeasError, match="non-finite"):
        tap_spacing(bad)
    with pytest.raises(MeasError):
        tap_spacing(rows[:, :2])


def test_summary_worst_in_both_orders_and_sigma():
    offs = [np.array([0.015, -0.015]), np.array([0.015, -0.015])]
    for w, idx in (([3e-12, 5e-12], 1), ([5e-12, 3e-12], 0)):
        s = summary(w, offs)
        assert s["spacing_error_ps"] == pytest.approx(5.0)
        assert s["worst_seed_index"] == idx
        assert s["median_ps"] == pytest.approx(4.0)
        assert s["vt_sigma_mv"] == pytest.approx(15.0)
        assert s["seeds"] == 2
    with pytest.raises(MeasError):
        summary([], [])
    with pytest.raises(MeasError):
        summary([-1e-12], offs[:1])
    with pytest.raises(MeasError):
        summary([1e-12, np.nan], offs)


# ---- lock search ----

def delay_curve(v):
    """A falling, convex delay against vctl like the line's (steep at low vctl, flat at high)."""
    return 200 * PS + 120 * PS * np.exp(-(v - 0.15) / 0.12)


def test_find_lock_known_answer():
    x, y, pts = find_lock(delay_curve, 0.15, 0.55, 250 * PS, 0.1 * PS, 12)
    exact = 0.15 - 0.12 * np.log(50 / 120)
    assert x == pytest.approx(exact, abs=0.002)
    assert abs(y - 250 * PS) <= 0.1 * PS
    assert len(pts) <= 12


def test_find_lock_out_of_range_both_sides():
    with pytest.raises(OutOfRange) as exc:
        find_lock(lambda v: delay_curve(v) + 100 * PS, 0.15, 0.55, 250 * PS, 1 * PS, 8)
    assert exc.value.side == +1                            # too slow even at the top: a faster band
    with pytest.raises(OutOfRange) as exc:
        find_lock(lambda v: delay_curve(v) - 100 * PS, 0.15, 0.55, 250 * PS, 1 * PS, 8)
    assert exc.value.side == -1
    with pytest.raises(MeasError, match="rises"):
        find_lock(lambda v: 500 * PS - delay_curve(v) + 200 * PS, 0.15, 0.55, 250 * PS, 1 * PS, 8)
    with pytest.raises(MeasError, match="in 2 runs"):
        find_lock(delay_curve, 0.15, 0.55, 250 * PS, 1e-18, 2)


def test_edge_time_known_answer_and_missing_edge():
    w = chain_waves(RISE, FALL)
    # TR = 20 ps linear edges: 20-80 % takes 12 ps, rising and falling
    assert edge_time(w["time"], w["p3"], VDD, True, 0.5 * T, 4 * T) == pytest.approx(12 * PS, abs=1e-15)
    assert edge_time(w["time"], w["p3"], VDD, False, 0.5 * T, 4 * T) == pytest.approx(12 * PS, abs=1e-15)
    assert edge_time(w["time"], w["p3"], VDD / 2, True, 0.5 * T, 4 * T) == pytest.approx(6 * PS, abs=1e-15)
    with pytest.raises(MeasError):
        edge_time(w["time"], np.zeros_like(w["time"]), VDD, True, 0.5 * T, 4 * T)


def test_bench_fails_without_its_environment(tmp_path):
    import subprocess
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "mismatch.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "FAIL" in done.stderr and "spacing_error_ps" not in done.stdout
    # a netlist without the macro's cells fails before any simulation
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=os.path.join(CASES, "mismatch_cells.spice"),
               SIGNOFF_HEADER=os.path.join(CASES, "mismatch_cells.spice"), SIGNOFF_VDD="0.7",
               SIGNOFF_CSCALE="1.0", SIGNOFF_TEMP="25")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "mismatch.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "no subcircuit" in done.stderr


def test_open_loop_macro_needs_every_block(tmp_path):
    from meas.mismatch import open_loop_macro
    cells = [c for c in sorted(os.listdir(os.path.join(ROOT, "cells"))) if c.endswith(".spice")]
    full = tmp_path / "all.spice"
    full.write_text("".join(open(os.path.join(ROOT, "cells", c)).read() for c in cells))
    lines, devices, owner = open_loop_macro(str(full), ROOT)
    assert devices and not any(ln.lower().startswith("x") for ln in lines)
    assert sum(owner[d] == "phase_buf" for d in devices) == 19 * 6      # 19 buffers of 6 transistors
    assert not any(".xcp." in d or ".xlf." in d for d in devices)       # pump and filter left out
    # the PFD's reference is phb0 (pref tied as patap ties it): its six reference-input gates sit on phb0, and no
    # reference buffer or its load is left
    pfd_gates = [ln.split()[2] for ln in lines if ln.lower().startswith("n.xdut.xpfd.")]
    assert pfd_gates.count("phb0") == 6 and "xdut.ref" not in pfd_gates and "xdut.pref" not in pfd_gates
    assert not any(d.lower().startswith(("n.xdut.xbref.", "n.xdut.xsl_ref.")) for d in devices)
    part = tmp_path / "part.spice"
    part.write_text("".join(open(os.path.join(ROOT, "cells", c)).read() for c in cells
                            if c not in ("pfd.spice", "tspc_div8.spice")))
    with pytest.raises(MeasError, match="no subcircuit pfd, tspc_div8"):
        open_loop_macro(str(part), ROOT)


# ---- starts from a saved state: the operating point's table, the guesses and the check ----

GUESS = {"iref": 0.4419, "xdut.vbp": 0.1310, "xdut.vbn": 0.6114, "xdut.vbcp": 0.4419, "xdut.xbias.x1": 0.0601,
         "ph0": 0.0037, "xdut.xdl.xs2.xp2": -0.18}


def test_op_listing_known_answer_and_garbled():
    good = op_listing(read("mismatch_op_good.log"))
    assert len(good) == 14
    assert good["iref"] == pytest.approx(0.446723)
    assert good["xdrvp.x_pm_bufx4_asap7_75t_r%a.5"] == pytest.approx(1.14186e-10)
    assert good["vdd#branch"] == pytest.approx(-0.00311042)
    assert "state_0" not in good and "no." not in good                  # the table ends at its blank line
    with pytest.raises(MeasError, match="garbled line"):
        op_listing(read("mismatch_op_garbled.log"))
    with pytest.raises(MeasError, match="no operating point"):
        op_listing("No. of Data Rows : 523\ndeck_done = 1\n")          # a run from 0 V (uic) prints none
    with pytest.raises(MeasError, match="empty"):
        op_listing("Initial Transient Solution\n----\n\n")


def test_free_guess_keeps_only_the_free_nodes():
    g = free_guess(op_listing(read("mismatch_op_good.log")), ["iref", "ph0", "xdut.vbp", "xdut.vbn", "xdut.vbcp",
                                                              "xdut.xbias.x1", "xdut.xdl.xs2.xp2"])
    assert sorted(g) == ["ckp_r", "xdrvn.n_4_1", "xdrvp.n_m0_g", "xdrvp.x_pm_bufx4_asap7_75t_r%a.5"]
    assert g["xdrvn.n_4_1"] == pytest.approx(0.7)


def test_check_start_passes_the_circuit_and_fails_a_false_solution():
    check_start(op_listing(read("mismatch_op_good.log")), GUESS, 0.7, 0.15, 0.05)
    # the start at which the bench once stopped (tt, seed 37): iref at -4 kV, vbp above the supply
    with pytest.raises(MeasError, match=r"iref = -4224 V.*xdut.vbp = 1.9 V"):
        check_start(op_listing(read("mismatch_op_bad.log")), GUESS, 0.7, 0.15, 0.05)
    listing = op_listing(read("mismatch_op_good.log"))
    # inside the rails but far from its saved value: fails at a 0.15 V tolerance, passes at 0.6 V
    off = dict(listing, **{"xdut.vbn": 0.3})
    with pytest.raises(MeasError, match="xdut.vbn = 0.3 V"):
        check_start(off, GUESS, 0.7, 0.15, 0.05)
    check_start(off, GUESS, 0.7, 0.6, 0.05)
    check_start(off, GUESS, 0.7, None, 0.05)                         # no distance bound: rails and supply only
    with pytest.raises(MeasError, match="iref = -4224 V"):
        check_start(op_listing(read("mismatch_op_bad.log")), GUESS, 0.7, None, 0.05)
    # the supply current, in both signs; a missing bias net or supply current
    for i in (-0.2, 0.2):
        with pytest.raises(MeasError, match="i\\(vdd\\)"):
            check_start(dict(listing, **{"vdd#branch": i}), GUESS, 0.7, 0.15, 0.05)
    with pytest.raises(MeasError, match="xdut.vbn missing"):
        check_start({k: v for k, v in listing.items() if k != "xdut.vbn"}, GUESS, 0.7, 0.15, 0.05)
    with pytest.raises(MeasError, match="missing A"):
        check_start({k: v for k, v in listing.items() if k != "vdd#branch"}, GUESS, 0.7, 0.15, 0.05)
    with pytest.raises(MeasError, match="no bias net"):
        check_start(listing, {"ph0": 0.0}, 0.7, 0.15, 0.05)


def test_state_nets_hold_iref_and_deck_cards():
    lines = ["N.a iref iref 0 0 nmos_rvt nfin=2", "N.b xdut.vbp iref 0 0 nmos_rvt nfin=2",
             "N.c ph0 xdut.vbp vdd vdd pmos_rvt nfin=2", "C.d ph0 0 1f"]
    nets = state_nets(lines)
    assert nets == ["iref", "xdut.vbp", "ph0"]                       # iref is fed by a current source: a state
    body = deck_body(lines, 5, 0.3, "w.txt", 4.5, 250e-12, 4e-12, ic={"iref": 0.44, "xdut.vbp": 0.13, "ph0": 0.7},
                     snap_nets=nets, guess={"xdrvp.n_m0_g": 1e-3}, options="klu", save_only=True)
    cards = [ln for ln in body.splitlines() if ln.startswith((".nodeset", ".ic", ".options", "save", "tran",
                                                              "meas"))]
    assert ".nodeset v(iref)=0.440000 v(xdut.vbp)=0.130000 v(xdrvp.n_m0_g)=0.001000" in cards
    assert ".ic v(ph0)=0.700000" in cards
    assert ".options method=trap klu" in cards
    assert any(c.startswith("save v(ph0)") and "v(iref)" in c for c in cards)
    assert "tran 4e-12 1.125e-09 0 4e-12" in cards                   # from the saved state: no uic
    assert "meas tran state_0 find v(iref) at=1e-09" in cards        # the last rising clock edge, 4 periods in
    cold = deck_body(lines, 5, 0.3, "w.txt", 7, 250e-12, 4e-12, snap_nets=nets, guess={"x": 1.0})
    assert "tran 4e-12 1.75e-09 0 4e-12 uic" in cold and ".nodeset" not in cold and "\nsave " not in cold
    assert "meas tran state_2 find v(ph0) at=1.5e-09" in cold
    assert ".options method=trap\n" in cold


# ---- the bench's starts and restarts, with ngspice replaced by synthetic runs ----

G = 6.5e-17             # C per cycle per ps of detector offset: the synthetic pump's gain


def _e_of_v(v):
    """The synthetic line: fb 2 ps early at vctl 0.31 V, 100 ps per V earlier as vctl rises."""
    return -2 * PS - 100 * PS * (v - 0.31)


def _tables(body, name):
    """(phase s, V) of the B source `name` of a pump deck."""
    k = body.index(f"{name} ")
    text = body[k:body.index(")\n", k)]
    pairs = text.split("floor(", 1)[1].split(",", 1)[1]
    vals = [float(x) for x in pairs.replace("+", " ").replace("\n", " ").replace(",", " ").split()]
    return np.array(vals[0::2]) * PS, np.array(vals[1::2])


def _cross(table):
    ph, v = table
    k = int(np.nonzero((v[:-1] < VDD / 2) & (v[1:] >= VDD / 2))[0][0])
    return ph[k] + (VDD / 2 - v[k]) * (ph[k + 1] - ph[k]) / (v[k + 1] - v[k])


def _bench(monkeypatch, tmp_path, bad_starts, d0=None, unsettled=(), bad_pumps=(), own_line=None, first_edge=0.0,
           wrong_branch=(), gain_of=None, approach=None):
    """The bench module with closed_macro and run_deck replaced: a three-transistor macro (one device in each of the
    detector, the pump and the filter besides), macro runs that write the phases of chain_waves (both sides; the ph
    side's rising spacings RISE; the phb side's last spacing set by the held vctl as _e_of_v; no other column: the
    detector's reference is phb0, as patap ties pref to it), the ramp run's phases with fb following its vctl
    likewise, and detector-and-pump decks whose pump current is constant: G (d - d0(tag)) a cycle, d the detector's
    offset (fb's table's crossing less its reference's, phb0's, plus fb's delay), d0 default 0 (a ramp added for the tags in unsettled; the tags in bad_pumps fail). A run from
    a saved state prints the operating point of mismatch_op_good.log, or of mismatch_op_bad.log for the tags in
    bad_starts. own_line: {seed tag: e(vctl)}, the seed's own line in its held runs (its decks seedN_lineK; default the
    nominal's, _e_of_v). first_edge: added to the first fb edge of every held run of the line (the curve and the own
    points) that has its phb0 edge one period before inside the run (an edge that has not settled), whose records end
    at the run's stop time. The detector-and-pump decks write up and dn pulses of the detector's branch: up
    max(d, 0) + 20 ps, dn max(-d, 0) + 20 ps a cycle, d the point's offset; on the other branch (d a period off, and
    its charge likewise) for the tags in wrong_branch and for a point whose deck starts fb more than 20 ps from its
    lock delay (no ramp, fb_ramp; the synthetic fb moves by 30 ps at most). gain_of: {deck tag less its _onN, or a
    circuit's tag (seed23): a factor on the pump's gain G}. approach: {deck tag less its _onN: (A, tau)}, the pump's
    current of those decks times 1 - A e^(-t / (tau T)) / (tau (1 - r)), r = e^(-1 / tau), so that cycle n (from 0)
    carries q (1 - A r^n) of its settled charge q: a first-order approach of time constant tau cycles. Returns
    (module, list of (tag, from 0 V?) of the runs made); module.decks also holds each deck's .options line."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("mismatch_bench", os.path.join(ROOT, "benches", "mismatch.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    flat = ["N.a iref iref 0 0 nmos_rvt nfin=2", "N.b xdut.vbp iref 0 0 nmos_rvt nfin=2",
            "N.c ph0 xdut.vbp vdd vdd pmos_rvt nfin=2", "N.xdut.xpfd.n1 xdut.up phb0 0 0 nmos_rvt nfin=2",
            "N.xdut.xcp.n1 xdut.vctl xdut.up xdut.vbcp 0 nmos_rvt nfin=2",
            "N.xdut.xlf.n1 xdut.vctl 0 xdut.vmid 0 nmos_rvt nfin=2"]
    devices = [ln.split()[0] for ln in flat]
    monkeypatch.setattr(bench, "closed_macro", lambda *a: (flat, devices, {d: "rbias" for d in devices}))
    made = []

    def pump_run(tag, body, folder):
        assert "\nbref phb0 0 v = pwl(" in body           # the detector's reference is phb0
        ref, fb = _tables(body, "bref"), _tables(body, "bfb")
        d_rec = _cross(fb) - _cross(ref)
        v = float(next(ln for ln in body.splitlines() if ln.startswith("vvctl ")).split()[-1])
        tau = float(next(ln for ln in body.splitlines() if ln.startswith("vtau ")).split()[-1]) * PS
        tran = next(ln for ln in body.splitlines() if ln.startswith("tran "))
        tstop = float(tran.split()[2])
        points = [(v, tau)]
        for ln in body.splitlines():
            if ln.startswith("alter vvctl"):
                v = float(ln.split()[-1])
            if ln.startswith("alter vtau"):
                points.append((v, float(ln.split()[-1]) * PS))
        vals = {"deck_done": 1.0}
        ramp = "\nbtau ntau 0 v = v(ntgt) + (v(nlock) - v(ntgt)) * max(0, 1 - time / 2.5e-10)\n" in body
        for k, (v, tau) in enumerate(points):
            t = np.linspace(0.0, tstop, 1601)
            base = tag.split("_")[0]
            d = d_rec + tau
            if tag in wrong_branch or (not ramp and abs(tau) > 20 * PS):
                d = d - T if d > 0 else d + T
            key = re.sub(r"_on\d+$", "", tag.split("_pt")[0])      # the deck's tag, the same when run on
            f = (gain_of or {}).get(key, (gain_of or {}).get(base, 1.0))
            q = f * G * (d - (d0(base, v) if d0 else 0.0)) / PS
            i = np.full(t.size, q / T) + (t * 2e3 * (k + 1) if key in unsettled else 0.0)   # a pair's unequal
            if key in (approach or {}):
                a, tau = approach[key]
                i = i * (1.0 - a / (tau * (1.0 - np.exp(-1.0 / tau))) * np.exp(-t / (tau * T)))
            starts = np.arange(int(tstop / T)) * T + 60 * PS
            up = trapezoid(t, starts, starts + max(d, 0.0) + 20 * PS)
            dn = trapezoid(t, starts, starts + max(-d, 0.0) + 20 * PS)
            np.savetxt(os.path.join(folder, f"{tag}_pt{k}.txt"), np.column_stack([t, i, up, dn]),
                       header="time i(vvctl) v(xdut.up) v(xdut.dn)", comments="")
            vals[f"point_done_{k}"] = 1.0
        return vals, ""

    good_text = read("mismatch_op_good.log").replace("\niref ", "\nxdut.vmid 0.42\nxdut.vbcp 0.4467\niref ", 1)
    good = op_listing(good_text)

    def held_waves(vctl, periods, e_of_v=_e_of_v, first=0.0, t_stop=None):
        """The phases of a macro run held at vctl, as (names, columns, time); fb's first edge paired with a phb0
        edge (465 ps + e) moved by `first`, the record cut at t_stop (None: not cut)."""
        ph = chain_waves(RISE, np.full(8, 31 * PS), periods=periods + 1, t0=90 * PS)
        t = ph["time"]
        last = 33 * PS + e_of_v(vctl)
        phb = chain_waves(np.r_[np.full(7, 31 * PS), last], np.full(8, 31 * PS), periods=periods + 1,
                          t0=90 * PS - T / 2)
        phb = {k: np.interp(t, phb["time"], x) for k, x in phb.items()}
        if first:
            early = chain_waves(np.r_[np.full(7, 31 * PS), last + first], np.full(8, 31 * PS), periods=periods + 1,
                                t0=90 * PS - T / 2)
            phb["p8"] = np.where(t < 530 * PS, np.interp(t, early["time"], early["p8"]), phb["p8"])
        if t_stop is not None:
            keep = t <= t_stop
            t, ph, phb = t[keep], {k: x[keep] for k, x in ph.items()}, {k: x[keep] for k, x in phb.items()}
        cols = [ph[f"p{k}"] for k in range(9)] + [phb[f"p{k}"] for k in range(9)]
        names = [f"v(ph{k})" for k in range(8)] + ["v(xdut.fbb)"] + [f"v(phb{k})" for k in range(8)] + ["v(xdut.fb)"]
        cols.append(np.full(t.size, 1e-6))      # the macro's pump current: read, and compared with the deck's
        names.append("i(vvctl)")
        return names, cols, t

    def fake_run_deck(tag, body, folder=None, need=(), levels=None):
        if '\necho "dc_0 = $&dc_0"' in body:              # a seed's bias block, pump and filter alone
            made.append((tag, "dc"))
            nets = [ln.split("v(", 1)[1][:-1] for ln in body.splitlines() if ln.startswith("let dc_")]
            return {f"dc_{k}": DC_V + 0.01 * k for k in range(len(nets))}, ""
        if "\nbfb xdut.fb" in body:
            made.append((tag, "pump"))
            if tag in bad_pumps:
                raise MeasError(f"deck {tag} failed: Timestep too small (synthetic)")
            return pump_run(tag, body, folder)
        tran = next(ln for ln in body.splitlines() if ln.startswith("tran "))
        periods = int(round(float(tran.split()[2]) / T + 0.49))
        cold = tran.endswith(" uic")
        bench.decks.append((tag, cold, next(ln for ln in body.splitlines() if ln.startswith(".options"))))
        vctl = float(next(ln for ln in body.splitlines() if ln.startswith(".param vctl_hold")).split()[-1])
        if 'echo "point_done_0 = 1"' in body:          # the line's curve: one held run a point
            made.append((tag, "curve"))
            vs = [vctl] + [float(ln.split()[-1]) for ln in body.splitlines() if ln.startswith("alter vvctl")]
            line = (own_line or {}).get(tag.split("_")[0], _e_of_v) if "_line" in tag else _e_of_v
            for k, v in enumerate(vs):
                names, cols, t = held_waves(v, periods, line, first_edge, float(tran.split()[2]))
                np.savetxt(os.path.join(folder, f"{tag}_pt{k}.txt"), np.column_stack([t] + cols),
                           header=" ".join(["time"] + names), comments="")
            return {"deck_done": 1.0, **{f"point_done_{k}": 1.0 for k in range(len(vs))}}, good_text * len(vs)
        made.append((tag, cold))
        names, cols, t = held_waves(vctl, periods)
        np.savetxt(os.path.join(folder, f"{tag}.txt"), np.column_stack([t] + cols),
                   header=" ".join(["time"] + names), comments="")
        vals = {f"state_{i}": good.get(n, 0.3) for i, n in enumerate(state_nets(flat))}   # a state the start matches
        if tag == "start":
            vals["state_1"] = good["xdut.vbp"] + 0.3      # the bias of the run from 0 V had not settled
        bad = read("mismatch_op_bad.log").replace("\niref ", "\nxdut.vmid 0.42\niref ", 1)
        text = "" if cold else (bad if tag in bad_starts else good_text)
        return vals, text

    monkeypatch.setattr(bench, "run_deck", fake_run_deck)
    bench.decks = []
    for k, v in dict(SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=os.path.join(CASES, "mismatch_cells.spice"),
                     SIGNOFF_HEADER=os.path.join(CASES, "mismatch_cells.spice"), SIGNOFF_VDD="0.7",
                     SIGNOFF_CSCALE="1.0", SIGNOFF_TEMP="25").items():
        monkeypatch.setenv(k, v)
    return bench, made


DC_V = 0.5     # the synthetic bias and pump deck's first solved net; each next one 10 mV higher


def test_bench_starts_a_seed_from_its_own_bias_and_pump(monkeypatch, tmp_path, capsys):
    # each seed's bias and pump deck (dc_part made to find the macro's pump line) gives the guesses of its first run,
    # which starts by direct iteration: no retry, no miss. Then the same with seed 23's run failing: one miss, and
    # the far start as before (seed23_again), still no retry
    for bad, misses, seq in ((set(), 0, ["seed23_dc", "seed23"]),
                             ({"seed23"}, 1, ["seed23_dc", "seed23", "seed23_again"])):
        bench, made = _bench(monkeypatch, tmp_path, bad_starts=bad)
        monkeypatch.setattr(bench, "dc_part", lambda lines: [ln for ln in lines if ln.startswith("N.xdut.xcp.")])
        bodies, inner = {}, bench.run_deck

        def spy(tag, body, **kw):
            bodies[tag] = body
            return inner(tag, body, **kw)
        monkeypatch.setattr(bench, "run_deck", spy)
        assert _main(bench, 2) == 0
        out, err = capsys.readouterr()
        assert [m[0] for m in made if m[0].startswith("seed23") and m[1] != "pump"] == seq
        assert f"dc_start_misses = {misses}" in out and "retries = 0" in out
        assert ("seed11_dc", "dc") in made
        options = {tag: opt for tag, _, opt in bench.decks}
        assert options["seed23"] == ".options method=trap klu gminsteps=0 srcsteps=0"
        # the pump line's one solved net, the bias net vbcp: the dc deck's value (DC_V) is the seed deck's guess,
        # where a far start has the saved state's
        assert "let dc_0 = v(xdut.vbcp)" in bodies["seed23_dc"] and "let dc_1" not in bodies["seed23_dc"]
        assert f"v(xdut.vbcp)={DC_V:.6f}" in bodies["seed23"]
    assert f"v(xdut.vbcp)={DC_V:.6f}" not in bodies["seed23_again"] and "v(xdut.vbcp)=" in bodies["seed23_again"]


def _main(bench, n_seeds, vctl=0.3, band=5, argv=(), diag=False):
    """The bench's main on its first n_seeds seeds, its band search started at band and its lock search
    (meas.mismatch.find_lock) standing at vctl at once: one nominal run there (the bench itself has no switch for
    either). diag: benches/mismatch_diag.py's main with argv on that bench instead of the bench's own."""
    bench.SEEDS = bench.SEEDS[:n_seeds]
    bench.preset_band = lambda cscale, temp: band
    bench.corner_params = _corner_params

    def at_vctl(delay_of, lo, hi, *args):
        delay_of(vctl)
        return vctl, None, None
    bench.find_lock = at_vctl
    if diag:
        return _diag().main(list(argv), bench=bench)
    return bench.main(list(argv))


PARAMS_TT = "tests/cases/params_tt_0p70v_25c.json"


def _corner_params(cscale, temp):
    """The typical corner's parameter set, as the bench's corner_params gives it (the synthetic header names no
    corner)."""
    from model.params import Params
    return Params.load(os.path.join(ROOT, PARAMS_TT)), PARAMS_TT


def _diag():
    """benches/mismatch_diag.py as a module."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("mismatch_diag", os.path.join(ROOT, "benches", "mismatch_diag.py"))
    diag = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(diag)
    return diag


def test_bench_retries_a_false_start_and_counts_it(monkeypatch, tmp_path, capsys):
    bench, made = _bench(monkeypatch, tmp_path, bad_starts={"seed23_again", "seed23_sparse", "seed37_again"})
    assert _main(bench, 3) == 0
    out, err = capsys.readouterr()
    # the first run from 0 V (not measured), then each run from a saved state; with no bias block in the macro no
    # seed starts from its own bias and pump (no retry), so each goes on as a far start: seed 23's false start is run
    # again with Sparse, then from 0 V; seed 37's with Sparse
    macro = [m for m in made if m[1] != "pump"]
    assert macro == [("start", True), ("nominal0", False), ("curve", "curve"), ("seed11_again", False),
                     ("seed23_again", False), ("seed23_sparse", False), ("seed23_restart", True),
                     ("seed37_again", False), ("seed37_sparse", False)]
    assert "seed23: the start from its own bias and pump failed" in err and "not a retry" in err
    assert "seed23_dc: the bias block, pump and filter alone did not solve" in err
    assert "seed23_again: the start from the saved state failed" in err and "iref = -4224 V" in err
    assert "retry 1 of at most 4: run again from the saved state with sparse" in err
    assert "seed23_sparse: the start" in err and f"retry 2 of at most 4: run again from 0 V for {bench.COLD_PERIODS} periods" in err
    assert "retries = 3" in out and "seeds = 3" in out and "static_retries = 0" in out
    assert "dc_start_misses = 3" in out                      # no bias block: no seed's dc start
    assert "spacing_error_ps = 2.000" in out                 # RISE's worst error, 2 ps (a factor of 2 fails)
    options = {tag: opt for tag, _, opt in bench.decks}
    assert options["curve"] == ".options method=trap klu"     # the curve's far starts: gmin stepping allowed
    assert options["seed11_again"] == ".options method=trap klu"   # a far start: gmin stepping allowed
    assert options["seed23_sparse"] == ".options method=trap"
    assert options["nominal0"] == options["seed23_restart"] == ".options method=trap"  # no guesses: gmin allowed


def test_bench_static_known_answer(monkeypatch, tmp_path, capsys):
    # the pumps balance where the detector's offset fb - phb0 is d0: seed 23 at +4 ps, the others and the nominal at
    # -2 ps; the detector's reference is phb0 itself, so e* = d0: +4 ps (seed 23), -2 ps; the synthetic line puts
    # those at vctl 0.25 and 0.31 V (100 ps per V)
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(),
                         d0=lambda tag, v: 4 * PS if tag == "seed23" else -2 * PS)
    assert _main(bench, 3) == 0
    out, err = capsys.readouterr()
    assert "static_error_ps = 4.000" in out and "static_signed_ps = 4.000" in out   # a factor of 2 or a sign fails
    assert "static_worst_seed = 23" in out and "static_undecided = 0" in out and "static_bound = 0" in out
    assert "static_worst_vctl_v = 0.2500" in out and "static_nominal_ps = 2.000" in out
    assert "static_median_ps = 2.000" in out
    assert "seed 11: static error -2.00 ps (balance at vctl 0.3100 V" in err
    assert "spacing_error_ps = 2.000" in out                 # the spacing rows as before
    # the pump decks: the nominal's gain pair, its grid of 15 points over 0 .. 0.7 V, each seed's point at the lock
    # point and its search
    assert ("pump_nominal", "pump") in made and ("pump_grid", "pump") in made and ("seed11_p0", "pump") in made


def test_bench_static_seeds_in_either_order_pick_the_largest(monkeypatch, tmp_path, capsys):
    # the same with the large one on seed 37 and of the other sign: -5.5 ps
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(),
                         d0=lambda tag, v: -5.5 * PS if tag == "seed37" else -2 * PS)
    assert _main(bench, 3) == 0
    out, err = capsys.readouterr()
    assert "static_error_ps = 5.500" in out and "static_signed_ps = -5.500" in out and "static_worst_seed = 37" in out


def test_diag_only_inst_selects_the_instances_and_fails_on_an_unknown_one(monkeypatch, tmp_path, capsys):
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set())
    assert _main(bench, 2, argv=["--only-inst", "xcp,xlf"], diag=True) == 0
    out, err = capsys.readouterr()
    assert "transistors = 2" in out and "offsets only on xcp (1 transistors), xlf (1 transistors): 2 of 6" in err
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set())
    assert _main(bench, 2, argv=["--only-inst", "xcp,xnone"], diag=True) == 1
    out, err = capsys.readouterr()
    assert "instance xnone: no transistor" in err and "spacing_error_ps" not in out
    assert not [m for m in made if m[0].startswith("seed")]         # it fails before any seed is run
    with pytest.raises(SystemExit) as exc:                          # by cell and by instance at once: refused
        _diag().main(["--only", "cp", "--only-inst", "xcp"], bench=bench)
    assert exc.value.code == 2 and "argument --only-inst: not allowed with argument --only" in capsys.readouterr().err
    assert not [m for m in made if m[0].startswith("seed")]


def test_diag_only_selects_a_cell_and_the_bench_alone_applies_every_offset(monkeypatch, tmp_path, capsys):
    # the synthetic macro's six transistors all belong to rbias: --only rbias keeps all six, the bench's own run
    # applies all six too
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set())
    assert _main(bench, 2, argv=["--only", "rbias"], diag=True) == 0
    out, err = capsys.readouterr()
    assert "transistors = 6" in out and "offsets only on rbias (6 transistors): 6 of 6 (a diagnostic)" in err
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set())
    assert _main(bench, 2) == 0
    out, err = capsys.readouterr()
    assert "transistors = 6" in out and "offsets only on" not in err


def test_diag_seeds_runs_the_first_seeds_and_refuses_a_bad_count(monkeypatch, tmp_path, capsys):
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set())
    assert _main(bench, 20, argv=["--seeds", "3"], diag=True) == 0
    out, _ = capsys.readouterr()
    assert "seeds = 3" in out
    for bad in ("0", "21"):
        bench, made = _bench(monkeypatch, tmp_path, bad_starts=set())
        assert _main(bench, 20, argv=["--seeds", bad], diag=True) == 1
        assert made == []


@pytest.mark.parametrize("args", [["--only", "pfd"], ["--only-inst", "xcp"], ["--seeds", "3"]])
def test_bench_takes_no_selection(monkeypatch, tmp_path, capsys, args):
    # the sign-off bench cannot narrow the draw: argparse refuses a diagnostic's argument (exit 2), nothing is run
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set())
    with pytest.raises(SystemExit) as exc:
        bench.main(args)
    assert exc.value.code == 2 and "unrecognized arguments" in capsys.readouterr().err
    assert made == []


@pytest.mark.parametrize("args", [["--band", "5", "--vctl", "0.3"], ["--vctl", "0.3"], ["--band", "5"]])
def test_bench_takes_no_lock_point(monkeypatch, tmp_path, capsys, args):
    # a given lock point would replace the measured one: the bench has no such switch (argparse refuses it, exit 2)
    # and runs nothing
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set())
    with pytest.raises(SystemExit) as exc:
        bench.main(args)
    assert exc.value.code == 2 and "unrecognized arguments" in capsys.readouterr().err
    assert made == []


def test_bench_fails_when_the_retries_run_out(monkeypatch, tmp_path, capsys):
    bench, made = _bench(monkeypatch, tmp_path, bad_starts={"seed11_again", "seed11_sparse", "seed23_again",
                                                            "seed23_sparse", "seed37_again"})
    assert _main(bench, 4) == 1
    out, err = capsys.readouterr()
    assert "spacing_error_ps" not in out
    assert "seed37_again: the start from the saved state failed" in err and "no retry left (4 used" in err
    assert [m[0] for m in made if m[1] is True] == ["start", "seed11_restart", "seed23_restart"]


def test_bench_static_failures_keep_the_spacing_runs_retries(monkeypatch, tmp_path, capsys):
    # seed 11's pump deck fails with the detector held, then guessed, then guessed with KLU: the seed is undecided,
    # from the static part's own budget; the spacing runs keep all four retries. The decided seeds' largest (2 ps,
    # within the row's 5 ps) is printed as the figure, a lower bound, flagged; the bench ends 0 with the spacing
    # figures, and reads no limit (the row on static_undecided fails it)
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(), d0=lambda tag, v: -2 * PS,
                         bad_pumps={"seed11_p0", "seed11_p0_free", "seed11_p0_free_klu", "seed11_p0_cold"})
    assert _main(bench, 3) == 0
    out, err = capsys.readouterr()
    assert "static_error_ps = 2.000" in out and "static_undecided = 1" in out and "static_bound = 1" in out
    assert "static_decided_seeds = 2" in out and "static_retries = 3" in out
    assert "# static_error_ps is a lower bound: 1 of 3 seeds undecided (11)" in out
    assert "static_median_ps" not in out                      # no median of a partial set
    assert "retries = 0" in out and "spacing_error_ps = 2.000" in out
    assert "seed 11: static error: FAIL: seed11_p0_cold" in err
    assert "again, the detector guessed, not held" in err and "again with KLU, the detector guessed" in err
    assert "again, the operating point from scratch" in err


def test_bench_static_a_failed_start_retried_with_the_detector_guessed(monkeypatch, tmp_path, capsys):
    # seed 23's first point fails with the detector held and solves with it guessed: decided, one static retry
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(), d0=lambda tag, v: -2 * PS,
                         bad_pumps={"seed23_p0"})
    assert _main(bench, 2) == 0
    out, err = capsys.readouterr()
    assert "static_error_ps = 2.000" in out and "static_undecided = 0" in out and "static_retries = 1" in out
    assert ("seed23_p0_free", "pump") in made


def test_bench_static_lower_bound_over_the_limit_too(monkeypatch, tmp_path, capsys):
    # seed 37 decided at -7.5 ps (over the row's 5 ps, which the bench does not read); seed 11 undecided (its charge
    # does not settle): the figure is printed as a lower bound, flagged, with the count and a comment line, exit 0
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(),
                         d0=lambda tag, v: -7.5 * PS if tag == "seed37" else -2 * PS,
                         unsettled={"seed11_p0"})
    assert _main(bench, 3) == 0
    out, err = capsys.readouterr()
    assert "static_error_ps = 7.500" in out and "static_undecided = 1" in out and "static_bound = 1" in out
    assert "# static_error_ps is a lower bound: 1 of 3 seeds undecided (11)" in out
    assert "seed 11: static error: FAIL:" in err and "not settled, can't decide" in err
    assert ("seed11_p0_on1", "pump") in made


def test_bench_static_nominal_failure_leaves_every_seed_undecided(monkeypatch, tmp_path, capsys):
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(),
                         bad_pumps={"pump_nominal", "pump_nominal_free", "pump_nominal_free_klu", "pump_nominal_cold"})
    assert _main(bench, 2) == 0
    out, err = capsys.readouterr()
    assert "static_error_ps =" not in out and "static_undecided = 2" in out and "spacing_error_ps = 2.000" in out
    assert "static_bound" not in out                          # no figure, so nothing to be a bound
    assert "# static_error_ps not printed: 2 of 2 seeds undecided (11, 23), none decided" in out
    assert "nominal: static error: FAIL: pump_nominal_cold" in err


def test_bench_static_balance_near_a_rail_is_decided(monkeypatch, tmp_path, capsys):
    # seed 23's pump balances 27 ps late: its loop falls to vctl 0.01 V with e +28 ps, 0.01 V inside the supply:
    # decided (a balance near a rail is the loop's static error there, not a failure)
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(),
                         d0=lambda tag, v: 28 * PS if tag == "seed23" else -2 * PS)
    assert _main(bench, 2) == 0
    out, err = capsys.readouterr()
    assert "static_error_ps = 28.000" in out and "static_worst_vctl_v = 0.0100" in out


# ---- the closed macro and the balance point of detector and pump ----

def test_closed_macro_keeps_the_open_loop_offsets(tmp_path):
    from meas.mismatch import closed_macro, is_pump_net, open_loop_macro
    cells = [c for c in sorted(os.listdir(os.path.join(ROOT, "cells"))) if c.endswith(".spice")]
    full = tmp_path / "all.spice"
    full.write_text("".join(open(os.path.join(ROOT, "cells", c)).read() for c in cells))
    _, opened, _ = open_loop_macro(str(full), ROOT)
    lines, devices, owner = closed_macro(str(full), ROOT)
    n = len(opened)
    assert devices[:n] == opened                                        # the open-loop macro's order first
    rest = devices[n:]
    assert rest and all(owner[d] in ("cp", "lf") for d in rest)
    assert sum(owner[d] == "lf" for d in rest) == 4
    # numpy's generator draws in sequence: the open-loop macro's transistors keep their offsets
    assert np.array_equal(draw_offsets(11, len(devices), 0.015)[:n], draw_offsets(11, n, 0.015))
    nets = state_nets(lines)
    assert "xdut.xcp.dum" in nets and is_pump_net("xdut.xcp.dum") and is_pump_net("xdut.xlf.rstb")
    assert not is_pump_net("xdut.vctl") and not is_pump_net("xdut.xcpx.a")
    assert "icp3" not in nets and "cp_en" not in nets and "xdut.vctl" not in nets   # held by the bench's sources
    part = tmp_path / "part.spice"
    part.write_text("".join(open(os.path.join(ROOT, "cells", c)).read() for c in cells if c != "cp.spice"))
    with pytest.raises(MeasError, match="no subcircuit cp"):
        closed_macro(str(part), ROOT)


def test_pump_lines_and_window_charge():
    from meas.mismatch import pump_lines, window_charge
    assert pump_lines(8) == ["vicp0 icp0 0 0", "vicp1 icp1 0 0", "vicp2 icp2 0 0", "vicp3 icp3 vdd 0",
                             "vcpen cp_en vdd 0", "vlfrst lf_rst 0 0"]
    assert pump_lines(1)[:4] == ["vicp0 icp0 vdd 0", "vicp1 icp1 0 0", "vicp2 icp2 0 0", "vicp3 icp3 0 0"]
    for bad in (16, -1, 2.5):
        with pytest.raises(MeasError, match="pump code"):
            pump_lines(bad)
    # a 40 uA up pulse of 30 ps and a 50 uA dn pulse of 20 ps each cycle, plus a varactor current that sums to zero
    # over a period, on irregular time points whose cycle ends fall between points: +0.2 fC a cycle, then the
    # second cycle's up pulse 10 ps longer (+0.4 fC more)
    rng = np.random.default_rng(5)
    t = np.sort(np.concatenate([[0.0, 3 * T], rng.uniform(0, 3 * T, 4000)]))
    ph = np.mod(t, T)
    i = np.where((ph > 40 * PS) & (ph < 70 * PS), 40e-6, 0.0) - np.where((ph > 45 * PS) & (ph < 65 * PS), 50e-6, 0.0)
    i = i + 80e-6 * np.sin(2 * np.pi * t / T)
    i = i + np.where((t > T + 70 * PS) & (t < T + 80 * PS), 40e-6, 0.0)
    q, per = window_charge(t, i, 0.0, 2 * T, 2)
    assert per == pytest.approx([0.2e-15, 0.6e-15], abs=0.01e-15)     # a factor of 2 or a swapped sign fails
    assert q == pytest.approx(0.4e-15, abs=0.01e-15)
    assert window_charge(t, -i, 0.0, 2 * T, 2)[0] == pytest.approx(-0.4e-15, abs=0.01e-15)
    assert window_charge(t, i, 2 * T, 3 * T + 1e-15, 1)[0] == pytest.approx(0.2e-15, abs=0.01e-15)  # rounding at the end
    for bad in ((0.0, 4 * T, 2), (T, T, 1), (0.0, 2 * T, 0), (0.0, 2 * T, 1.5)):
        with pytest.raises(MeasError, match="window"):
            window_charge(t, i, *bad)
    with pytest.raises(MeasError, match="equal tables"):
        window_charge(t, i[:-1], 0.0, T, 1)


def test_deck_body_solves_the_pump_and_keeps_the_charge():
    from meas.mismatch import pump_lines
    lines = ["N.a iref iref 0 0 nmos_rvt nfin=2", "N.b xdut.xcp.dum xdut.vctl 0 0 nmos_rvt nfin=2",
             "N.c ph0 xdut.xcp.dum vdd vdd pmos_rvt nfin=2"]
    body = deck_body(lines, 6, 0.45, "w.txt", 4.5, 250e-12, 4e-12,
                     ic={"iref": 0.44, "xdut.xcp.dum": 0.45, "ph0": 0.7}, save_only=True,
                     drive=pump_lines(8), extra=['echo "x = 1"'], save=("i(vvctl)",))
    cards = body.splitlines()
    assert ".nodeset v(iref)=0.440000 v(xdut.xcp.dum)=0.450000" in cards    # solved with the run's offsets
    assert ".ic v(ph0)=0.700000" in cards
    assert "vicp3 icp3 vdd 0" in cards and "vvctl xdut.vctl 0 {vctl_hold}" in cards
    assert any(c.startswith("save ") and c.endswith(" i(vvctl)") for c in cards)
    assert any(c.startswith("wrdata w.txt v(ph0)") and c.endswith(" i(vvctl)") for c in cards)
    assert cards.index('echo "x = 1"') < cards.index('echo "deck_done = 1"')


def test_check_start_bounds_the_pump_by_the_supply_only():
    listing = op_listing(read("mismatch_op_good.log"))
    guess = dict(GUESS, **{"xdut.xcp.ob": 0.35})
    check_start(dict(listing, **{"xdut.xcp.ob": 0.05}), guess, 0.7, 0.15, 0.05)     # far from its guess: fine
    for v in (0.85, -0.2, float("nan")):
        with pytest.raises(MeasError, match="xdut.xcp.ob"):
            check_start(dict(listing, **{"xdut.xcp.ob": v}), guess, 0.7, 0.15, 0.05)
    with pytest.raises(MeasError, match="xdut.xcp.ob"):
        check_start(listing, guess, 0.7, 0.15, 0.05)                              # missing


def test_operating_points_are_solved_with_the_pump_parked():
    # a saved state lies inside the detector's reset overlap (up and dn high): every operating point holds the pump's
    # inputs at their parked levels instead (up, dn 0; upb, dnb the supply), whatever the state says, in either order
    from meas.mismatch import dc_deck, parked, pump_deck, pump_lines
    lines = ["N.a iref iref 0 0 nmos_rvt nfin=2", "N.b xdut.xcp.dum xdut.vctl 0 0 nmos_rvt nfin=2",
             "N.c xdut.xcp.oa xdut.xcp.dum xdut.up 0 nmos_rvt nfin=2", "C.xdut.xcp.cc xdut.xcp.oa 0 200f",
             "N.d xdut.upb xdut.dn xdut.dnb 0 nmos_rvt nfin=2"]
    overlap = {"xdut.up": 0.69, "xdut.upb": 0.01, "xdut.dn": 0.68, "xdut.dnb": 0.02}
    assert parked(list(overlap.items())) == [("xdut.up", 0.0), ("xdut.upb", "{vdd}"), ("xdut.dn", 0.0),
                                             ("xdut.dnb", "{vdd}")]
    assert parked([("xdut.dnb", 0.02), ("a", 0.3)], "{vddx}") == [("xdut.dnb", "{vddx}"), ("a", 0.3)]
    for ic in (dict(overlap, **{"iref": 0.44, "xdut.xcp.oa": 0.31}),
               dict(reversed(list(dict(overlap, **{"iref": 0.44, "xdut.xcp.oa": 0.31}).items())))):
        cards = " ".join(deck_body(lines, 6, 0.45, "w.txt", 4.5, 250e-12, 4e-12, ic=ic, save_only=True,
                                   drive=pump_lines(8)).splitlines())
        for held in ("v(xdut.up)=0.000000", "v(xdut.upb)={vdd}", "v(xdut.dn)=0.000000", "v(xdut.dnb)={vdd}"):
            assert held in cards
        assert "0.690000" not in cards and "v(xdut.xcp.oa)=0.310000" in cards      # the servo's level a guess
    bias = {"xdut.vbcp": 0.45, "xdut.vmid": 0.42}
    tab = (np.array([0.0, 1e-10, 2.5e-10]), np.array([0.0, 0.7, 0.0]))
    for hold in (True, False):
        cards = pump_deck(lines, [(0.4, 0.0)], tab, tab, bias, 8, 4, 250e-12, 4e-12, "p",
                          ic=dict(overlap, **{"xdut.xcp.oa": 0.29}), hold_detector=hold).splitlines()
        ic = " ".join(c for c in cards if c.startswith(".ic"))
        assert "v(xdut.up)=0.000000" in ic and "v(xdut.dnb)={vdd}" in ic and "0.680000" not in ic
        assert any(c.startswith(".nodeset") and "v(xdut.xcp.oa)=0.290000" in c for c in cards)
    body, solved = dc_deck(lines, dict(overlap, **{"xdut.vctl": 0.4, "iref": 0.44}), 6, 0.45, 8)
    drv = {c.split()[1]: c.split()[3] for c in body.splitlines() if c.startswith("vdch")}
    assert drv == {"xdut.up": "0", "xdut.upb": "{vdd}", "xdut.dn": "0", "xdut.dnb": "{vdd}"}
    assert "xdut.xcp.oa" in solved


# ---- the split static error: the detector-and-pump deck, the line's curve, the balance search ----

def test_pump_part_keeps_the_detector_pump_and_filter():
    from meas.mismatch import pump_part
    lines = ["N.xdut.xpfd.n1 xdut.up phb0 0 0 nmos_rvt nfin=2 delvtrand=1e-3", "N.xdut.xin.n1 a b 0 0 nmos_rvt",
             "C.xdut.xcp.cw1 xdut.xcp.dum 0 1f", "N.xdut.xcp.n1 xdut.vctl xdut.up 0 0 nmos_rvt",
             "N.xdut.xlf.n4 xdut.vctl x xdut.vmid vdd pmos_slvt", "x.xdut.xcpx 0 vdd a b KIT", "vvctl xdut.vctl 0 1"]
    assert pump_part(lines) == [lines[0], lines[2], lines[3], lines[4]]      # offsets kept, others left out
    with pytest.raises(MeasError, match="xdut.xlf"):
        pump_part(lines[:4])


def test_period_table_and_source():
    from meas.mismatch import period_table, periodic_source
    t = np.linspace(0, 3 * T, 3001)
    v = trapezoid(t, [50 * PS + k * T for k in range(3)], [175 * PS + k * T for k in range(3)])
    ph, vv = period_table(t, v, T, T)
    assert ph[0] == 0 and ph[-1] == pytest.approx(T) and np.all(np.diff(ph) > 0)
    assert np.interp(50 * PS, ph, vv) == pytest.approx(VDD / 2, abs=1e-3)     # the crossing keeps its phase
    with pytest.raises(MeasError, match="outside the record"):
        period_table(t, v, 2.5 * T, T)
    with pytest.raises(MeasError, match="not periodic"):
        period_table(t, v, T + 40 * PS, T + 20 * PS)
    with pytest.raises(MeasError, match="equal tables"):
        period_table(t, v[:-1], T, T)
    src = periodic_source("bfb", "xdut.fb", (ph, vv), T, shift_node="ntau")
    assert src.startswith("bfb xdut.fb 0 v = pwl((time*1e12-v(ntau))-250*floor((time*1e12-v(ntau))/250),")
    assert "0.00000,0.000000" in src and src.endswith(")")


def test_pump_deck_points_bias_and_start():
    from meas.mismatch import pump_deck
    part = ["N.xdut.xpfd.n1 xdut.up phb0 0 0 nmos_rvt", "N.xdut.xcp.n1 xdut.vctl xdut.up xdut.xcp.dum 0 nmos_rvt"]
    tab = (np.array([0, 100e-12, 130e-12, 250e-12]), np.array([0, 0, 0.7, 0.7]))
    bias = {"xdut.vbcp": 0.44, "xdut.vmid": 0.42}
    state = {"xdut.up": 0.0, "xdut.xcp.dum": 0.41, "phb0": 0.0, "xdut.vbcp": 0.44, "ph0": 0.7}
    body = pump_deck(part, [(0.41, 0.0), (0.5, -3e-12)], tab, tab, bias, 8, 4, T, 4e-12, "p", ic=state)
    cards = body.splitlines()
    assert "vvctl xdut.vctl 0 dc 0.410000" in cards and "vtau ntau 0 dc 0.000000" in cards
    assert "alter vvctl dc = 0.500000" in cards and "alter vtau dc = -3.000000" in cards
    assert cards.count("tran 4e-12 1e-09 0 4e-12") == 2 and "wrdata p1.txt i(vvctl) v(xdut.up) v(xdut.dn)" in cards
    assert ".ic v(xdut.up)=0.000000" in cards and ".nodeset v(xdut.xcp.dum)=0.410000" in cards
    assert not any("ph0" in c or "v(phb0)=" in c for c in cards)       # only the deck's own nets, not its inputs
    assert "bref phb0 0 v = pwl(" in body and "bfb xdut.fb 0 v = pwl(" in body   # the detector's two inputs
    assert "vvbcp xdut.vbcp 0 0.440000" in cards and "vicp3 icp3 vdd 0" in cards
    assert cards.index('echo "point_done_1 = 1"') < cards.index('echo "deck_done = 1"')
    with pytest.raises(MeasError, match="vmid"):
        pump_deck(part, [(0.41, 0.0)], tab, tab, {"xdut.vbcp": 0.44}, 8, 4, T, 4e-12, "p")
    with pytest.raises(MeasError, match="no point"):
        pump_deck(part, [], tab, tab, bias, 8, 4, T, 4e-12, "p")


def test_detector_offset_known_answer_both_signs():
    from meas.mismatch import detector_offset
    t = np.sort(np.random.default_rng(3).uniform(0, 4 * T, 20000))
    ref = trapezoid(t, [40 * PS + k * T for k in range(4)], [165 * PS + k * T for k in range(4)])
    late = trapezoid(t, [43 * PS + k * T for k in range(4)], [168 * PS + k * T for k in range(4)])
    early = trapezoid(t, [35 * PS + k * T for k in range(4)], [160 * PS + k * T for k in range(4)])
    assert detector_offset(t, ref, late, VDD / 2, 2 * T, 4 * T, T) == pytest.approx(3 * PS, abs=0.02 * PS)
    assert detector_offset(t, ref, early, VDD / 2, 2 * T, 4 * T, T) == pytest.approx(-5 * PS, abs=0.02 * PS)
    with pytest.raises(MeasError, match="no fb or ref edge"):
        detector_offset(t, ref, np.zeros_like(t), VDD / 2, 2 * T, 4 * T, T)
    far = trapezoid(t, [140 * PS + k * T for k in range(4)], [265 * PS + k * T for k in range(4)])
    with pytest.raises(MeasError, match="third of a period"):
        detector_offset(t, ref, far, VDD / 2, 2 * T, 4 * T, T)


def test_curve_point_line_curve_and_curve_at():
    from meas.mismatch import curve_at, curve_point, is_follower_net, line_curve
    t = np.sort(np.random.default_rng(4).uniform(0, 2.3 * T, 20000))
    phb0 = trapezoid(t, [-33 * PS, 217 * PS, 467 * PS], [92 * PS, 342 * PS, 592 * PS])
    fb = trapezoid(t, [-36 * PS, 214 * PS, 464 * PS + 12 * PS], [89 * PS, 339 * PS, 589 * PS])
    ref = trapezoid(t, [217.5 * PS, 467.5 * PS], [342.5 * PS, 592.5 * PS])
    e, d = curve_point(t, fb, phb0, ref, VDD / 2, T, 0.0)
    assert e == pytest.approx(9 * PS, abs=0.05 * PS) and d == pytest.approx(8.5 * PS, abs=0.05 * PS)
    with pytest.raises(MeasError, match="no fb edge with its phb0 edge after"):
        curve_point(t, fb, phb0, ref, VDD / 2, T, 300 * PS)
    v, ee, dd = line_curve([0.7, 0.0, 0.35], [-20 * PS, 40 * PS, 10 * PS], [-21 * PS, 39 * PS, 9 * PS])
    assert list(v) == [0.0, 0.35, 0.7] and ee[0] == pytest.approx(40 * PS) and dd[2] == pytest.approx(-21 * PS)
    with pytest.raises(MeasError, match="does not fall"):
        line_curve([0.0, 0.35, 0.7], [40 * PS, 10 * PS, 12 * PS], [0, 0, 0])
    with pytest.raises(MeasError, match="two at one vctl"):
        line_curve([0.0, 0.35, 0.35], [40 * PS, 10 * PS, 9 * PS], [0, 0, 0])
    # a monotone cubic through the points; beyond them, the end segments
    assert curve_at(([0.0, 0.35, 0.7], [40.0, 10.0, -20.0]), 0.175) == pytest.approx(25.0)
    assert curve_at(([0.1, 0.2, 0.3], [1.0, 0.0, -1.0]), 0.4) == pytest.approx(-2.0)
    assert curve_at(([0.1, 0.2, 0.3], [1.0, 0.0, -1.0]), 0.0) == pytest.approx(2.0)
    assert is_follower_net("xdut.xdl.xs3.vs") and is_follower_net("xdut.xrin.vs")
    assert not is_follower_net("xdut.vs") and not is_follower_net("xdut.xcp.vs")


def test_split_step_follows_the_loop_both_ways():
    from meas.mismatch import first_zero, split_step
    assert first_zero(lambda v: v - 0.3, 0.0, 1.0) == pytest.approx(0.3)
    assert first_zero(lambda v: v - 0.3, 1.0, 0.0) == pytest.approx(0.3)
    assert first_zero(lambda v: v + 1.0, 0.0, 1.0) is None
    e_of = lambda v: 5 * PS - 120 * PS * (v - 0.42)                          # noqa: E731
    # the nominal's charge along the line: zero at 0.40 V; this circuit's is the same plus 3e-16 C: zero at 0.45 V
    model = lambda v: -6e-15 * (v - 0.40)                                    # noqa: E731
    circ = lambda v: model(v) + 3e-16                                        # noqa: E731
    kind, v, _ = split_step([(0.42, circ(0.42))], model, e_of, 0.0, 0.7, 0.3 * PS, 0.15)
    assert kind == "next" and v == pytest.approx(0.45, abs=1e-3)
    kind, v, e = split_step([(0.42, circ(0.42)), (0.45, circ(0.45) - 1e-18)], model, e_of, 0.0, 0.7, 0.3 * PS, 0.15)
    assert kind == "done" and v == pytest.approx(0.45, abs=1e-3) and e == pytest.approx(e_of(0.45), abs=0.05 * PS)
    # a negative charge: the loop lowers vctl, and the search with it
    low = lambda v: model(v) - 6e-16                                         # noqa: E731
    kind, v, _ = split_step([(0.42, low(0.42))], model, e_of, 0.0, 0.7, 0.3 * PS, 0.15)
    assert kind == "next" and v == pytest.approx(0.30, abs=1e-3)
    # a model with a dip: the nominal's charge falls below zero at 0.45 V and rises again above 0.5 V; a circuit
    # 2e-16 C above it crosses nowhere near 0.45 V and goes on to the second zero near the supply
    dip = lambda v: 1e-15 * (v - 0.45) * (v - 0.52) * (v - 0.65) / ((0.45 - 0.42) * (0.52 - 0.42) * (0.65 - 0.42)) * -6e-17  # noqa: E731,E501
    up = lambda v: dip(v) + 1e-15 * 1e-3                                     # noqa: E731
    kind, v, _ = split_step([(0.42, up(0.42))], dip, e_of, 0.0, 0.7, 0.3 * PS, 0.5)
    assert kind == "next" and v > 0.6
    # a bracket that the last point did not halve: its middle next (the model's zero would hug the + end again)
    steep = lambda v: 1e-16 if v < 0.29 else -5e-16                         # noqa: E731
    pts = [(0.4564, -2.8e-15), (0.1564, 4e-16)]
    kind, v, _ = split_step(pts + [(0.2075, 3.7e-16)], steep, e_of, 0.0, 0.7, 0.3 * PS, 0.3)
    assert kind == "next" and v == pytest.approx(0.5 * (0.4564 + 0.2075))    # 0.2075 V left it 0.25 of 0.30 V wide
    kind, v, _ = split_step(pts + [(0.2789, 0.3e-16)], steep, e_of, 0.0, 0.7, 0.3 * PS, 0.3)
    assert 0.2789 <= v < 0.2901                                             # halved: the model's zero, not the middle
    # a bracket whose ends differ in e by under 2 tol: done at the zero between them
    kind, v, e = split_step([(0.42, 1e-16), (0.4210, -1e-16)], model, e_of, 0.0, 0.7, 0.3 * PS, 0.15)
    assert kind == "done" and v == pytest.approx(0.4205, abs=1e-4)


def test_split_step_fails_where_the_loop_rails_or_the_input_is_bad():
    from meas.mismatch import Unreachable, split_step
    model = lambda v: 1e-16                                                  # noqa: E731
    e_of = lambda v: 0.0                                                     # noqa: E731
    with pytest.raises(Unreachable, match="loop would rail"):
        split_step([(0.42, 1e-16), (0.7, 1e-16)], model, e_of, 0.0, 0.7, 0.3 * PS, 0.15)
    with pytest.raises(MeasError, match="no point"):
        split_step([], model, e_of, 0.0, 0.7, 0.3 * PS, 0.15)
    with pytest.raises(MeasError, match="not finite"):
        split_step([(0.42, float("nan"))], model, e_of, 0.0, 0.7, 0.3 * PS, 0.15)
    # a charge that keeps its sign: steps of at most max_step up to the end
    kind, v, _ = split_step([(0.42, 1e-16)], model, e_of, 0.0, 0.7, 0.3 * PS, 0.15)
    assert kind == "next" and v == pytest.approx(0.57)


def test_static_verdict_rules():
    import importlib.util
    import inspect
    spec = importlib.util.spec_from_file_location("mismatch_bench2", os.path.join(ROOT, "benches", "mismatch.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    # no limit in the bench: the verdict takes the seeds alone, and nothing reads the limits file
    assert list(inspect.signature(bench.static_verdict).parameters) == ["static", "failed"]
    assert not hasattr(bench, "row_limit") and not hasattr(bench, "LIMITS_FILE")
    src = open(os.path.join(ROOT, "benches", "mismatch.py")).read()
    assert "limits.toml" not in src and "tomllib" not in src
    a, b = (2 * PS, -2 * PS, 11, 0.4), (7 * PS, 7 * PS, 23, 0.3)
    small, tiny = (2 * PS, 2 * PS, 11, 0.4), (1 * PS, -1 * PS, 23, 0.3)
    for order in ([a, b], [b, a]):                      # the worst whatever the order
        out = bench.static_verdict(order, [])
        assert "static_error_ps = 7.000" in out and "static_worst_seed = 23" in out
        assert "static_undecided = 0" in out and "static_bound = 0" in out and "static_median_ps = 4.500" in out
    # undecided seeds: the decided largest as a lower bound, flagged, over a limit of 5 ps or under it alike
    for decided, want in (([a, b], "7.000"), ([small, tiny], "2.000"), ([tiny, small], "2.000")):
        out = bench.static_verdict(decided, [(37, "x")])
        assert f"static_error_ps = {want}" in out and "static_undecided = 1" in out and "static_bound = 1" in out
        assert "# static_error_ps is a lower bound: 1 of 3 seeds undecided (37); the figure is the decided " \
               "seeds' largest" in out
    out = bench.static_verdict([], [(11, "x"), (23, "y")])
    assert out == ["static_undecided = 2", "# static_error_ps not printed: 2 of 2 seeds undecided (11, 23), none "
                   "decided"]
    assert bench.static_verdict([], []) == ["# static_error_ps: no seed was run"]


def test_bench_curve_leaves_out_a_level_at_the_lock_point(monkeypatch, tmp_path, capsys):
    # a lock point on one of the curve's levels (0.35 V of 0 .. 0.7 V in seven): that level is left out, the lock
    # run stands for it (two points at one vctl failed the curve at ss 100 C, lock point 0.3325 V)
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(), d0=lambda tag, v: -2 * PS)
    assert _main(bench, 1, vctl=0.35) == 0
    out, err = capsys.readouterr()
    assert "static_error_ps = 2.000" in out and "static_undecided = 0" in out
    curve = next(line for line in err.splitlines() if line.startswith("curve:"))
    assert curve.count("0.350 V") == 1


def test_bench_static_an_unsettled_grid_point_only_guides(monkeypatch, tmp_path, capsys):
    # the nominal's grid drifts and still does after running on (at ss 0 C and ff 0 C on 9c1dd9e, far from a
    # balance): taken as it ends, with a note; the seeds are decided
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(), d0=lambda tag, v: -2 * PS,
                         unsettled={"pump_grid"})
    assert _main(bench, 2) == 0
    out, err = capsys.readouterr()
    assert "static_error_ps = 2.000" in out and "static_undecided = 0" in out
    assert "taken as it ends (a point of the nominal's grid only guides the search)" in err
    assert ("pump_grid_on1", "pump") in made


# ---- a seed's own line at its balance, and the settled edge of a held run ----

def _rail_pump(tag, v):
    """A pump out of compliance near the lower rail for seed 23 (its balance offset d0 rises 2000 ps per V with
    vctl, so the balance vctl is pinned and e* follows the line there); -2 ps elsewhere."""
    return (40 * PS + 2000 * PS * (v - 0.05)) if tag == "seed23" else -2 * PS


def _own_scaled(k):
    """A seed's own line that moves k times the synthetic nominal's from the lock point 0.3 V."""
    return lambda v: _e_of_v(0.3) + k * (_e_of_v(v) - _e_of_v(0.3))


def test_bench_static_own_line_known_answer(monkeypatch, tmp_path, capsys):
    # seed 23's line moves 1.5 times the nominal's: d = e = -1 ps + 150 ps/V (0.3 V - v) against the pump's
    # 40 ps + 2000 ps/V (v - 0.05 V): balance at 104/2150 V = 0.04837 V, e* = +36.74 ps. The split alone (the
    # nominal's move: 89/2100 V) gives +24.76 ps, twice the move +48.18 ps: both fail
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(), d0=_rail_pump, own_line={"seed23": _own_scaled(1.5)})
    assert _main(bench, 2) == 0
    out, err = capsys.readouterr()
    assert float(out.split("static_error_ps = ")[1].split()[0]) == pytest.approx(36.744, abs=0.35)
    assert "static_signed_ps = 36." in out and "static_worst_seed = 23" in out and "static_undecided = 0" in out
    assert float(out.split("static_worst_vctl_v = ")[1].split()[0]) == pytest.approx(0.04837, abs=0.0003)
    line = next(ln for ln in err.splitlines() if ln.startswith("seed 23: static error"))
    assert "split +24.7" in line or "split +24.8" in line
    assert "its own line held at 0.04" in line and "1.500 and 1.500 times the nominal's move" in line
    # one own point for seed 23; seed 11 balances 1 ps from its lock point (within OWN_SPAN): none
    assert ("seed23_line1", "curve") in made and not any(m[0].startswith("seed11_line") for m in made)
    assert ("seed23_line2", "curve") not in made and "own_points = 1" in out


def test_bench_static_own_line_moving_the_wrong_way_is_undecided(monkeypatch, tmp_path, capsys):
    # a seed's own point that moves e the other way from the nominal's curve is not the line's: seed 23 undecided,
    # the figure a lower bound
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(), d0=_rail_pump, own_line={"seed23": _own_scaled(-1)})
    assert _main(bench, 2) == 0
    out, err = capsys.readouterr()
    assert "static_undecided = 1" in out and "static_bound = 1" in out and "static_error_ps = 2.000" in out
    assert "-1.00 times the nominal's curve" in err and "can't decide" in err


def test_bench_held_runs_read_the_settled_edge(monkeypatch, tmp_path, capsys):
    # every held run's first fb edge 5 ps early (the followers not yet pumped up): with CURVE_PERIODS the bench reads
    # the second edge and gets the settled answer (seed 23's own line 1.5 times the nominal's, +36.74 ps); read on
    # 2.3 periods (the first edge) the curve and the own point both read 5 ps early, and the figure moves
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(), d0=_rail_pump, own_line={"seed23": _own_scaled(1.5)},
                         first_edge=-5 * PS)
    assert _main(bench, 2) == 0
    out, err = capsys.readouterr()
    assert float(out.split("static_error_ps = ")[1].split()[0]) == pytest.approx(36.744, abs=0.35)
    curve = next(ln for ln in err.splitlines() if ln.startswith("curve:"))
    assert "0.000 V +29.00 ps" in curve                     # the synthetic line's settled e at 0 V
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(), d0=_rail_pump, own_line={"seed23": _own_scaled(1.5)},
                         first_edge=-5 * PS)
    bench.CURVE_PERIODS = 2.3
    assert _main(bench, 2) == 0
    out, err = capsys.readouterr()
    curve = next(ln for ln in err.splitlines() if ln.startswith("curve:"))
    assert "0.000 V +24.00 ps" in curve
    assert abs(float(out.split("static_error_ps = ")[1].split()[0]) - 36.744) > 2


def test_bench_static_own_line_search_from_the_lock_point_when_the_secant_does_not_close(monkeypatch, tmp_path,
                                                                                          capsys):
    # no secant step allowed: the search again runs from the lock point and the own point, to the same answer
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(), d0=_rail_pump, own_line={"seed23": _own_scaled(1.5)})
    bench.OWN_STEPS = 0
    assert _main(bench, 2) == 0
    out, err = capsys.readouterr()
    assert float(out.split("static_error_ps = ")[1].split()[0]) == pytest.approx(36.744, abs=0.35)
    assert "seed23_own1: the secant steps from 0.04" in err and "did not close" in err
    assert any(m[0].startswith("seed23_own1_s_p") for m in made)


# ---- the detector's branch in the detector-and-pump deck ----

def _bench_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("mismatch_bench_h", os.path.join(ROOT, "benches", "mismatch.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_high_time_known_answer_and_bad_input():
    bench = _bench_module()
    rng = np.random.default_rng(3)
    t = np.cumsum(rng.uniform(0.5, 1.5, 3000)) * PS
    v = trapezoid(t, [100 * PS, 600 * PS], [180 * PS, 630 * PS])          # 80 ps and 30 ps above VDD/2
    assert bench.high_time(t, v, VDD / 2, 20 * PS, 1000 * PS) == pytest.approx(110 * PS, abs=0.05 * PS)
    assert bench.high_time(t, v, VDD / 2, 150 * PS, 1000 * PS) == pytest.approx(60 * PS, abs=0.05 * PS)
    assert bench.high_time(t, VDD - v, VDD / 2, 20 * PS, 1000 * PS) == pytest.approx(870 * PS, abs=0.1 * PS)
    with pytest.raises(MeasError):
        bench.high_time(t, v, VDD / 2, 0.0, 10 * t[-1])                   # window outside the record
    with pytest.raises(MeasError):
        bench.high_time(t[::-1], v, VDD / 2, 20 * PS, 100 * PS)           # time out of order
    with pytest.raises(MeasError):
        bench.high_time(t, v[:-1], VDD / 2, 20 * PS, 100 * PS)            # unequal tables


def test_fb_ramp_moves_fb_from_the_lock_delay_over_the_first_period():
    from meas.mismatch import pump_deck
    bench = _bench_module()
    part = ["N.xdut.xpfd.n1 xdut.up phb0 0 0 nmos_rvt nfin=2", "N.xdut.xcp.n1 xdut.vctl xdut.up xdut.vbcp 0 nmos_rvt"]
    ph = np.linspace(0, T, 11)
    tab = (ph, np.where(ph < T / 2, VDD, 0.0))
    body = pump_deck(part, [(0.1, 57e-12), (0.0, 61e-12)], tab, tab, {"xdut.vbcp": 0.44, "xdut.vmid": 0.42}, 8, 4, T,
                     4e-12, "p")
    out = bench.fb_ramp(body, -0.0084e-12, T)
    lines = out.splitlines()
    assert "vtau ntgt 0 dc 57.000000" in lines and "vlock nlock 0 dc -0.008400" in lines
    assert "btau ntau 0 v = v(ntgt) + (v(nlock) - v(ntgt)) * max(0, 1 - time / 2.5e-10)" in lines
    assert "alter vtau dc = 61.000000" in lines               # each point's own delay, as before
    assert "vtau ntau" not in out and "v(ntau)" in out        # fb reads the ramped node
    with pytest.raises(MeasError, match="delay source"):
        bench.fb_ramp(body.replace("vtau ntau", "vdel ntau"), 0.0, T)


def test_bench_static_a_point_on_the_detectors_other_branch_is_not_taken(monkeypatch, tmp_path, capsys):
    # seed 23's second point runs on the detector's other branch (its pulses a period off): the seed is undecided,
    # the figure a lower bound; without the ramp of fb (fb_ramp) the synthetic detector starts there for every point
    # more than 20 ps from its lock delay: seed 23's balance near the rail is undecided too
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(), d0=_rail_pump, wrong_branch={"seed23_p1"})
    assert _main(bench, 2) == 0
    out, err = capsys.readouterr()
    assert "static_undecided = 1" in out and "static_bound = 1" in out and "static_error_ps = 2.000" in out
    assert "seed23_p1 point 0" in err and "the detector runs a period off, can't decide" in err
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(), d0=_rail_pump)
    bench.fb_ramp = lambda body, shift, period: body
    assert _main(bench, 2) == 0
    out, err = capsys.readouterr()
    assert "static_undecided = 1" in out and "the detector runs a period off" in err
    assert "(a point of the nominal's grid only guides the search)" in err   # the grid's far points: a note only


def test_bench_static_a_second_own_point_where_the_balance_moved_far(monkeypatch, tmp_path, capsys):
    # seed 23's pump balances at d = +14 ps (mid-range: the charge set by d alone) and its own line moves 0.6 times
    # the nominal's: the split's balance at 0.15 V, its own point there moves it to 0.05 V, 6 ps of curve away (more
    # than OWN_SPAN), so a second own point is held at 0.05 V; e* stays d0 = +14 ps, the balance vctl 0.05 V (the
    # nominal's scale gives 0.15 V, twice the move 0.225 V)
    bench, made = _bench(monkeypatch, tmp_path, bad_starts=set(),
                         d0=lambda tag, v: 14 * PS if tag == "seed23" else -2 * PS,
                         own_line={"seed23": _own_scaled(0.6)})
    assert _main(bench, 2) == 0
    out, err = capsys.readouterr()
    assert float(out.split("static_error_ps = ")[1].split()[0]) == pytest.approx(14.0, abs=0.35)
    assert float(out.split("static_worst_vctl_v = ")[1].split()[0]) == pytest.approx(0.05, abs=0.004)
    assert ("seed23_line1", "curve") in made and ("seed23_line2", "curve") in made and "own_points = 2" in out
    line = next(ln for ln in err.splitlines() if ln.startswith("seed 23: static error"))
    assert line.count("its own line held at") == 2 and "0.600 and 0.600 times" in line


# ---- benches/mismatch_loop.py: the analysis of a closed loop from a later time (--from-ns) ----

def _loop_folder(tmp_path, e=20 * PS):
    """A closed loop's loop.txt and loop.params: phb0 rising every period from 2.5 ns with one short period (195 ps)
    at 2.75 ns, as a seed whose line starts late, and fb e after each phb0 edge (static error e), 20 ns."""
    r = np.concatenate([[2.5e-9, 2.75e-9], 2.945e-9 + T * np.arange(69)])
    t = np.arange(0.0, 20e-9 + 1e-15, 2 * PS)
    cols = {"phb0": trapezoid(t, r, r + T / 2), "fb": trapezoid(t, r + e, r + e + T / 2)}
    cols["vctl"] = np.full(t.size, 0.3)
    for k in range(4):
        cols[f"smp{k}"] = np.zeros(t.size)
    names = ["phb0", "xdut.fb", "xdut.vctl", "smp0", "smp1", "smp2", "smp3"]
    data = np.column_stack([t] + [cols[n.split(".")[-1]] for n in names])
    np.savetxt(tmp_path / "loop.txt", data, header=" ".join(["time"] + [f"v({n})" for n in names]), comments="")
    (tmp_path / "loop.params").write_text(f"vdd = {VDD}\nperiod = {T}\nwindow_cycles = 40\nt_start = 2.3e-09\n"
                                          "tstop = 2e-08\n")
    return str(tmp_path)


def test_mismatch_loop_from_ns_skips_a_late_start(tmp_path, capsys):
    import importlib.util
    spec = importlib.util.spec_from_file_location("mismatch_loop", os.path.join(ROOT, "benches", "mismatch_loop.py"))
    ml = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ml)
    folder = _loop_folder(tmp_path)
    base = ["--seed", "199", "--band", "11", "--code", "8", "--vctl0", "0.1", "--out", folder, "--post"]
    assert ml.main(base) == 1                                   # from the release: the short period fails it
    assert "are 195.00 ps apart" in capsys.readouterr().err
    assert ml.main(base + ["--from-ns", "4"]) == 0
    out, err = capsys.readouterr()
    assert "static_error_signed_ps = 20.000" in out and "half_drift_ps = 0.000" in out   # a sign or 2x fails
    assert "edges and settling checked from 4 ns" in err
    for bad in ("1", "19"):                                     # before the release, or no window left after it
        assert ml.main(base + ["--from-ns", bad]) == 1
        assert "--from-ns" in capsys.readouterr().err


# ---- a seed's start: its bias block, pump and filter solved alone ----

DC_LINES = ["N.xdut.xbias.n1 xdut.vbn xdut.vbn 0 0 nmos_rvt nfin=4 delvtrand=2e-3",
            "N.xdut.xin.n1 a xdut.vbn 0 0 nmos_rvt", "C.xdut.xcp.cw1 xdut.xcp.dum 0 1f",
            "N.xdut.xcp.n1 xdut.vctl xdut.up xdut.xcp.dum 0 nmos_rvt", "R.xdut.xlf.r1 xdut.vctl xdut.xlf.m 1k",
            "N.xdut.xpfd.n1 xdut.up phb0 0 0 nmos_rvt", "x.xdut.xcpx 0 vdd a b KIT"]


def test_dc_part_keeps_the_bias_pump_and_filter():
    from meas.mismatch import dc_part
    assert dc_part(DC_LINES) == [DC_LINES[0], DC_LINES[2], DC_LINES[3], DC_LINES[4]]   # offsets kept, pfd out
    with pytest.raises(MeasError, match="xdut.xbias"):
        dc_part(DC_LINES[1:])
    with pytest.raises(MeasError, match="xdut.xlf"):
        dc_part(DC_LINES[:4])


def test_dc_deck_solves_bias_and_pump_nets_and_holds_the_rest():
    from meas.mismatch import dc_deck, dc_part
    state = {"xdut.vbn": 0.61, "xdut.xcp.dum": 0.41, "xdut.up": 0.02, "xdut.xlf.m": 0.3, "a": 0.7}
    body, solved = dc_deck(dc_part(DC_LINES), state, 6, 0.35, 9)
    cards = body.splitlines()
    assert solved == ["xdut.vbn", "xdut.xcp.dum", "xdut.xlf.m"]      # bias and pump nets, in the order met
    assert "vdch0 xdut.up 0 0" in cards    # the pump input held parked (PUMP_PARKED), not at the state's 0.02 V
    assert not any(c.startswith("vdch") and ("vbn" in c or "dum" in c or " a " in c) for c in cards)
    assert ".param vctl_hold = 0.350000" in cards and "vvctl xdut.vctl 0 {vctl_hold}" in cards
    assert "vicp0 icp0 vdd 0" in cards and "vicp1 icp1 0 0" in cards and "vicp3 icp3 vdd 0" in cards  # code 9
    assert "vband1 band1 vdd 0" in cards and "vband0 band0 0 0" in cards                            # band 6
    assert "op" in cards and ".options klu" in cards
    assert cards.index('echo "dc_1 = $&dc_1"') > cards.index("let dc_1 = v(xdut.xcp.dum)")
    assert DC_LINES[0] in cards and DC_LINES[5] not in cards


def test_dc_deck_fails_without_a_held_value():
    from meas.mismatch import dc_deck, dc_part
    with pytest.raises(MeasError, match="xdut.up"):
        dc_deck(dc_part(DC_LINES), {"xdut.vbn": 0.6}, 6, 0.35, 9)
    with pytest.raises(MeasError, match="xdut.up"):
        dc_deck(dc_part(DC_LINES), {"xdut.up": float("nan")}, 6, 0.35, 9)
