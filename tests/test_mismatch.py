"""Tests of meas/mismatch.py (the mismatch bench's flattening, offsets, spacing errors and lock search).

Waveforms are synthesised: trapezoids with 20 ps linear edges on irregular, seeded sample times, so that linear
interpolation gives the edge times exactly. Hand-written netlists are in tests/cases/.
"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.io import MeasError  # noqa: E402
from meas.mismatch import (OutOfRange, apply_offsets, draw_offsets, edge_chain, edge_time, find_lock,  # noqa: E402
                           flatten, parse_subckts, state_nets, summary, tap_spacing)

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
    with pytest.raises(MeasError, match="had not settled"):
        tap_spacing(moved, settle_tol=0.5 * PS)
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
    assert sum(owner[d] == "phase_buf" for d in devices) == 20 * 6      # 20 buffers of 6 transistors
    assert not any(".xcp." in d or ".xlf." in d for d in devices)       # pump and filter left out
    part = tmp_path / "part.spice"
    part.write_text("".join(open(os.path.join(ROOT, "cells", c)).read() for c in cells
                            if c not in ("pfd.spice", "tspc_div8.spice")))
    with pytest.raises(MeasError, match="no subcircuit pfd, tspc_div8"):
        open_loop_macro(str(part), ROOT)
