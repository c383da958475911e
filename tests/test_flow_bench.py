"""Tests of the bench flow (benches/flow.py, benches/flow_sta.tcl) on inputs with known answers.

The detailed router's reports and logs are synthetic (tests/cases/flow/, in the router's own formats; the file
README.md there lists them). The sessions' output is synthetic too, written here, for the parser; a few real
OpenROAD sessions time the hand-written gate netlist tests/cases/flow/tiny.v on the kit's libraries, with a known
period and derate. No flow is run. A missing openroad, make or flow installation fails these tests.
"""
import importlib.util
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
BENCH = os.path.join(ROOT, "benches", "flow.py")

spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)
RunError = flow.RunError

PLATFORM_DIR = os.path.join(flow.FLOW_HOME, "platforms", "asap7")
LEFS = [os.path.join(PLATFORM_DIR, "lef", "asap7_tech_1x_201209.lef"),
        os.path.join(PLATFORM_DIR, "lef", "asap7sc7p5t_28_R_1x_220121a.lef")]
# the flow's own example design on asap7: its config is a design config that the Makefile expands as patap's
GCD_CONFIG = os.path.join(flow.FLOW_HOME, "designs", "asap7", "gcd", "config.mk")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name), encoding="utf-8") as fh:
        return fh.read()


# ---- the router's violations -----------------------------------------------------------------------------------
def test_drc_report_known_count():
    # three markers: one with a comment line, one with no sources, names with escaped brackets
    assert flow.parse_drc_report(read("drc_3.rpt")) == 3
    assert flow.parse_drc_report(read("drc_empty.rpt")) == 0


@pytest.mark.parametrize("name", ["drc_garbled.rpt", "drc_cut.rpt", "drc_no_srcs.rpt"])
def test_drc_report_garbled_fails(name):
    with pytest.raises(RunError):
        flow.parse_drc_report(read(name))


@pytest.mark.parametrize("text", ["violation type: Short\n\tsrcs: net:a\n\tbbox = (1.0, 1.0) - (2.0, 2.0) on Layer M2\n"
                                  "\n",                                  # a blank line
                                  "violation type: \n\tsrcs:\n\tbbox = (1.0, 1.0) - (2.0, 2.0) on Layer M2\n",
                                  "Number of violations = 0\n"])       # not a report at all
def test_drc_report_stray_lines_fail(text):
    with pytest.raises(RunError):
        flow.parse_drc_report(text)


def test_route_log_last_count():
    # 45, then 7, then 3: the routing's end is the last count, neither the first nor the largest
    assert flow.parse_route_log(read("route_3.log")) == 3
    assert flow.parse_route_log(read("route_0.log")) == 0


@pytest.mark.parametrize("name", ["route_garbled.log", "route_unfinished.log", "route_no_count.log"])
def test_route_log_garbled_fails(name):
    with pytest.raises(RunError):
        flow.parse_route_log(read(name))


def test_drc_violations_report_and_log_agree():
    assert flow.drc_violations(case("drc_3.rpt"), case("route_3.log")) == 3
    assert flow.drc_violations(case("drc_empty.rpt"), case("route_0.log")) == 0


@pytest.mark.parametrize("report,log", [("drc_3.rpt", "route_0.log"), ("drc_empty.rpt", "route_3.log")])
def test_drc_violations_disagreement_fails(report, log):
    with pytest.raises(RunError, match="lists"):
        flow.drc_violations(case(report), case(log))


def test_drc_violations_missing_file_fails(tmp_path):
    with pytest.raises(RunError):
        flow.drc_violations(str(tmp_path / "5_route_drc.rpt"), case("route_0.log"))
    with pytest.raises(RunError):
        flow.drc_violations(case("drc_empty.rpt"), str(tmp_path / "5_2_route.log"))


# ---- each corner's libraries -----------------------------------------------------------------------------------
def test_make_print_parse(tmp_path):
    a, b = tmp_path / "a.lib", tmp_path / "b.lib.gz"
    a.write_text("")
    b.write_text("")
    text = f"something else\nWC_NLDM_LIB_FILES: {a} {b}\nBC_NLDM_LIB_FILES: {b}\n"
    assert flow.parse_make_print(text, "WC_NLDM_LIB_FILES") == [str(a), str(b)]
    with pytest.raises(RunError):                        # no line of the variable
        flow.parse_make_print(text, "TC_NLDM_LIB_FILES")
    with pytest.raises(RunError):                        # two lines of it
        flow.parse_make_print(text + f"BC_NLDM_LIB_FILES: {a}\n", "BC_NLDM_LIB_FILES")
    with pytest.raises(RunError):                        # empty
        flow.parse_make_print("WC_NLDM_LIB_FILES: \n", "WC_NLDM_LIB_FILES")
    with pytest.raises(RunError):                        # a file that is not there
        flow.parse_make_print(f"WC_NLDM_LIB_FILES: {a} {tmp_path / 'nokit.lib'}\n", "WC_NLDM_LIB_FILES")


def test_corner_libs_from_the_flow(tmp_path):
    # the platform's lists as the flow expands them: slow = the SS libraries, fast = the FF ones, five each
    libs = flow.corner_libs(GCD_CONFIG, str(tmp_path / "print"))
    assert len(libs["slow"]) == 5 and len(libs["fast"]) == 5
    assert all("_SS_" in os.path.basename(f) for f in libs["slow"])
    assert all("_FF_" in os.path.basename(f) for f in libs["fast"])
    assert os.listdir(tmp_path / "print") == []          # nothing written by the print


def test_corner_libs_missing_config_fails(tmp_path):
    with pytest.raises(RunError):
        flow.corner_libs(str(tmp_path / "config.mk"), str(tmp_path / "print"))


# ---- a session's output ----------------------------------------------------------------------------------------
UNIT = 1e-12


def sta_lines(period_ps=1666.7, setup_ps=123.4, hold_ps=45.6, late=(110.0, 100.0), early=(45.0, 50.0), cells=512,
              area=78.25):
    def t(ps):
        return f"{ps * UNIT / 1e-9:.6f} {ps} {ps * UNIT:.9e}"
    return ["OpenROAD 26Q2", "[INFO ORD-0030] Using 1 thread(s).", f"flow_sta time_unit_s {UNIT:.9e}",
            f"flow_sta period_ns {t(period_ps)}", f"flow_sta setup_slack_ns {t(setup_ps)}",
            f"flow_sta hold_slack_ns {t(hold_ps)}", f"flow_sta derate_late {late[0]} {late[1]}",
            f"flow_sta derate_early {early[0]} {early[1]}",
            "# flow_sta: not counted: 54 cells of class CORE_WELLTAP, 1.5746 um^2",
            f"flow_sta cells {cells}", f"flow_sta area_um2 {area}", "flow_sta done 1"]


def sta_text(**kw):
    return "\n".join(sta_lines(**kw)) + "\n"


def test_sta_output_known_answer():
    s = flow.parse_sta_output(sta_text())
    assert s["period_ns"] == pytest.approx(1.6667, abs=1e-9)
    assert s["setup_slack_ns"] == pytest.approx(0.1234, abs=1e-9)
    assert s["hold_slack_ns"] == pytest.approx(0.0456, abs=1e-9)
    assert s["derate_late"] == (110.0, 100.0) and s["derate_early"] == (45.0, 50.0)
    assert s["cells"] == 512 and s["area_um2"] == 78.25
    assert s["comments"] == ["not counted: 54 cells of class CORE_WELLTAP, 1.5746 um^2"]


def test_sta_output_negative_slack():
    s = flow.parse_sta_output(sta_text(setup_ps=-785.6, hold_ps=-11.5))
    assert s["setup_slack_ns"] == pytest.approx(-0.7856) and s["hold_slack_ns"] == pytest.approx(-0.0115)


@pytest.mark.parametrize("tag", list(flow.STA_LINES))
def test_sta_output_missing_figure_fails(tag):
    lines = [line for line in sta_lines() if not line.startswith(f"flow_sta {tag} ")]
    with pytest.raises(RunError):
        flow.parse_sta_output("\n".join(lines))


@pytest.mark.parametrize("tag", [t for t in flow.STA_LINES if t != "done"])
def test_sta_output_repeated_figure_fails(tag):
    lines = sta_lines()
    line = next(x for x in lines if x.startswith(f"flow_sta {tag} "))
    lines.insert(lines.index(line), line)
    with pytest.raises(RunError, match="twice"):
        flow.parse_sta_output("\n".join(lines))


@pytest.mark.parametrize("old,new", [("flow_sta cells 512", "flow_sta cells many"),
                                     ("flow_sta area_um2 78.25", "flow_sta area_um2 nan"),
                                     ("flow_sta derate_late 110.0 100.0", "flow_sta derate_late 110.0 inf"),
                                     ("flow_sta derate_late 110.0 100.0", "flow_sta derate_late 110.0"),
                                     ("flow_sta cells 512", "flow_sta cells 512.5"),
                                     ("flow_sta cells 512", "flow_sta cells 0"),
                                     ("flow_sta derate_early 45.0 50.0", "flow_sta derate_early 45.0 0"),
                                     ("flow_sta done 1", "flow_sta done 0"),
                                     ("flow_sta done 1", "flow_sta wns 1"),
                                     ("flow_sta time_unit_s 1.000000000e-12", "flow_sta time_unit_s 1"),
                                     ("flow_sta time_unit_s 1.000000000e-12", "flow_sta time_unit_s ps")])
def test_sta_output_garbled_fails(old, new):
    text = sta_text()
    assert old in text
    with pytest.raises(RunError):
        flow.parse_sta_output(text.replace(old, new))


def test_sta_output_error_or_cut_short_fails():
    lines = sta_lines()
    with pytest.raises(RunError, match="error"):
        flow.parse_sta_output("\n".join(lines[:4] + ["[ERROR STA-2204] get_property NULL is not an object."]
                                        + lines[4:]))
    with pytest.raises(RunError, match="error"):
        flow.parse_sta_output("\n".join(lines[:5] + ["Error: flow_sta.tcl, 128 flow_sta: clock clk_div is ideal"]))
    lines.append("flow_sta cells 3")                    # a tagged line after the end
    with pytest.raises(RunError):
        flow.parse_sta_output("\n".join(lines))


@pytest.mark.parametrize("tag", list(flow.TIME_LINES))
def test_sta_output_ps_as_ns_fails(tag):
    # the time in ps printed where ns belongs: a factor of 1000 that must not pass, against either other form
    lines = sta_lines()
    i = next(k for k, x in enumerate(lines) if x.startswith(f"flow_sta {tag} "))
    ns, ui, si = lines[i].split()[2:]
    for bad in (f"flow_sta {tag} {ui} {ui} {si}", f"flow_sta {tag} {float(ns) * 1000:.6f} {ui} {si}",
                f"flow_sta {tag} {ns} {ui} {float(si) * 1000:.9e}", f"flow_sta {tag} {ns} {float(ui) / 1000} {si}"):
        worse = list(lines)
        worse[i] = bad
        with pytest.raises(RunError):
            flow.parse_sta_output("\n".join(worse))


def test_sta_output_unit_read_not_assumed():
    # libraries in ns: the same figures come out, converted by the unit the session printed
    text = sta_text().replace(f"time_unit_s {UNIT:.9e}", "time_unit_s 1.000000000e-09")
    text = re.sub(r"^(flow_sta \w+_ns) (\S+) (\S+) (\S+)$",
                  lambda m: f"{m.group(1)} {m.group(2)} {m.group(2)} {m.group(4)}", text, flags=re.M)
    s = flow.parse_sta_output(text)
    assert s["period_ns"] == pytest.approx(1.6667) and s["time_unit_s"] == 1e-9


# ---- the derate and the worst-of picks -------------------------------------------------------------------------
def test_derate_known_answers():
    assert flow.derate_pct((110.0, 100.0), (90.0, 100.0)) == pytest.approx(10.0)
    assert flow.derate_pct((100.0, 100.0), (100.0, 100.0)) == 0.0
    # unequal late and early derates, in both orders: the smaller counts
    assert flow.derate_pct((110.0, 100.0), (95.0, 100.0)) == pytest.approx(5.0)
    assert flow.derate_pct((105.0, 100.0), (90.0, 100.0)) == pytest.approx(5.0)
    # the late and early paths swapped (the late one faster than without derate): negative, not 10
    assert flow.derate_pct((90.0, 100.0), (110.0, 100.0)) == pytest.approx(-10.0)


def session(**kw):
    return flow.parse_sta_output(sta_text(**kw))


def test_combine_corners_in_place():
    slow = session(setup_ps=-12.0, hold_ps=30.0)
    fast = session(setup_ps=400.0, hold_ps=4.0)
    f = flow.combine(3, {"slow": slow, "fast": fast})
    assert f["setup_slack_slow_ns"] == pytest.approx(-0.012) and f["hold_slack_slow_ns"] == pytest.approx(0.030)
    assert f["setup_slack_fast_ns"] == pytest.approx(0.400) and f["hold_slack_fast_ns"] == pytest.approx(0.004)
    assert f["drc_violations"] == 3 and f["cells"] == 512 and f["period_ns"] == pytest.approx(1.6667)


@pytest.mark.parametrize("slow_late,fast_late", [((110.0, 100.0), (105.0, 100.0)), ((105.0, 100.0), (110.0, 100.0))])
def test_combine_derate_smaller_corner_both_orders(slow_late, fast_late):
    early = (90.0, 100.0)
    f = flow.combine(0, {"slow": session(late=slow_late, early=early), "fast": session(late=fast_late, early=early)})
    assert f["derate_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("kw", [{"period_ps": 1600.0}, {"cells": 511}, {"area": 70.0}])
def test_combine_disagreeing_sessions_fail(kw):
    with pytest.raises(RunError):
        flow.combine(0, {"slow": session(), "fast": session(**kw)})


def test_format_figures_each_once():
    f = flow.combine(0, {"slow": session(), "fast": session()})
    lines = flow.format_figures(f)
    assert [line.split(" = ")[0] for line in lines] == list(flow.FIGURES)
    assert "derate_pct = 10.000" in lines and "period_ns = 1.6667" in lines and "cells = 512" in lines
    del f["cells"]
    with pytest.raises(RunError):
        flow.format_figures(f)


# ---- the bench as a command ------------------------------------------------------------------------------------
def fake_work(tmp_path, report="drc_3.rpt", log="route_3.log", design="tiny"):
    work = tmp_path / "work"
    files = flow.flow_files(str(work), design)
    for key, path in files.items():
        os.makedirs(os.path.dirname(path), exist_ok=True)
        src = {"drc": case(report), "route_log": case(log)}.get(key)
        if src:
            shutil.copy(src, path)
        else:
            open(path, "w").close()
    return work


def run_bench(tmp_path, monkeypatch, capsys, work, **sessions):
    """main --from WORK with the sessions and the library lists stood in for (their own tests are above and
    below): the figures it prints."""
    monkeypatch.setattr(flow, "corner_libs", lambda config, scratch: {"slow": ["s.lib"], "fast": ["f.lib"]})
    outs = {"s.lib": sessions.get("slow", sta_text()), "f.lib": sessions.get("fast", sta_text())}
    monkeypatch.setattr(flow, "run_sta", lambda libs, *a, **k: flow.parse_sta_output(outs[libs[0]]))
    config = tmp_path / "config.mk"
    config.write_text("")
    flow.main(["--from", str(work), "--out", str(tmp_path / "out"), "--design", "tiny", "--config", str(config)])
    return capsys.readouterr().out


def figure_lines(text):
    return [line for line in text.splitlines() if " = " in line and not line.startswith("#")]


def test_main_prints_each_figure_once(tmp_path, monkeypatch, capsys):
    out = run_bench(tmp_path, monkeypatch, capsys, fake_work(tmp_path),
                    fast=sta_text(setup_ps=300.0, late=(105.0, 100.0), early=(95.0, 100.0)))
    figs = dict(line.split(" = ") for line in figure_lines(out))
    assert sorted(figs) == sorted(flow.FIGURES) and len(figure_lines(out)) == len(flow.FIGURES)
    assert figs["drc_violations"] == "3" and figs["derate_pct"] == "5.000"
    assert figs["setup_slack_slow_ns"] == "0.1234" and figs["setup_slack_fast_ns"] == "0.3000"


def test_main_failure_prints_no_figure(tmp_path, monkeypatch, capsys):
    with pytest.raises(RunError):                       # the report and the log disagree
        run_bench(tmp_path, monkeypatch, capsys, fake_work(tmp_path, log="route_0.log"))
    assert figure_lines(capsys.readouterr().out) == []
    work = fake_work(tmp_path)
    os.remove(flow.flow_files(str(work), "tiny")["spef"])
    with pytest.raises(RunError, match="6_final.spef"):
        run_bench(tmp_path, monkeypatch, capsys, work)
    assert figure_lines(capsys.readouterr().out) == []
    with pytest.raises(RunError):                       # a session cut short
        run_bench(tmp_path, monkeypatch, capsys, fake_work(tmp_path), fast=sta_text().replace("flow_sta done 1", ""))
    assert figure_lines(capsys.readouterr().out) == []


def test_flow_run_that_stops_fails(tmp_path, monkeypatch, capsys):
    # a flow script that stops (exit 3) fails the bench; one that leaves no routed block fails it too
    stop = tmp_path / "stop.sh"
    stop.write_text("echo routing failed\nexit 3\n")
    monkeypatch.setattr(flow, "RUN_SH", str(stop))
    with pytest.raises(RunError, match="exit 3"):
        flow.main(["--work", str(tmp_path / "w"), "--out", str(tmp_path / "o")])
    with open(tmp_path / "o" / "flow_run.log") as fh:
        assert "routing failed" in fh.read()
    empty = tmp_path / "empty.sh"
    empty.write_text('test -n "$1" && mkdir -p "$1"\n')
    monkeypatch.setattr(flow, "RUN_SH", str(empty))
    with pytest.raises(RunError, match="6_final.odb"):
        flow.main(["--work", str(tmp_path / "w2"), "--out", str(tmp_path / "o")])
    monkeypatch.setattr(flow, "RUN_SH", str(tmp_path / "nothere.sh"))
    with pytest.raises(RunError, match="nothere.sh"):
        flow.main(["--work", str(tmp_path / "w3"), "--out", str(tmp_path / "o")])
    assert figure_lines(capsys.readouterr().out) == []


def test_command_fails_without_figures(tmp_path):
    # the script as signoff runs it: a run that isn't there exits non-zero, with no figure on its output
    r = subprocess.run([sys.executable, BENCH, "--from", str(tmp_path / "nothere"), "--out", str(tmp_path / "o")],
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and figure_lines(r.stdout) == [] and "no flow run" in r.stderr


# ---- real sessions on a hand-written netlist -------------------------------------------------------------------
@pytest.fixture(scope="module")
def libs(tmp_path_factory):
    return flow.corner_libs(GCD_CONFIG, str(tmp_path_factory.mktemp("print")))


def few(libs):
    """Of a corner's libraries the two that hold tiny.v's cells (inverters and buffers, flip-flops): the sessions
    that need no more read only these, which is quicker (the bench itself reads them all)."""
    picked = [f for f in libs if "_INVBUF_" in os.path.basename(f) or "_SEQ_" in os.path.basename(f)]
    assert len(picked) == 2, libs
    return picked


def tiny(libs, folder, sdc="tiny.sdc", corner="slow", all_libs=False, **kw):
    args = dict(verilog=case("tiny.v"), lefs=LEFS, top="tiny")
    args.update(kw)
    return flow.run_sta(libs[corner] if all_libs else few(libs[corner]), case(sdc), flow.CLOCK,
                        os.path.join(str(folder), f"sta_{corner}.log"), **args)


@pytest.fixture(scope="module")
def sessions(libs, tmp_path_factory):
    """The three sessions that the known answers read, run once: slow with no derate (on all the corner's
    libraries, as the bench reads them) and with 10 %, fast."""
    return {"plain": tiny(libs, tmp_path_factory.mktemp("plain"), all_libs=True),
            "derate10": tiny(libs, tmp_path_factory.mktemp("derate10"), sdc="tiny_derate10.sdc"),
            "fast": tiny(libs, tmp_path_factory.mktemp("fast"), corner="fast")}


def lef_area(masters):
    """The cells' area from the cell LEF's SIZE lines, um^2: the known answer for area_um2."""
    with open(LEFS[1], encoding="utf-8") as fh:
        text = fh.read()
    total = 0.0
    for m in masters:
        block = re.search(rf"^MACRO {m}\n(.*?)^END {m}$", text, re.S | re.M).group(1)
        w, h = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", block).groups()
        total += float(w) * float(h)
    return total


def test_openroad_is_there():
    assert shutil.which("openroad"), "openroad is not on PATH: the bench cannot run"


def test_session_known_period_no_derate(sessions):
    s = sessions["plain"]
    assert s["period_ns"] == pytest.approx(1.0, abs=1e-6)           # 1000 ps in the SDC
    assert flow.derate_pct(s["derate_late"], s["derate_early"]) == pytest.approx(0.0, abs=1e-3)
    assert s["cells"] == 7
    assert s["area_um2"] == pytest.approx(lef_area(["DFFHQNx1_ASAP7_75t_R"] * 2 + ["INVx1_ASAP7_75t_R"] * 4
                                                   + ["BUFx2_ASAP7_75t_R"]), rel=1e-6)
    # a few inverters in 1 ns: the setup slack is most of the period, in ns (in ps it would be hundreds)
    assert 0.3 < s["setup_slack_ns"] < 1.0 and 0.0 < s["hold_slack_ns"] < 0.3


def test_session_known_derate(sessions):
    plain, s = sessions["plain"], sessions["derate10"]
    assert flow.derate_pct(s["derate_late"], s["derate_early"]) == pytest.approx(10.0, abs=0.1)
    # late x1.10 and early x0.90 each, not swapped
    assert s["derate_late"][0] / s["derate_late"][1] == pytest.approx(1.10, abs=1e-3)
    assert s["derate_early"][0] / s["derate_early"][1] == pytest.approx(0.90, abs=1e-3)
    # the derate costs slack on both checks
    assert s["setup_slack_ns"] < plain["setup_slack_ns"] and s["hold_slack_ns"] < plain["hold_slack_ns"]


def test_session_corners_in_order(sessions):
    f = flow.combine(0, {"slow": sessions["plain"], "fast": sessions["fast"]})
    # the slow libraries leave less setup slack than the fast ones
    assert f["setup_slack_slow_ns"] < f["setup_slack_fast_ns"]
    assert f["derate_pct"] == pytest.approx(0.0, abs=1e-3)


# tiny.v's nets: (driver, loads), in SPEF's names (*P for a port)
TINY_NETS = {"clk": ("*P clk I", ["r1:CLK", "r2:CLK"]), "d": ("*P d I", ["u_in:A"]), "d_n": ("u_in:Y", ["r1:D"]),
             "q1": ("r1:QN", ["u1:A"]), "n1": ("u1:Y", ["u2:A"]), "n2": ("u2:Y", ["u3:A"]),
             "n3": ("u3:Y", ["r2:D"]), "q2": ("r2:QN", ["u_out:A"]), "q": ("u_out:Y", ["*P q O"])}


def tiny_spef(path, drop=()):
    """Parasitics for tiny.v: each net a 0.5 kohm resistor from its driver to each load and 0.2 fF at each node,
    less the nets in DROP."""
    out = ["// parasitics of tests/cases/flow/tiny.v, written by tests/test_flow_bench.py (tiny_spef)",
           '*SPEF "IEEE 1481-1998"', '*DESIGN "tiny"', '*DATE "none"', '*VENDOR "patap"', '*PROGRAM "tiny_spef"',
           '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
           "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 KOHM", "*L_UNIT 1 HENRY", "", "*PORTS", "clk I", "d I", "q O",
           ""]
    for name, (drv, loads) in TINY_NETS.items():
        if name in drop:
            continue
        nodes = [x.split()[1] if x.startswith("*P") else x for x in [drv] + loads]
        out += [f"*D_NET {name} {0.2 * len(nodes):.4f}", "*CONN", drv if drv.startswith("*P") else f"*I {drv} O"]
        out += [x if x.startswith("*P") else f"*I {x} I" for x in loads]
        out += ["*CAP"] + [f"{i + 1} {n} 0.2000" for i, n in enumerate(nodes)]
        out += ["*RES"] + [f"{i} {nodes[0]} {n} 0.5000" for i, n in enumerate(nodes[1:], 1)] + ["*END", ""]
    with open(path, "w", encoding="utf-8") as fh:
        fh.write("\n".join(out))
    return str(path)


@pytest.fixture(scope="module")
def tiny_odb(tmp_path_factory):
    """tiny.v as a database (no placement), written by an OpenROAD session of its own."""
    d = tmp_path_factory.mktemp("odb")
    tcl = d / "write_db.tcl"
    tcl.write_text("".join(f"read_lef {{{f}}}\n" for f in LEFS) + f"read_verilog {{{case('tiny.v')}}}\n"
                   f"link_design tiny\nwrite_db {{{d / 'tiny.odb'}}}\n")
    r = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(tcl)], capture_output=True, text=True,
                       timeout=300)
    assert r.returncode == 0 and (d / "tiny.odb").is_file(), r.stdout + r.stderr
    return str(d / "tiny.odb")


def test_session_on_a_database_with_parasitics(libs, tiny_odb, sessions, tmp_path):
    s = flow.run_sta(few(libs["slow"]), case("tiny.sdc"), flow.CLOCK, str(tmp_path / "s.log"), odb=tiny_odb,
                     spef=tiny_spef(tmp_path / "tiny.spef"))
    assert s["period_ns"] == pytest.approx(1.0, abs=1e-6) and s["cells"] == 7
    assert flow.derate_pct(s["derate_late"], s["derate_early"]) == pytest.approx(0.0, abs=1e-3)
    # the wires' delay costs setup slack against the same cells with no wires
    assert s["setup_slack_ns"] < sessions["plain"]["setup_slack_ns"]


@pytest.mark.parametrize("net", ["n2", "d"])                 # a cell's output, an input port's net
def test_session_net_without_parasitics_fails(libs, tiny_odb, tmp_path, net):
    with pytest.raises(RunError, match="no parasitics"):
        flow.run_sta(few(libs["slow"]), case("tiny.sdc"), flow.CLOCK, str(tmp_path / "s.log"), odb=tiny_odb,
                     spef=tiny_spef(tmp_path / "tiny.spef", drop=(net,)))


@pytest.mark.parametrize("bad,reason", [("lib", "no Liberty file"), ("sdc", "no SDC file"), ("ideal", "is ideal"),
                                        ("odb", "no database"), ("spef", "no parasitics file"),
                                        ("clock", "no clock nokit_clk")])
def test_session_missing_input_fails(libs, tmp_path, bad, reason):
    with pytest.raises(RunError, match=reason):
        if bad == "lib":
            flow.run_sta(libs["slow"] + [str(tmp_path / "nokit.lib")], case("tiny.sdc"), flow.CLOCK,
                         str(tmp_path / "s.log"), verilog=case("tiny.v"), lefs=LEFS, top="tiny")
        elif bad == "sdc":
            tiny(libs, tmp_path, sdc="nothere.sdc")
        elif bad == "ideal":                            # the clock left ideal
            tiny(libs, tmp_path, sdc="tiny_ideal.sdc")
        elif bad == "odb":
            flow.run_sta(libs["slow"], case("tiny.sdc"), flow.CLOCK, str(tmp_path / "s.log"),
                         odb=str(tmp_path / "6_final.odb"), spef=str(tmp_path / "6_final.spef"))
        elif bad == "spef":
            tiny(libs, tmp_path, spef=str(tmp_path / "6_final.spef"))
        else:
            flow.run_sta(few(libs["slow"]), case("tiny.sdc"), "nokit_clk", str(tmp_path / "s.log"),
                         verilog=case("tiny.v"), lefs=LEFS, top="tiny")
