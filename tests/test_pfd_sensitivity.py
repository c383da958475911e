"""The arithmetic of benches/pfd_sensitivity.py (widths, linear_sigma) and its deck's text, without the kit."""
import importlib.util
import os

import pytest

from meas.io import MeasError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("pfd_sensitivity", os.path.join(ROOT, "benches", "pfd_sensitivity.py"))
sens = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sens)

PS = 1e-12


def crossings(up_on=10.0, up_off=40.0, dn_on=11.0, dn_off=40.0, split=1.0):
    """Crossing times (s) of a case whose switch gates cross `split` ps either side of each mean."""
    t = {"ref_rise": 0.0, "up_rise": up_on - 5, "up_fall": up_off - 5, "upb_fall": up_on - 5.5,
         "dn_rise": dn_on - 5, "dn_fall": dn_off - 5,
         "gs_up_fall": up_on - split, "gs_upb_rise": up_on + split, "gs_up_rise": up_off + split,
         "gs_upb_fall": up_off - split, "gs_dnb_rise": dn_on - split, "gs_dn_fall": dn_on + split,
         "gs_dnb_fall": dn_off + split, "gs_dn_rise": dn_off - split}
    return {k: v * PS for k, v in t.items()}


def test_widths_take_the_mean_of_both_switch_gates():
    r = sens.widths(crossings())
    assert r["w_up"] == pytest.approx(30 * PS)
    assert r["w_dn"] == pytest.approx(29 * PS)
    assert r["offset"] == pytest.approx(-1 * PS)          # dn narrower: fb must come 1 ps earlier to balance
    assert r["overlap"] == pytest.approx(29 * PS)         # both high from 6 ps to 35 ps
    assert r["clock_to_up"] == pytest.approx(5 * PS)
    assert r["skew_up"] == pytest.approx(-0.5 * PS)


def test_widths_fail_on_a_missing_crossing_or_no_pulse():
    t = crossings()
    del t["gs_dn_rise"]
    with pytest.raises(MeasError):
        sens.widths(t)
    with pytest.raises(MeasError):
        sens.widths(crossings(up_on=40.0, up_off=10.0))


def test_linear_sigma():
    assert sens.linear_sigma([0.3e-12, -0.4e-12]) == pytest.approx(0.5e-12)
    with pytest.raises(MeasError):
        sens.linear_sigma([])
    with pytest.raises(MeasError):
        sens.linear_sigma([float("inf")])


def test_deck_offsets_only_the_named_transistor():
    lines = ["N1 a b vdd vdd pmos_slvt nfin=2 l=21n", "N2 a c vss vss nmos_slvt nfin=2 l=21n", "Cw1 a vss {cwire} m=1"]
    ports = ["ref", "fb", "up", "upb", "dn", "dnb", "vdd", "vss"]
    body = sens.sensitivity_deck(lines, ports, ("N2", 0.015))
    assert "N2 a c vss vss nmos_slvt nfin=2 l=21n delvtrand=1.500000e-02" in body
    assert "N1 a b vdd vdd pmos_slvt nfin=2 l=21n\n" in body
    assert body.count("delvtrand") == 1
    assert "xpfd ref fb up upb dn dnb vdd 0 pfd_t" in body
    assert 'echo "deck_done = 1"' in body


# ---- the pump's split (--pump) ----

NETLIST = """.subckt pfd ref fb up upb dn dnb vdd vss
N1 a ref vss vss nmos_rvt nfin=1 l=21n
.ends
.subckt cp up upb dn dnb en icp0 icp1 icp2 icp3 vbcp vctl vdd vss
N1 enb en vss vss nmos_rvt nfin=1 l=21n
N84 px gs1 vctl vdd pmos_slvt nfin=32 l=21n
Cd dum vss {200e-15*cscale} m=1
.ends
"""


def test_pump_netlist_offsets_one_transistor_of_cp_only():
    out = sens.pump_netlist(NETLIST, "N1", 0.015)
    assert "N1 enb en vss vss nmos_rvt nfin=1 l=21n delvtrand=1.500000e-02" in out
    assert "N1 a ref vss vss nmos_rvt nfin=1 l=21n\n" in out           # the pfd's N1 as it was
    assert out.count("delvtrand") == 1
    with pytest.raises(MeasError):
        sens.pump_netlist(NETLIST, "N99", 0.015)
    with pytest.raises(MeasError):
        sens.pump_netlist(NETLIST, "N84", 0.015, subckt="nokit")
    with pytest.raises(MeasError):
        sens.pump_netlist(NETLIST.replace("l=21n\nCd", "l=21n\n+ m=1\nCd"), "N84", 0.015)
    with pytest.raises(MeasError):
        sens.pump_netlist(sens.pump_netlist(NETLIST, "N84", 0.015), "N84", 0.015)


def test_pump_devices_are_cps_transistors(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(NETLIST)
    assert sens.pump_devices(str(p)) == ["N1", "N84"]
    p.write_text(NETLIST.replace(".subckt cp", ".subckt cq"))
    with pytest.raises(MeasError):
        sens.pump_devices(str(p))


def test_pump_shift_sign_and_size():
    """More charge into vctl at the same phase error: the zero moves to an earlier error (negative shift); 1e-16 C
    more at 80 uA is -1.25 ps."""
    assert sens.pump_shift(3e-18 + 1e-16, 3e-18, 80e-6) == pytest.approx(-1.25e-12)
    assert sens.pump_shift(3e-18 - 1e-16, 3e-18, 80e-6) == pytest.approx(+1.25e-12)
    with pytest.raises(MeasError):
        sens.pump_shift(1e-16, 0.0, -80e-6)
    with pytest.raises(MeasError):
        sens.pump_shift(float("nan"), 0.0, 80e-6)


def test_group_rss_by_group_and_the_rest():
    shifts = {"N1": 0.3e-12, "N2": -0.4e-12, "N3": 1.2e-12, "N4": 0.5e-12}
    every = ["N1", "N2", "N3", "N4", "N5"]
    got = sens.group_rss(shifts, {"legs": ["N1", "N2"], "amp": ["N3", "N5"]}, every)
    assert got == {"legs": pytest.approx(0.5e-12), "amp": pytest.approx(1.2e-12), "other": pytest.approx(0.5e-12)}
    assert "other" not in sens.group_rss(shifts, {"all": ["N1", "N2", "N3", "N4"]}, every)
    assert sens.group_rss({"N1": 1e-12}, {"legs": ["N1"], "amp": ["N3"]}, every) == {"legs": pytest.approx(1e-12)}
    for bad in ({"legs": ["N1"], "amp": ["N1"]}, {"legs": ["N9"]}, {"legs": []}, {"other": ["N1"]}):
        with pytest.raises(MeasError):
            sens.group_rss(shifts, bad, every)


def test_read_groups(tmp_path):
    p = tmp_path / "g.json"
    p.write_text('{"about": "text", "legs": ["N1", "N2"]}')
    assert sens.read_groups(str(p)) == {"legs": ["N1", "N2"]}
    for text in ('["N1"]', '{"legs": "N1"}', '{"a b": ["N1"]}', '{"legs": [1]}', "{"):
        p.write_text(text)
        with pytest.raises(MeasError):
            sens.read_groups(str(p))



def test_the_pump_groups_file_names_every_transistor_of_cells_cp_once():
    """make pump-sensitivity's default groups (benches/pump_groups_cp.json) against the committed cells/cp.spice:
    every group's transistors are the pump's, none in two groups, and every pump transistor in one."""
    groups = sens.read_groups(os.path.join(ROOT, "benches", "pump_groups_cp.json"))
    devices = sens.pump_devices(os.path.join(ROOT, "cells", "cp.spice"))
    named = [d for devs in groups.values() for d in devs]
    assert sorted(named) == sorted(devices)
    shifts = {d: 1e-12 for d in devices}
    assert "other" not in sens.group_rss(shifts, groups, devices)
