"""tools/pump_mc.py (the pump-variant exploration tool) and tools/pump_variants.py: the zero crossing, the offsets'
draw, the netlist reading and the variants' netlists; no simulation."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import pump_mc  # noqa: E402
import pump_variants  # noqa: E402

PS = 1e-12


def test_zero_crossing_known_answer_in_both_orders():
    # charge 2 fC/ps x (s - 1.5 ps): zero at +1.5 ps, gain 2e-3 C/s; the same whichever shift comes first
    q = lambda s: 2e-15 / PS * (s - 1.5 * PS)  # noqa: E731
    for shifts in ((-5 * PS, 5 * PS), (5 * PS, -5 * PS)):
        off, g = pump_mc.zero_crossing(shifts, [q(s) for s in shifts])
        assert off == pytest.approx(1.5 * PS, rel=1e-9) and g == pytest.approx(2e-3, rel=1e-9)


def test_zero_crossing_refuses_a_falling_charge_and_equal_shifts():
    with pytest.raises(pump_mc.McError, match="does not rise"):
        pump_mc.zero_crossing((-5 * PS, 5 * PS), [1e-15, -1e-15])
    with pytest.raises(pump_mc.McError, match="equal"):
        pump_mc.zero_crossing((5 * PS, 5 * PS), [0.0, 1e-15])


def test_offsets_on_every_transistor_line_with_the_sigma():
    text = "\n".join(["* c", "N1 a b c d nmos_rvt nfin=1", "Cw1 a 0 1f"] + [f"N{k} a b c d pmos_rvt nfin=1"
                                                                          for k in range(2, 2001)])
    out, applied = pump_mc.with_offsets(text, np.random.default_rng(7), use=True)
    assert len(applied) == 2000 and out.count("delvtrand=") == 2000 and "Cw1 a 0 1f\n" in out
    assert np.std(applied) == pytest.approx(0.015, rel=0.05) and abs(np.mean(applied)) < 0.002
    out2, applied2 = pump_mc.with_offsets(text, np.random.default_rng(7), use=False)
    assert applied2 == [] and "delvtrand" not in out2


def test_a_selection_keeps_the_full_draw():
    texts = {"pfd": "N1 a b c d n\nN2 a b c d n\n", "cp": "N3 a b c d n\n", "rbias": "N4 a b c d n\n"}
    full, n_full = pump_mc.seed_cells(texts, 5, set(pump_mc.BLOCKS))
    part, n_part = pump_mc.seed_cells(texts, 5, {"cp"})
    nominal, n_nom = pump_mc.seed_cells(texts, 0, set(pump_mc.BLOCKS))
    cp_line = [ln for ln in full.splitlines() if ln.startswith("N3")][0]
    assert cp_line in part.splitlines() and n_full == 4 and n_part == 1 and n_nom == 0
    assert "delvtrand" not in nominal


def test_subckt_reads_one_cell_and_fails_without_it():
    text = "* x\n.subckt other a\nN9 a a a a n\n.ends\n.subckt cp up dn\n* comment\nN1 up dn 0 0 n\n.ends\n"
    got = pump_mc.subckt(text, "cp")
    assert got.startswith(".subckt cp") and "N1 up dn" in got and "N9" not in got and "comment" not in got
    with pytest.raises(pump_mc.McError):
        pump_mc.subckt(text, "pfd")


def test_main_fails_on_a_missing_file_and_a_bad_corner(tmp_path, capsys):
    assert pump_mc.main(["--pump", str(tmp_path / "none.spice"), "--kit-cells", str(tmp_path / "none")]) == 1
    good = tmp_path / "cp.spice"
    good.write_text(pump_variants.build(pump_variants.ATTEMPTS[1]))
    kit = tmp_path / "kit.spice"
    kit.write_text("* kit\n")
    assert pump_mc.main(["--pump", str(good), "--kit-cells", str(kit), "--corner", "nokit_corner"]) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err
    assert pump_mc.main(["--pump", str(good), "--kit-cells", str(kit), "--blocks", "cp,line"]) == 1


@pytest.mark.parametrize("n", sorted(pump_variants.ATTEMPTS))
def test_variants_have_the_pump_ports_and_junctions(n):
    text = pump_variants.build(pump_variants.ATTEMPTS[n])
    first = text.splitlines()[0].split()
    assert first[:2] == [".subckt", "cp"] and first[2:] == "up upb dn dnb en icp0 icp1 icp2 icp3 vbcp vctl vdd vss".split()
    devs = [ln for ln in text.splitlines() if ln.startswith("N")]
    assert devs and all("asej=" in ln and "pdej=" in ln for ln in devs)
    parked = "Cd dum vss" in text or ("Cd dz vss" in text and "N123 dum vdd dz" in text)   # dz: a zero's node
    assert parked and text.rstrip().endswith(".ends")
    assert (("Vrh vhn" in text) == (n == 1)) and (("Nr2 vhn vhn" in text) == (n == 3))


def test_each_kind_keeps_its_device_names_and_wire_loads():
    rails, chop, rob = (pump_variants.build(pump_variants.ATTEMPTS[n]) for n in (2, 5, 17))
    assert "\nNc0a eb0 icp0 eb0_x" in rails and "\nNc0a eb0 icp0 eb0_x" in chop and "\nN3 eb0 icp0 eb0_x" in rob
    assert "\nNl3p xp gp3 vdd" in rails and "\nNl3p px gp3 vdd" in chop and "\nN75 px gp3 vdd" in rob
    assert "\nN76n gs1 up vss" in chop and "\nN77 gs1 up vdd" in rob and "\nN77 gs1 up vdd vdd pmos_lvt" in rails
    assert "\nN144 nty vbn vss vss nmos_rvt nfin=4 l=42n" in chop and "\nN144 nty vbn vss vss nmos_rvt nfin=3 l=42n" in rob
    assert "N134 c1 dum vss" in chop and "N134 c1 vctl vss" in rob
    cw = [[ln for ln in t.splitlines() if ln.startswith("Cw")] for t in (chop, rob)]
    assert all(ln.endswith("{cwire}") for ln in cw[0]) and all(ln.endswith("{cwire} m=1") for ln in cw[1])


def test_kit_buffer_takes_the_buffer_and_its_parts_only():
    text = ("* cells\n.subckt cp a b\nN1 a b 0 0 n\n.ends\n.subckt PM_BUFx4_ASAP7_75t_R%A vss 1 2\nc1 1 vss 1f\n.ends\n"
            ".subckt BUFx4_ASAP7_75t_R VSS VDD A Y\nx1 VSS A Y PM_BUFx4_ASAP7_75t_R%A\n.ends\n"
            ".subckt PM_BUFx2_ASAP7_75t_R%A vss 1\n.ends\n")
    got = pump_mc.kit_buffer(text)
    assert "PM_BUFx4_ASAP7_75t_R%A" in got and ".subckt BUFx4_ASAP7_75t_R" in got and got.count(".ends") == 2
    assert ".subckt cp" not in got and "BUFx2" not in got and "N1 a b" not in got
    with pytest.raises(pump_mc.McError, match="no .subckt BUFx4"):
        pump_mc.kit_buffer(".subckt PM_BUFx4_ASAP7_75t_R%A vss 1\n.ends\n")


def test_chopped_variant_toggles_on_up_and_freeze_holds_it():
    p = dict(pump_variants.ATTEMPTS[5])
    text = pump_variants.build(p)
    assert "Nk1n ckb up vss vss" in text and "Nk3n dnk dn vss vss" in text
    # the input chop: vctl reaches ia while ch is high and ib while chb is; dum the other way round
    assert "Ni1n vctl ch ia vss" in text and "Ni4n vctl chb ib vss" in text and "Ni2n dum ch ib vss" in text
    assert "Nfr" not in text and "vhn" not in text
    p["freeze"] = True
    frozen = pump_variants.build(p)
    assert "Nk1n ckb vss vss vss" in frozen and "Nk1n ckb up" not in frozen
    nets = set(pump_mc.internal_nets(pump_mc.subckt(text, "cp")))
    assert {"dum", "vtr", "px", "ny", "ch", "chb", "q", "vbp", "vbn"} <= nets
    assert not nets & {"vctl", "up", "dn", "vdd", "vss", "en", "vbcp"}


def test_freeze_is_refused_for_an_unchopped_attempt(tmp_path):
    with pytest.raises(SystemExit):
        pump_variants.main(["--attempt", "1", "--freeze", "--out", str(tmp_path / "x.spice")])


def test_deck_sets_start_levels_and_prints_the_alternation():
    corner = ("tt", 0.7, 25.0, 1.0, 1.5e-16)
    text = pump_mc.deck(corner, "* cells", "* kit", 0.38, 8, 0.0, ic={"dum": 0.37, "vtr": 0.36}, state=("dum",),
                        settle=4)
    assert ".ic v(xcp.dum)=0.37 v(xcp.vtr)=0.36" in text and 'echo "st_dum = $&st"' in text
    # the alternation over the measured cycles: even cycles added, odd ones taken off, over their number
    alt = [ln for ln in text.splitlines() if ln.startswith("let qalt")][0]
    assert pump_mc.MEAS == 8 and alt == "let qalt = (qc0 - qc1 + qc2 - qc3 + qc4 - qc5 + qc6 - qc7) / 8"
    t1 = 2 * pump_mc.EDGE + 20e-12 + 4 * pump_mc.PERIOD
    assert f"from={t1:.6e}" in text


@pytest.mark.parametrize("codes", ["5,x", "5,16", "5,5"])
def test_compliance_refuses_bad_codes_before_any_run(tmp_path, capsys, codes):
    good = tmp_path / "cp.spice"
    good.write_text(pump_variants.build(pump_variants.ATTEMPTS[5]))
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt BUFx4_ASAP7_75t_R VSS VDD A Y\n.ends\n")
    out = tmp_path / "run"
    assert pump_mc.main(["--pump", str(good), "--kit-cells", str(kit), "--compliance", codes, "--out", str(out)]) == 1
    assert "--compliance" in capsys.readouterr().err and not (out / "compliance.sp").exists()


def test_op_table_gives_density_and_gm_over_id_of_each_device():
    # 10 uA in 2 fins with gm 100 uS: 5 uA a fin, gm/Id 10 /V; a pmos's negative current counts by its magnitude
    out = "op_N30_ids = 1e-05\nop_N30_gm = 1e-04\nop_N31_ids = -2e-06\nop_N31_gm = 4e-05\ndeck_done = 1\n"
    rows = pump_mc.op_table(out, {"N31": 4, "N30": 2})
    assert [r[0] for r in rows] == ["N31", "N30"]
    d, nf, i, ipf, gmid = rows[1]
    assert (nf, i, ipf, gmid) == (2, pytest.approx(1e-5), pytest.approx(5e-6), pytest.approx(10.0))
    assert rows[0][2:] == (pytest.approx(2e-6), pytest.approx(0.5e-6), pytest.approx(20.0))


def test_op_table_fails_on_a_missing_figure_or_an_unfinished_run():
    with pytest.raises(pump_mc.McError, match="no operating point figure for N31"):
        pump_mc.op_table("op_N30_ids = 1e-05\nop_N30_gm = 1e-04\nop_N31_ids = 1e-06\ndeck_done = 1\n",
                         {"N30": 2, "N31": 4})
    with pytest.raises(pump_mc.McError, match="did not finish"):
        pump_mc.op_table("op_N30_ids = 1e-05\nop_N30_gm = 1e-04\n", {"N30": 2})


def test_op_deck_parks_the_pump_and_prints_each_device():
    corner = ("tt", 0.7, 25.0, 1.0, 1.5e-16)
    text = pump_mc.op_deck(corner, "* cells", 0.37, 8, ["N30", "N42"])
    assert "vupb upb 0 {vdd}" in text and "vup up 0 0" in text and "vdn dn 0 0" in text
    assert "vi3 icp3 0 {vdd*1}" in text and "vi0 icp0 0 {vdd*0}" in text and "vc vctl 0 0.37" in text
    assert "let v = @n.xcp.n42[gm]" in text and 'echo "op_N30_ids = $&v"' in text


def test_variant_30_has_no_sink_servo_and_a_dense_chain():
    text = pump_variants.build(pump_variants.ATTEMPTS[30])
    assert "N130" not in text and "N145" not in text and "Cc3" not in text and " nd " not in text
    assert "\nN30 vbpf vbcp vss vss nmos_rvt nfin=4 l=42n" in text and "\nN31 vbpf vbpf vdd vdd pmos_rvt nfin=3" in text
    assert "\nN32 vbn vbpf vdd vdd pmos_rvt nfin=2" in text and "\nN34 vbp vbcp vss vss nmos_rvt nfin=3" in text
    assert "\nN42 ny gnb vss vss nmos_rvt nfin=1 l=42n" in text and "\nN74 ny gn3 vss vss nmos_rvt nfin=8" in text
    # attempt 24 keeps its A3 and its chain
    t24 = pump_variants.build(pump_variants.ATTEMPTS[24])
    assert "N130 nrs vbn vss" in t24 and "\nN30 vbpf vbcp vss vss nmos_rvt nfin=2 l=42n" in t24


def test_variant_32_puts_the_sink_legs_on_vbcp():
    text = pump_variants.build(pump_variants.ATTEMPTS[32])
    assert " vbn " not in text and "\nN32 " not in text and "\nN33 " not in text
    assert "\nN36 vbcp en gnb vss" in text and "\nN107 ntx vbcp vss vss nmos_rvt nfin=2" in text
    assert "\nN34 vbp vbcp vss vss nmos_rvt nfin=2 l=42n" in text and "Cw" in text and " vbcp vss {cwire}" not in text


def test_state_nets_refuses_a_net_that_is_not_the_pumps_before_any_run(tmp_path, capsys):
    good = tmp_path / "cp.spice"
    good.write_text(pump_variants.build(pump_variants.ATTEMPTS[31]))
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt BUFx4_ASAP7_75t_R VSS VDD A Y\n.ends\n")
    out = tmp_path / "run"
    args = ["--pump", str(good), "--kit-cells", str(kit), "--out", str(out), "--start-cycles", "10"]
    assert pump_mc.main(args + ["--state-nets", "oa,nokit_net"]) == 1
    assert "nokit_net" in capsys.readouterr().err and not any(out.iterdir())
    assert pump_mc.main(args + ["--state-nets", "vctl"]) == 1   # a port, not a pump net
