"""The arithmetic of benches/rbias.py (region, slopes, the bandwidth reading, the lower of two, shares, window means,
the table reader) and its decks' text, without the kit."""
import importlib.util
import math
import os

import numpy as np
import pytest

from meas.io import MeasError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("rbias_bench", os.path.join(ROOT, "benches", "rbias.py"))
rb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rb)

RBIAS = """.subckt rbias iref en vbn vbp vbcp vmid vdd vss
Nd0 iref iref vss vss nmos_rvt nfin=2 l=42n
Nm1 x1 iref vss vss nmos_rvt nfin=8 l=42n
Nse1 vbp en x1 vss nmos_rvt nfin=2 l=21n
Nrp vbp vbp vdd vdd pmos_rvt nfin=2 l=42n
Nm2 vbn vbp vdd vdd pmos_rvt nfin=8 l=42n
Nrn vbn vbn vss vss nmos_rvt nfin=2 l=42n
Nk1 vdd vdd k3 vss nmos_slvt nfin=12 l=21n
.ends
"""


# ---- region ----

def test_region_saturation_and_triode_by_vds_against_vdsat():
    assert rb.region(0.30, 0.15) == ("saturation", pytest.approx(2.0))
    reg, ratio = rb.region(0.0578, 0.1568)
    assert reg == "triode" and ratio == pytest.approx(0.3686, rel=1e-3)
    # a pmos: Vds negative, the magnitude counts
    assert rb.region(-0.0887, 0.2877)[0] == "triode"
    assert rb.region(-0.5690, 0.2892)[0] == "saturation"
    assert rb.region(0.15, 0.15)[0] == "saturation"


def test_region_fails_on_garbled_values():
    for vds, vt in ((float("nan"), 0.1), (0.1, float("inf")), (0.1, 0.0), (0.1, -0.2)):
        with pytest.raises(MeasError):
            rb.region(vds, vt)


# ---- slopes ----

def test_log_slope_of_an_exponential_either_sign():
    x = np.linspace(0.665, 0.735, 11)
    i = 21e-6 * np.exp(3.5 * (x - 0.7))
    assert rb.log_slope(x, i) == pytest.approx(3.5, rel=1e-9)
    assert rb.log_slope(x, -i) == pytest.approx(3.5, rel=1e-9)          # a pmos's negative ids
    assert rb.log_slope(x, 21e-6 * np.exp(-1.75 * (x - 0.7))) == pytest.approx(-1.75, rel=1e-9)


def test_log_slope_fails_on_an_off_or_reversed_branch():
    x = np.linspace(0.665, 0.735, 5)
    with pytest.raises(MeasError):
        rb.log_slope(x, [1e-6, 2e-6, 0.0, 3e-6, 4e-6])
    with pytest.raises(MeasError):
        rb.log_slope(x, [1e-6, 2e-6, -1e-6, 3e-6, 4e-6])
    with pytest.raises(MeasError):
        rb.log_slope(x, [1e-6, 2e-6, float("nan"), 3e-6, 4e-6])
    with pytest.raises(MeasError):
        rb.log_slope(x[:3], [1e-6, 2e-6])


def test_local_slope_is_the_central_difference():
    x = np.linspace(0.665, 0.735, 11)
    y = 0.13 + 0.46 * (x - 0.7) + 3.0 * (x - 0.7) ** 2       # a quadratic: exact at the middle
    assert rb.local_slope(x, y, 5) == pytest.approx(0.46, rel=1e-9)
    assert rb.local_slope(x, -y, 5) == pytest.approx(-0.46, rel=1e-9)
    for k in (0, 10):
        with pytest.raises(MeasError):
            rb.local_slope(x, y, k)


# ---- bandwidth ----

F = np.logspace(3, 11, 161)


def test_bandwidth_of_one_pole_is_the_pole_for_either_sign():
    for g0 in (-0.541, 0.8026):
        g = g0 / (1 + 1j * F / 256e6)
        assert rb.bandwidth(F, g) == pytest.approx(256e6, rel=0.01)
    g = 0.8 / (1 + 1j * F / 512e6)                               # twice the pole reads twice
    assert rb.bandwidth(F, g) == pytest.approx(512e6, rel=0.01)


def test_bandwidth_of_a_rising_response():
    # g0 (1 + j f / fz): |g - g0| = g0 f / fz reaches g0 / sqrt(2) at fz / sqrt(2)
    g = 0.5 * (1 + 1j * F / 100e6)
    assert rb.bandwidth(F, g) == pytest.approx(100e6 / math.sqrt(2), rel=0.01)


def test_bandwidth_two_poles_reads_below_the_lower():
    g = 1 / ((1 + 1j * F / 100e6) * (1 + 1j * F / 1e9))
    bw = rb.bandwidth(F, g)
    assert 80e6 < bw < 100e6


def test_bandwidth_fails_when_it_cannot_read():
    g = 0.5 / (1 + 1j * F / 256e6)
    with pytest.raises(MeasError):                               # never reaches: the sweep ends first
        rb.bandwidth(F, 0.5 / (1 + 1j * F / 1e13))
    with pytest.raises(MeasError):                               # not flat at its start
        rb.bandwidth(F, 0.5 / (1 + 1j * F / 1e3))
    with pytest.raises(MeasError):                               # zero at DC
        rb.bandwidth(F, 0 * g)
    with pytest.raises(MeasError):                               # frequencies out of order
        rb.bandwidth(F[::-1], g)
    bad = g.copy()
    bad[40] = np.nan
    with pytest.raises(MeasError):
        rb.bandwidth(F, bad)
    with pytest.raises(MeasError):
        rb.bandwidth(F[:2], g[:2])
    with pytest.raises(MeasError):
        rb.bandwidth(F, g[:-1])


# ---- the lower of two, shares ----

def test_lower_picks_the_slower_output_in_either_order():
    assert rb.lower({"vbp": 255.8e6, "vbn": 412.4e6}) == ("vbp", 255.8e6)
    assert rb.lower({"vbn": 412.4e6, "vbp": 255.8e6}) == ("vbp", 255.8e6)
    assert rb.lower({"vbp": 500e6, "vbn": 300e6}) == ("vbn", 300e6)
    assert rb.lower({"vbn": 300e6, "vbp": 500e6}) == ("vbn", 300e6)
    with pytest.raises(MeasError):
        rb.lower({})
    with pytest.raises(MeasError):
        rb.lower({"vbp": float("nan"), "vbn": 1e8})


def test_share_sign_and_size():
    assert rb.share(-220.0, -170.0) == pytest.approx(50 / 220)          # the replica removes 22.7 %
    assert rb.share(-220.0, -242.0) == pytest.approx(-0.1)              # fixed levels add 10 %
    assert rb.share(-220.0, -110.0) == pytest.approx(0.5)
    assert rb.share(-170.0, -220.0) == pytest.approx(-50 / 170)         # the other way round differs
    with pytest.raises(MeasError):
        rb.share(0.0, -1.0)
    with pytest.raises(MeasError):
        rb.share(-1.0, float("nan"))


# ---- window mean ----

def test_window_mean_weights_by_time():
    t = np.array([0.0, 1.0, 1.5, 4.0])
    v = t.copy()                                                  # a ramp on uneven steps
    assert rb.window_mean(t, v, 1.0, 3.0) == pytest.approx(2.0)
    t2 = np.array([0.0, 1.0, 1.0 + 1e-9, 4.0])
    v2 = np.array([0.0, 0.0, 1.0, 1.0])                           # a step at 1: 0 before, 1 after
    assert rb.window_mean(t2, v2, 0.0, 2.0) == pytest.approx(0.5, abs=1e-6)
    for a, b in ((-1.0, 2.0), (1.0, 5.0), (2.0, 2.0), (3.0, 1.0)):
        with pytest.raises(MeasError):
            rb.window_mean(t, v, a, b)


# ---- the table reader ----

def _table(tmp_path, text):
    p = tmp_path / "t.txt"
    p.write_text(text)
    return str(p)


def test_read_table_reads_by_name(tmp_path):
    p = _table(tmp_path, " frequency gp_re gp_im\n 1e3 -0.5 0.0\n 1e4 -0.49 0.01\n")
    r = rb.read_table(p, ["gp_im", "gp_re"])
    assert list(r["scale"]) == [1e3, 1e4]
    assert list(r["gp_re"]) == [-0.5, -0.49]
    assert list(r["gp_im"]) == [0.0, 0.01]


def test_read_table_fails_on_bad_input(tmp_path):
    with pytest.raises(MeasError):
        rb.read_table(str(tmp_path / "none.txt"), ["a"])
    with pytest.raises(MeasError):
        rb.read_table(_table(tmp_path, ""), ["a"])
    with pytest.raises(MeasError):
        rb.read_table(_table(tmp_path, "s a\n1 2\n2 3\n"), ["b"])
    with pytest.raises(MeasError):
        rb.read_table(_table(tmp_path, "s a a\n1 2 3\n2 3 4\n"), ["a"])
    with pytest.raises(MeasError):
        rb.read_table(_table(tmp_path, "s a\n1 2\n2 x\n"), ["a"])
    with pytest.raises(MeasError):
        rb.read_table(_table(tmp_path, "s a\n1 2\n2 3 4\n"), ["a"])
    with pytest.raises(MeasError):
        rb.read_table(_table(tmp_path, "s a\n1 2\n2 nan\n"), ["a"])
    with pytest.raises(MeasError):
        rb.read_table(_table(tmp_path, "s a\n1 2\n"), ["a"])


# ---- decks ----

def test_held_lines_and_their_nets():
    fixed = rb.held_lines("fixed", 0.131, 0.611, 0.7)
    assert fixed == ["vhbp xdut.vbp 0 0.131000", "vhbn xdut.vbn 0 0.611000"]
    rep = rb.held_lines("replica", 0.131, 0.611, 0.7)
    assert rep == ["vhbp vdd xdut.vbp 0.569000", "vhbn xdut.vbn 0 0.611000"]    # vbp = vdd - 0.569 V
    assert rb.held_nets(rep) == ["xdut.vbp", "xdut.vbn"]
    assert rb.held_nets(rb.held_lines("footer", 0.131, 0.611, 0.7)) == ["xdut.vbn"]
    assert rb.held_nets(()) == []
    with pytest.raises(MeasError):
        rb.held_lines("other", 0.131, 0.611, 0.7)


def test_with_iref_changes_the_one_source():
    body = "vdd vdd 0 {vdd}\niref vddb iref dc 10u\ncdiv clk_div 0 5f\n"
    assert rb.with_iref(body, 5.0) == "vdd vdd 0 {vdd}\niref vddb iref dc 5u\ncdiv clk_div 0 5f\n"
    with pytest.raises(MeasError):
        rb.with_iref("vdd vdd 0 {vdd}\n", 5.0)
    with pytest.raises(MeasError):
        rb.with_iref(body + body, 5.0)


def test_device_nodes_map_ports_and_own_nets():
    assert rb.device_nodes(RBIAS, "nm1") == ("xbias.x1", "0")
    assert rb.device_nodes(RBIAS, "nm2") == ("vbn", "vdd")
    assert rb.device_nodes(RBIAS, "nse1") == ("vbp", "xbias.x1")
    with pytest.raises(MeasError):
        rb.device_nodes(RBIAS, "nx9")
    with pytest.raises(MeasError):
        rb.device_nodes(RBIAS.replace("rbias", "other"), "nm1")
    with pytest.raises(MeasError):
        rb.device_nodes(RBIAS.replace(" vdd vss\n", " vdd\n", 1), "nm1")


def test_dc_ac_body_sweeps_the_supply_and_ends_with_the_done_line():
    body, (lo, hi) = rb.dc_ac_body(RBIAS, 6, 0.38, 0.7, "dc.txt", "ac.txt")
    assert (lo, hi) == (pytest.approx(0.665), pytest.approx(0.735))
    assert "dc vdd 0.665000 0.735000 0.007000" in body
    assert "ac dec 20 1e+03 1e+11" in body
    assert "vdd vdd 0 {vdd} ac 1" in body
    assert "let vds_nm1 = v(xbias.x1) - 0" in body
    assert "xbias iref en vbn vbp vbcp vmid vdd 0 rbias" in body
    # band 6 = 0b0110
    assert "vband0 band0 0 0" in body and "vband1 band1 vdd 0" in body and "vband2 band2 vdd 0" in body
    assert body.rstrip().endswith('echo "deck_done = 1"\n.endc'.rstrip())


def test_the_bench_fails_without_its_inputs(tmp_path):
    # benches/rbias.py writes --header and --netlist into os.environ (SIGNOFF_HEADER, SIGNOFF_NETLIST): each
    # variable is set through monkeypatch first, so that its undo puts back the state from before the test (unset
    # where it was unset), checked after the block; delenv alone records nothing for a variable that is not set
    keys = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    before = {k: os.environ.get(k) for k in keys}
    with pytest.MonkeyPatch.context() as monkeypatch:
        for k in keys:
            monkeypatch.setenv(k, "")
            monkeypatch.delenv(k)
        with pytest.raises(MeasError):
            rb.main([])                                               # no run folder
        with pytest.raises(MeasError):
            rb.main(["--dir", str(tmp_path)])                         # no header or netlist
        h = tmp_path / "h.spice"
        n = tmp_path / "n.spice"
        h.write_text("* header\n")
        n.write_text(RBIAS)
        with pytest.raises(MeasError):                                # no vdd
            rb.main(["--dir", str(tmp_path), "--header", str(h), "--netlist", str(n)])
        with pytest.raises(MeasError):                                # a corner with no lock point
            rb.main(["--dir", str(tmp_path), "--header", str(h), "--netlist", str(n), "--vdd", "0.7",
                     "--corner", "xx_0p70v_25c"])
        with pytest.raises(MeasError):                                # vctl beyond the supply
            rb.main(["--dir", str(tmp_path), "--header", str(h), "--netlist", str(n), "--vdd", "0.7",
                     "--band", "6", "--vctl", "0.9"])
    assert {k: os.environ.get(k) for k in keys} == before
