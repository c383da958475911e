"""bench servo: the pump's own servo loops (cells/cp's match servo A1 and sink-current servo A3) at the corner.

Run by signoff once a corner (command bench): $SIGNOFF_HEADER, $SIGNOFF_NETLIST (pfd, cp, rbias and the kit's
BUFx4_ASAP7_75t_R) and $SIGNOFF_DIR, as benches/model.py reads them. Every deck goes through meas/spice.py's run_deck
on a copy of the netlist text that this bench writes into the run folder. The pump runs at the 4 GHz lock point of
the loop bench's preset at this corner and wire load (spice/loop_presets.inc, tools/loop_presets.py: its pump code
and lock vctl), vctl held by a source, rbias feeding vbcp.
  1. Loop gain of every servo loop of meas/servo.py's LOOPS (A1 on oa, A3 on ob), one AC deck a loop: the loop
     broken at the gates that its output drives (meas/servo.break_loop: 1 H closing it for DC, 1 F injecting AC),
     the pump parked (up and dn at 0, upb and dnb at vdd: both halves steering into dum), AC 1 MHz .. 20 GHz, 40
     points a decade. Per loop: crossover, phase margin, gain margin and the -180 deg crossing (meas/servo.margins;
     the worst where there are several); with no -180 deg crossing below 20 GHz the margin at 20 GHz, printed as
     a bound (NAME_gm_bound = 1 and a comment line).
  2. The same under the mismatch bench's offsets for every one of its seeds (benches/mismatch.py's SEEDS and
     SIGMA_V): the macro patap_top flattened as the mismatch bench flattens it (meas.mismatch.closed_macro, on this
     run's pfd, cp and rbias with the tree's other committed cells), the draw of draw_offsets for the seed, and the
     offsets of the transistors of xdut.xpfd, xdut.xcp and xdut.xbias written into the copies of those cells. Per
     loop the least margins over the seeds and the seed that sets each.
  3. One transient of the switching pump (ref and fb from PWL sources through 100 ohm into kit buffers, the pfd
     running at 4 GHz at zero phase error, vctl held), 2 ps step, started (uic) from the parked pump's operating
     point (the pfd's and the buffers' nets from 0 V): START cycles, the charge per cycle into vctl pk-pk over the
     last PKPK of them and over the run's last PKPK cycles (a servo's limit cycle shows as a large pk-pk); then
     vctl steps by +10 mV (a 10 ps ramp at the start of a cycle, whose charge, vctl's capacitance's, is left out),
     and AFTER_V cycles later fb's edges step 5 ps late. For each step: the charge per cycle before it, in its
     first cycle and settled (the mean of its last 8 cycles), the cycles until it stays within 10 % of the loop's
     restoring charge for that step, and the largest excursion from the settled value against that charge (the
     servos' extra charge). The phase step's restoring charge is its own settled change (K_PD x 5 ps, K_PD the
     detector and pump's charge per second of error, measured here); the vctl step's is K_PD x K_DL x 10 mV, K_DL
     the line's gain at the lock band and vctl in the preset's parameter set (the model bench's block measurements
     that made the preset, a design input).
Prints (name = number):
  NAME_fc_mhz, NAME_pm_deg, NAME_gm_db, NAME_f180_mhz (0 where none), NAME_gm_bound   per loop, nominal
  NAME_pm_seed_min_deg, NAME_pm_seed, NAME_gm_seed_min_db, NAME_gm_seed, NAME_gm_seed_bound   per loop, the seeds
                                          whose loop has gain
  NAME_nogain_seeds                       per loop, seeds at which its loop gain never reaches 0 dB (the servo at a
                                          rail: no crossover; a comment line names each, its gain margin -max |T|
                                          goes into gm_min_db)
  nogain_seeds                            the count over loops and seeds of those with no loop gain
  NAME_undecided_seeds, undecided_seeds   per loop and in all, seeds whose AC deck or margins could not be read (a
                                          comment line gives each one's error, e.g. a loop gain still above 0 dB at
                                          the sweep's top); they are left out of the least margins, and the row
                                          servo_seeds_decided judges the count (the nominal's failing fails the
                                          bench)
  pm_min_deg, gm_min_db, gm_min_bound     the least over loops, nominal and seeds (the rows servo_phase_margin and
                                          servo_gain_margin); pm_min_deg over the loops with gain
  q_pkpk_parked_fc, q_pkpk_end_fc        the charge per cycle pk-pk over the PKPK cycles before the first step
                                          and over the run's last PKPK cycles (AFTER_P - PKPK cycles after the phase
                                          step), fC: a loop near its margin's edge grows into its limit cycle from the
                                          start's or the steps' kick
  q_pkpk_fc                               the larger of the two (the row servo_parked_charge)
  q_mean_fc                               its mean there
  vstep_* and pstep_*: _q_before_fc, _q_first_fc, _q_final_fc, _change_fc, _settle_cycles, _settle_bound (1: not
  settled within 10 % over its last 8 cycles, _settle_cycles is then the cycles run, a bound), _extra_ratio;
  kpd_ua, kdl_ps_per_v, vstep_q_restore_fc
Cost: 2.3 to 2.9 minutes of one core a corner, 12.1 for the five (`signoff sim signoff/patap.toml servo --corner C`
on the compensated cells/cp, up to three runs at once on a machine shared with other simulations; user time tt
2 m 22 s, ss 0.665 V 100 C 2 m 15 s, ss 0.665 V 0 C 2 m 16 s, ff 0.735 V 0 C 2 m 55 s, ff 0.735 V 100 C 2 m 17 s):
the 42 AC decks 24 to 65 s, the transient (280 cycles at a 2 ps step) about 110 s; its comment lines give each
part's wall seconds.
"""
from __future__ import annotations

import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import servo as sv  # noqa: E402
from meas.io import MeasError, read_waves  # noqa: E402
from meas.mismatch import closed_macro, draw_offsets, parse_subckts  # noqa: E402
from meas.pump import OP_OPTIONS, bench_lines, parked_levels, parked_lines, run_op_tries  # noqa: E402
from meas.spice import DONE_LINE, env_path, run_deck, run_folder  # noqa: E402

PERIOD_S = 250e-12
EDGE_S = 15e-12
T0_S = 150e-12          # the clocks' first rising edge (the first charge window starts half a period before it)
F_START, F_STOP, PTS_DEC = 1e6, 20e9, 40
START = 120              # parked cycles before the first step
PKPK = 32                # the last cycles of those, for q_pkpk_fc
AFTER_V = 80             # cycles after the vctl step (then the phase step)
AFTER_P = 80             # cycles after the phase step
VSTEP_V = 0.010
PSTEP_S = 5e-12
TOL = 0.10               # settle: within 10 % of the restoring charge
TRAN_STEP = "2p"
BUFFER = "BUFx4_ASAP7_75t_R"
CELLS = ("pfd", "cp", "rbias")


def say(msg):
    print(f"# {msg}", flush=True)


def corner_preset(header):
    """The loop bench's preset at this run's corner and wire load (tools/loop_presets.py)."""
    from tools.loop_presets import PresetsError, preset_at_header
    try:
        return preset_at_header(header, corner=os.environ.get("SIGNOFF_CORNER"))
    except PresetsError as exc:
        raise MeasError(f"the loop bench's preset: {exc}") from None


def macro_devices(netlist_text, folder):
    """The macro's transistors in the mismatch bench's draw order: closed_macro on this run's cells and, for the
    cells that the run does not list, the tree's committed netlists (cells/CELL.spice; signoff checks that they
    equal the schematics' netlists)."""
    have = set(parse_subckts(netlist_text))
    extra = []
    for fn in sorted(os.listdir(os.path.join(ROOT, "cells"))):
        if fn.endswith(".spice") and fn[:-6].lower() not in have:
            with open(os.path.join(ROOT, "cells", fn), encoding="utf-8") as fh:
                extra.append(fh.read())
    path = os.path.join(folder, "macro_cells.spice")
    with open(path, "w", encoding="utf-8") as fh:
        fh.write(netlist_text + "\n" + "\n".join(extra))
    _, devices, _ = closed_macro(path, ROOT)
    return devices


def ac_body(code, vctl, net, table, options=OP_OPTIONS):
    return "\n".join([
        *parked_lines(code, vctl, options),
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "op", f"let vop = v(xcp.{net})", 'echo "op_out_v = $&vop"',
        f"ac dec {PTS_DEC} {F_START:g} {F_STOP:g}",
        f"let tg = -v(xcp.{net}) / v(xcp.{net}{sv.BREAK_SUFFIX})",
        "let tre = real(tg)", "let tim = imag(tg)",
        f"wrdata {table} tre tim", DONE_LINE, ".endc"]) + "\n"


def ac_margins(folder, text, code, vctl, name, net, tag):
    """(margins, the output's operating level) of one loop on one netlist text (a deck of its own); margins is
    the NoGain exception where the loop gain never reaches 0 dB."""
    cells = os.path.join(folder, f"cells_{tag}_{name}.spice")
    with open(cells, "w", encoding="utf-8") as fh:
        fh.write(sv.break_loop(text, net))
    table = f"ac_{tag}_{name}.txt"
    path = os.path.join(folder, table)
    if os.path.exists(path):
        os.remove(path)
    vals, _ = run_op_tries(f"ac_{tag}_{name}", lambda opt: ac_body(code, vctl, net, table, opt), folder=folder,
                           netlist=cells, levels=(), need=("op_out_v",), say=say)
    try:
        return sv.margins(*sv.read_ac(path)), vals["op_out_v"]
    except sv.NoGain as exc:
        return exc, vals["op_out_v"]


def start_levels(folder, code, vctl):
    """The parked pump's operating point (the AC decks' circuit, unbroken) as `.ic` lines for the transient
    (meas.pump.parked_levels on this bench's netlist copy): the transient's own operating point, with the pfd and the
    kit buffers in, failed at ff 0.735 V 0 C ('Transient op failed ... trouble with node iref'), with and without
    gmin stepping."""
    return parked_levels(folder, code, vctl, netlist=os.path.join(folder, "cells_tran.spice"), say=say)


def tran_body(code, vctl, wave, ics):
    n = START + AFTER_V + AFTER_P
    ref = sv.pwl_clock(PERIOD_S, n + 1, EDGE_S, "{vdd}", T0_S)
    fb = sv.pwl_clock(PERIOD_S, n + 1, EDGE_S, "{vdd}", T0_S, shift_at=START + AFTER_V, shift=PSTEP_S)
    tv = T0_S + START * PERIOD_S - PERIOD_S / 2
    stop = T0_S + n * PERIOD_S
    return "\n".join([
        *bench_lines(code, vctl),
        sv.pwl_text("vrs", "ref_s", ref), sv.pwl_text("vfs", "fb_s", fb),
        "rrs ref_s ref_r 100", "rfs fb_s fb_r 100",
        f"xbr 0 vddb ref_r ref {BUFFER}", f"xbf 0 vddb fb_r fb {BUFFER}",
        "cw1 ref 0 {cwire}", "cw2 fb 0 {cwire}",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        f"vc vctl 0 pwl(0 {vctl:.6f} {tv:.6e} {vctl:.6f} {tv + 10e-12:.6e} {vctl + VSTEP_V:.6f})",
        *ics,
        ".options method=trap rshunt=1e12",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran {TRAN_STEP} {stop:.6e} 0 {TRAN_STEP} uic",
        "let ivc = i(vc)", f"wrdata {wave} ivc", DONE_LINE, ".endc"]) + "\n"


def transient(folder, text, code, vctl, kdl):
    """The parked transient and the two steps: prints their figures."""
    cells = os.path.join(folder, "cells_tran.spice")
    with open(cells, "w", encoding="utf-8") as fh:
        fh.write(text)
    wave = os.path.join(folder, "tran.txt")
    if os.path.exists(wave):
        os.remove(wave)
    ics = start_levels(folder, code, vctl)
    run_deck("tran", tran_body(code, vctl, "tran.txt", ics), folder=folder, netlist=cells, levels=())
    w = read_waves(wave, ["ivc"])
    # windows centred between reference edges: the pump's pulses (at the edges, plus the buffers' delay) in the middle
    t_from = T0_S - PERIOD_S / 2
    n = START + AFTER_V + AFTER_P
    # the charge into vctl: i(vc) is the current into vc's positive node, so up charge reads positive
    q = sv.cycle_charges(w["time"], w["ivc"], t_from, n, PERIOD_S)
    parked = q[START - PKPK:START]
    end = q[-PKPK:]
    print(f"q_pkpk_parked_fc = {sv.pk_pk(parked) * 1e15:.6f}")
    print(f"q_pkpk_end_fc = {sv.pk_pk(end) * 1e15:.6f}")
    print(f"q_pkpk_fc = {max(sv.pk_pk(parked), sv.pk_pk(end)) * 1e15:.6f}")
    print(f"q_mean_fc = {float(np.mean(parked)) * 1e15:.4f}")
    # the vctl step's own cycle holds the charge of vctl's capacitance through the 10 mV ramp: left out
    vq = q[START + 1:START + AFTER_V]
    pq = q[START + AFTER_V:]
    before_p = vq[-8:]
    final_p = float(np.mean(pq[-8:]))
    change_p = final_p - float(np.mean(before_p))
    if not abs(change_p) > 0:
        raise MeasError("the phase step moved no charge")
    kpd = abs(change_p) / PSTEP_S
    print(f"kpd_ua = {kpd * 1e6:.4f}")
    ps = sv.step_response(before_p, pq, TOL * abs(change_p))
    q_restore = kpd * kdl * VSTEP_V
    print(f"kdl_ps_per_v = {kdl * 1e12:.2f}")
    print(f"vstep_q_restore_fc = {q_restore * 1e15:.4f}")
    vs = sv.step_response(parked[-8:], vq, TOL * q_restore)
    for tag, st, ref in (("vstep", vs, q_restore), ("pstep", ps, abs(change_p))):
        print(f"{tag}_q_before_fc = {st.before * 1e15:.4f}")
        print(f"{tag}_q_first_fc = {st.first * 1e15:.4f}")
        print(f"{tag}_q_final_fc = {st.final * 1e15:.4f}")
        print(f"{tag}_settle_cycles = {st.settle}")
        print(f"{tag}_settle_bound = {int(not st.settled)}")
        if not st.settled:
            say(f"{tag}: still outside {TOL * 100:g} % of the restoring charge over its last 8 cycles: "
                f"{tag}_settle_cycles is the cycles run, a lower bound")
        print(f"{tag}_extra_ratio = {st.excursion / ref:.4f}")
    print(f"pstep_change_fc = {change_p * 1e15:.4f}")
    print(f"vstep_change_fc = {vs.change * 1e15:.4f}")
    return q


def line_gain(preset):
    """K_DL (s/V) at the preset's band and lock vctl, from the parameter set that made the preset."""
    from model.params import Params, ParamsError
    try:
        p = Params.load(os.path.join(ROOT, preset.set_path))
        return p.kdl(preset.band, preset.lock_vctl_v)
    except (ParamsError, OSError, ValueError) as exc:
        raise MeasError(f"K_DL from {preset.set_path}: {exc}") from None


def main():
    try:
        from benches.mismatch import SEEDS, SIGMA_V
        header = env_path("SIGNOFF_HEADER")
        netlist = env_path("SIGNOFF_NETLIST")
        folder = run_folder()
        with open(netlist, encoding="utf-8") as fh:
            text = fh.read()
        subs = parse_subckts(text)
        missing = [c for c in CELLS + (BUFFER,) if c.lower() not in subs]
        if missing:
            raise MeasError(f"the netlist has no subcircuit {', '.join(missing)}: list it in the bench's cells")
        pre = corner_preset(header)
        code, vctl = pre.code, pre.lock_vctl_v
        say(f"servo bench at {os.environ.get('SIGNOFF_CORNER', '?')}: the loop preset's band {pre.band}, pump code "
            f"{code}, lock vctl {vctl:.4f} V held (spice/loop_presets.inc); pump parked for the AC decks")
        loops = sv.loop_nets(text)
        for name, (net, users) in loops.items():
            say(f"loop {name}: output {net}, broken at the gates of {', '.join(users)}")
        t_start = time.time()
        nominal = {}
        for name, (net, _) in loops.items():
            m, vop = ac_margins(folder, text, code, vctl, name, net, "nom")
            if isinstance(m, sv.NoGain):
                raise MeasError(f"servo {name}, nominal: {m} (its output {net} at {vop:.3f} V)")
            nominal[name] = m
            print(f"{name}_fc_mhz = {m.fc_hz / 1e6:.2f}")
            print(f"{name}_pm_deg = {m.pm_deg:.2f}")
            print(f"{name}_gm_db = {m.gm_db:.2f}")
            print(f"{name}_f180_mhz = {0.0 if m.gm_bound else m.f180_hz / 1e6:.2f}")
            print(f"{name}_gm_bound = {int(m.gm_bound)}")
            print(f"{name}_crossings = {m.n_fc}")
            if m.gm_bound:
                say(f"{name}: no -180 deg crossing below {F_STOP / 1e9:g} GHz (phase {m.phase_top_deg:.1f} deg "
                    f"there): {name}_gm_db is the margin at {F_STOP / 1e9:g} GHz, a bound")
        t_nom = time.time() - t_start
        devices = macro_devices(text, folder)
        by_seed = {name: {} for name in loops}
        nogain = {name: {} for name in loops}
        undecided = {name: {} for name in loops}
        t0 = time.time()
        for seed in SEEDS:
            offs = sv.seed_offsets(devices, draw_offsets(seed, len(devices), SIGMA_V))
            stext = sv.with_offsets(text, offs)
            for name, (net, _) in loops.items():
                try:
                    m, vop = ac_margins(folder, stext, code, vctl, name, net, f"s{seed}")
                except MeasError as exc:
                    # a seed whose deck or margins can't be read (e.g. a loop gain still above 0 dB at the
                    # sweep's top): its margins are not known, counted in undecided_seeds, never a pass
                    undecided[name][seed] = str(exc)
                    continue
                if isinstance(m, sv.NoGain):
                    nogain[name][seed] = (m.max_db, vop)
                else:
                    by_seed[name][seed] = m
        t_seeds = time.time() - t0
        say(f"seeds {', '.join(str(s) for s in SEEDS)} (the mismatch bench's, sigma {SIGMA_V * 1e3:g} mV), "
            f"{len(devices)} transistors in the macro's draw")
        print(f"seeds = {len(SEEDS)}")
        pm_all, gm_all = [], []
        for name in loops:
            print(f"{name}_undecided_seeds = {len(undecided[name])}")
            for k, why in undecided[name].items():
                say(f"{name} seed {k}: undecided, its margins not known ({why}); left out of the least margins")
            print(f"{name}_nogain_seeds = {len(nogain[name])}")
            for k, (mx, vop) in nogain[name].items():
                say(f"{name} seed {k}: no loop gain (at most {mx:+.1f} dB; output {loops[name][0]} at {vop:.3f} V, "
                    "the servo at a rail): no crossover, left out of the phase margins; its gain margin "
                    f"{-mx:.1f} dB")
                gm_all.append((-mx, False))
            if not by_seed[name]:
                say(f"{name}: no seed with loop gain and decided margins: no seed figures")
                continue
            (pm, pk), (gm, gk, gb) = sv.worst(by_seed[name])
            print(f"{name}_pm_seed_min_deg = {pm:.2f}")
            print(f"{name}_pm_seed = {pk}")
            print(f"{name}_gm_seed_min_db = {gm:.2f}")
            print(f"{name}_gm_seed = {gk}")
            print(f"{name}_gm_seed_bound = {int(gb)}")
            for k, m in by_seed[name].items():
                say(f"{name} seed {k}: fc {m.fc_hz / 1e6:.1f} MHz, pm {m.pm_deg:.1f} deg, gm {m.gm_db:.1f} dB"
                    + (" (bound)" if m.gm_bound else f" at {m.f180_hz / 1e6:.0f} MHz"))
            pm_all += [(m.pm_deg, name) for m in [nominal[name]] + list(by_seed[name].values())]
            gm_all += [(m.gm_db, m.gm_bound) for m in [nominal[name]] + list(by_seed[name].values())]
        print(f"nogain_seeds = {sum(len(v) for v in nogain.values())}")
        print(f"undecided_seeds = {sum(len(v) for v in undecided.values())}")
        print(f"pm_min_deg = {min(pm_all)[0]:.2f}")
        gmin = min(gm_all, key=lambda x: (x[0], not x[1]))
        print(f"gm_min_db = {gmin[0]:.2f}")
        print(f"gm_min_bound = {int(gmin[1])}")
        t1 = time.time()
        transient(folder, text, code, vctl, line_gain(pre))
        t_tran = time.time() - t1
        say(f"wall seconds: nominal AC {t_nom:.1f}, seeds' AC {t_seeds:.1f}, transient {t_tran:.1f}")
        return 0
    except MeasError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
