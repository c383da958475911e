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
