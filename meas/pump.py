"""Block measurements of patap's charge pump and phase detector (run by the model bench and the tuning bench).

Each function writes one ngspice deck through meas/spice.py's run_deck (the corner's $SIGNOFF_HEADER, the bench's
$SIGNOFF_NETLIST, which must hold the cells of PUMP_CELLS), runs it in the given folder and returns its figures.
The arithmetic (the compliance edges, the zero crossing and the detector gain) is in plain functions that take
tables, so that it is tested without the kit (tests/test_pump.py).

Bench set-up shared by the decks: vdd from {vdd}; iref = 10 uA pushed into rbias (as the macro's bias block
does), whose vbcp biases the pump; vctl held by a voltage source vc (its current is the pump's output current);
the pump's code bits and enable are DC levels. Every bench net carries {cwire}.

- pump_currents: at each code and vctl, the operating point with up and dn both off, solved once, and from it two
  short transients, in which up alone (then dn alone) is turned on for about 120 ps (see currents_body). i_up = current that the pump
  pushes into vctl with up on, i_dn = current that it pulls out with dn on (both positive for a working pump).
- pump_compliance: pump_currents on a 10 mV grid (COMPLIANCE_GRID), then compliance_range (see there).
- detector_offset: pfd + cp. ref and fb each come from a pulse source (15 ps edges) through 100 ohm into a kit
  buffer BUFx4_ASAP7_75t_R, whose output drives the pfd input (and {cwire}). fb's source is delayed against
  ref's by each shift of `shifts_s` (phase error e = t_fb - t_ref; e > 0: fb late, the line too slow, up wins).
  At each vctl and shift one transient (uic: the kit buffers' operating point does not solve; see the doc's
  failure notes) runs SETTLE_CYCLES cycles to settle the pump's bias and amplifiers, then the net charge into
  vctl, integ i(vc), is taken over the next MEAS_CYCLES cycles and divided by their number. The up/dn overlap
  width (both above vdd/2) is measured at the last measured cycle of the run at e = 0 (the shift nearest 0).
  detector_fit gives the zero crossing (the offset) and the gain (charge per second of phase error).
- detector_settled: the same runs, each read from its own settle figure instead of after fixed counts: every run
  prints the net charge of each cycle from its start (the pump's operating point), settle_cycle finds the first
  cycle from which the pump's charge a cycle has settled, and each run's charge is its settled_mean from the
  largest figure over the shifts on. A run that has not settled by its last cycle leaves the read undecided
  (SettleUndecided, a MeasError): the bench fails, it never reads an unsettled pump.
- settle_cycle (the settle rule, also the step bench's on its loop-factor deck): the first cycle from which the
  means of `block` consecutive cycles stay within a tolerance of each other, `hold` cycles at least to the end;
  see there.
- line_gain_and_load: the other two factors of the loop's per-cycle gain K = I x K_DL / C at a lock point: the
  whole macro with the pump disabled and vctl forced by a source (held, ramped by 2 dv, held): K_DL from the
  error of the buffered last tap fb against the detector's reference phb0 (patap ties pref to it) on both plateaus, and the capacitance on vctl (the filter's C1 with every load on
  vctl: the stages' fine-tune capacitors, the pump's output, the filter's switch) from the charge the source
  delivers over the ramp. Its netlist must hold LOOP_CELLS.
"""
import os
import re

import numpy as np

from meas.io import MeasError
from meas.spice import DONE_LINE, run_deck

# The cells that these decks instantiate (a command bench that calls them lists at least these in its `cell`).
PUMP_CELLS = ("pfd", "cp", "rbias", "BUFx4_ASAP7_75t_R")

COMPLIANCE_GRID = tuple(round(0.05 + 0.01 * k, 3) for k in range(61))   # 0.05 V .. 0.65 V
SHIFTS_S = (-10e-12, -3e-12, 0.0, 3e-12, 10e-12)
SETTLE_CYCLES = 16       # cycles before the charge is taken (the pump's bias and servos settle)
MEAS_CYCLES = 8          # cycles over which the charge is integrated
EDGE_S = 15e-12          # edges of the pulse sources that feed the kit buffers
SOURCE_OHM = 100         # source impedance into the kit buffers
TSTEP_S = 1e-12          # maximum time step of the detector transients (0.5 ps gives the same charge within 0.1 %)


def _bits(code):
    return [(int(code) >> k) & 1 for k in range(4)]


def _check_codes(codes):
    codes = [int(c) for c in codes]
    if not codes:
        raise MeasError("no pump code given")
    bad = [c for c in codes if not 0 <= c <= 15]
    if bad:
        raise MeasError(f"pump code {bad[0]} outside 0..15")
    if len(set(codes)) != len(codes):
        raise MeasError("a pump code is given twice")
    return codes


def _check_vctl(points):
    pts = [float(v) for v in points]
    if not pts:
        raise MeasError("no vctl point given")
    if any(not 0 < v < 1.0 for v in pts) or any(not np.isfinite(v) for v in pts):
        raise MeasError("vctl points must lie between 0 and 1 V")
    if len(set(pts)) != len(pts):
        raise MeasError("a vctl point is given twice")
    return pts


BIAS_LINES = """vdd vdd 0 {vdd}
iref vdd iref dc 10u
ven en 0 {vdd}
xbias iref en vbn vbp vbcp vmid vdd 0 rbias
cwb1 iref 0 {cwire}
cwb2 vbcp 0 {cwire}
cwb3 vctl 0 {cwire}
"""


CUR_T_ON = 20e-12       # the pulse that turns up (or dn) on starts here (the run starts from the operating point
CUR_EDGE = 10e-12       #   with both off), with these edges,
CUR_FROM = 70e-12       # and the current is averaged from here ...
CUR_TO = 130e-12        # ... to here (the pulse lasts to CUR_TO + 10 ps)
CUR_STEP = 2e-12        # largest time step (against 1 ps: every current of codes 0, 7, 15 at 0.15 / 0.33 / 0.5 V
                        # within 0.05 %, tt, schematic; 20 % less time)
# How each code's and vctl point's operating point is found (its `op`; the two transients start from it, see
# currents_body). The deck's first op goes straight to ngspice's dynamic gmin stepping (noopiter), from 0 V. Every
# later op starts from the point before it: reset gives every net of the deck its level at the previous op as a
# .nodeset (the same parameters as the transients' .ic), and ngspice's direct Newton attempt (noopiter off) starts
# there, with gmin and source stepping behind it. Without that start the ops went straight to gmin stepping from the
# state that the previous transient left (with up or dn on): at ss_0p665v_0c, code 8 at 0.29 V (after code 7) a
# direct attempt from that state diverged to NaN in every node (doc/failures/cp-currents-op-from-previous-state.md),
# and with the servoed pump of cells/cp gmin stepping itself failed at code 8, 0.31 V there, from that state and
# from 0 V alike ('Transient op failed, timestep too small'), where the direct attempt from the previous op solves
# at once (doc/failures/cp-servo-op-continuation.md). rshunt = 1e12 ohm on every node (1 pA at 1 V against the
# pump's 5 to 100 uA): with the pump's 12-fin units, ff_0p735v_0c's code 10 at 0.45 V failed without it, and it
# gave the same current, 72.2352 against 72.2352 uA with no option at all (code 10 at 0.41 V: 72.2363 uA under each).
OP_OPTIONS = "noopiter rshunt=1e12"



# ---- the parked pump's operating point (the servo bench's AC decks and transient, the step bench's start) ----

def bench_lines(code, vctl):
    """The supplies, rbias feeding vbcp, the code bits and the pump (instance xcp), vctl from node vctl."""
    bits = [(code >> k) & 1 for k in range(4)]
    return ["vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}", "iref vddb iref dc 10u", "ven en 0 {vdd}",
            "xbias iref en vbn_l vbp_l vbcp vmid vdd 0 rbias",
            *[f"vi{k} icp{k} 0 {{vdd*{b}}}" for k, b in enumerate(bits)],
            "xcp up upb dn dnb en icp0 icp1 icp2 icp3 vbcp vctl vdd 0 cp",
            "cw3 up 0 {cwire}", "cw4 upb 0 {cwire}", "cw5 dn 0 {cwire}", "cw6 dnb 0 {cwire}"]


# The operating point's options, in order: the pump decks' (OP_OPTIONS: straight to gmin stepping), then ngspice's
# own sequence (direct iteration, then gmin and source stepping), which solves some seeds' points that the first
# does not (a seed of a candidate cell at tt: 'Transient op failed' with OP_OPTIONS).
OP_TRIES = (OP_OPTIONS, "rshunt=1e12")


def parked_lines(code, vctl, options=OP_OPTIONS):
    """bench_lines with the pump parked (up and dn at 0, upb and dnb at vdd), vctl held, the operating point's
    options."""
    return [*bench_lines(code, vctl), "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
            f"vc vctl 0 {vctl:.6f}", f".options {options}"]


def run_op_tries(name, make_body, say=None, **kw):
    """run_deck with the body of each of OP_TRIES' options in turn until one runs; the last failure raised. say: a
    function that is told where a later option solved it."""
    for k, opt in enumerate(OP_TRIES):
        try:
            out = run_deck(name, make_body(opt), **kw)
            if k and say is not None:
                say(f"deck {name}: its operating point solved with options '{opt}' (not with '{OP_TRIES[0]}')")
            return out
        except MeasError:
            if k == len(OP_TRIES) - 1:
                raise


def parked_levels(folder, code, vctl, netlist=None, name="start_op", say=None):
    """The parked pump's operating point (parked_lines: pump and rbias alone, both halves steered into dum, vctl
    held at `vctl`, the pump code `code`) as the `.ic` lines that ngspice's wrnodev writes, one a net of the deck
    (the bench's nets and every internal net as xbias.NET and xcp.NET). MeasError where no node file is written or
    it holds no pump net."""
    path = os.path.join(folder, f"{name}_nodes.txt")
    if os.path.exists(path):
        os.remove(path)
    run_op_tries(name, lambda opt: "\n".join([*parked_lines(code, vctl, opt), ".control", "set num_threads=1", "op",
                                              f"wrnodev {name}_nodes.txt", DONE_LINE, ".endc"]) + "\n",
                 folder=folder, netlist=netlist, levels=(), say=say)
    if not os.path.isfile(path):
        raise MeasError(f"the parked operating point wrote no node file ({path})")
    with open(path, encoding="utf-8") as fh:
        ics = [ln.strip() for ln in fh if ln.lower().startswith(".ic ")]
    if not any("xcp." in ln for ln in ics):
        raise MeasError(f"{path}: no pump net in the parked operating point's node file")
    return ics


_IC_LINE = re.compile(r"^\.ic\s+v\((xcp\.[^)\s]+)\)\s*=\s*(\S+)\s*$", re.I)


def pump_levels(ic_lines):
    """{NET: V} of the pump's internal nets (xcp.NET, NET without the instance) in `.ic` lines of parked_levels.
    MeasError where a pump line is not a voltage or none is there."""
    out = {}
    for ln in ic_lines:
        m = _IC_LINE.match(ln.strip())
        if not m:
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            raise MeasError(f"parked levels: {ln!r} is not a voltage") from None
        if not (np.isfinite(v) and -0.1 < v < 1.0):
            raise MeasError(f"parked levels: {ln!r} is not a voltage")
        out[m.group(1)[4:].lower()] = v
    if not out:
        raise MeasError("parked levels: no pump net (xcp.NET) in the lines")
    return out

def pump_nets(netlist):
    """The nets of the pump and bias decks whose voltages make the pump's state: vbcp, vbn, vbp, vmid, iref (the
    bench's nets between rbias and cp) and every internal net of the instances xbias (rbias) and xcp (cp), as
    `xbias.NET` / `xcp.NET`, from the subcircuits in the netlist. MeasError when either subcircuit is missing."""
    from meas.mismatch import parse_subckts
    if not netlist or not os.path.isfile(netlist):
        raise MeasError(f"pump nets: no netlist {netlist!r}")
    with open(netlist, encoding="utf-8", errors="replace") as fh:
        subs = parse_subckts(fh.read())
    out = ["iref", "vbcp", "vbn", "vbp", "vmid"]
    for inst, name in (("xbias", "rbias"), ("xcp", "cp")):
        if name not in subs:
            raise MeasError(f"pump nets: no subcircuit {name} in {netlist}")
        sub = subs[name]
        seen = []
        for line in sub.lines:
            tok = line.split()
            kind = tok[0][0].lower()
            nodes = tok[1:5] if kind == "n" else tok[1:3] if kind in "cr" else []
            for n in nodes:
                n = n.lower()
                if n not in sub.ports and n != "0" and n not in seen:
                    seen.append(n)
        out += [f"{inst}.{n}" for n in seen]
    return out


# The bench's own nets of the currents deck (pump_nets gives the rest: the nets between rbias and cp and the two
# cells' internal nets). Every net of the deck gets a start level (.ic) from its operating point.
CUR_BENCH_NETS = ("vdd", "en", "vctl", "up", "upb", "dn", "dnb", "icp0", "icp1", "icp2", "icp3")
# A start level is passed to ngspice as the sum of two printed numbers, hi + lo: hi = the level rounded down to
# CUR_IC_QUANT (4 decimals: printed exactly within ngspice's 6 digits for any level below 10 V) and lo = the rest
# (below 1e-4 V, printed to 6 digits): the start holds the operating point to about 1e-10 V, not to the 6 digits
# (about 1e-6 V) of one printed number.
CUR_IC_QUANT = 1e4


def currents_body(codes, vctl_points, nets, state_at=None, nodes_file=None):
    """Deck body of pump_currents: one operating point per code and vctl point, and from it one short transient
    with up on and one with dn on.

    The operating point (up and dn both off: both currents steered to the pump's dummy node, its bias and servos
    settled) is solved once per code and vctl point by `op`: the first by gmin stepping, every later one by direct
    iteration from the point before it (OP_OPTIONS' comment). Its level at every net of the deck (CUR_BENCH_NETS
    and `nets`, pump_nets' nets) becomes that net's start level: a parameter icnK of `.ic v(NET)={icnK}` (and of
    `.nodeset v(NET)={icnK}`, the next point's first guess), set by alterparam and made effective by reset (which also
    restores every source that an alter changed and the deck's options, so the code, vctl and pulses are set
    again). Both transients then start from that solution: without uic, a transient's operating point holds every
    net with a start level at it, so ngspice's direct iteration (noopiter off for the transients) solves it at
    once: gmin stepping runs once a point, not once a run (the model bench's costs note, its fourth pass). (With
    uic the kit's devices start with no charge and the nets leave their levels in the first femtoseconds: the
    failure note 'Pump currents: the shared operating point lost in a start with uic'.) Each transient turns up (or dn) on with a pulse at CUR_T_ON (its complement turns off) and
    averages the current into the vctl source from CUR_FROM to CUR_TO, after the switching edges have passed. (A
    held DC state would put the whole other current into the dummy node for good, which the pump never does in
    operation.) Prints iup_cC_pJ and idn_cC_pJ (A) for code C and vctl point J.
    state_at = (code, J): also print the operating point of that code at vctl point J for each net of `nets`, as
    pst_K = V (K the net's index), the state that detector_body can start from. nodes_file: the file (in the run
    folder) into which the deck's first operating point writes the level of every node of the circuit (ngspice's
    wrnodev), which pump_currents compares with the nets given a start level."""
    codes = _check_codes(codes)
    pts = _check_vctl(vctl_points)
    nets = [str(n) for n in nets]
    if not nets:
        raise MeasError("pump currents: no nets of the pump given (pump_nets)")
    ic_nets = list(CUR_BENCH_NETS) + [n for n in nets if n not in CUR_BENCH_NETS]
    if len(set(ic_nets)) != len(ic_nets):
        raise MeasError("pump currents: a net is given twice")
    if len(ic_nets) > 999:
        raise MeasError(f"pump currents: {len(ic_nets)} nets, at most 999 (the start levels' names have 3 digits)")
    t_end = CUR_TO + CUR_EDGE
    width = CUR_TO - CUR_T_ON

    def pulse(on):
        if on:   # low, then high during the pulse
            return f"[ 0 $vddv {CUR_T_ON:.4e} {CUR_EDGE:.4e} {CUR_EDGE:.4e} {width:.4e} 1e-9 ]"
        return f"[ $vddv 0 {CUR_T_ON:.4e} {CUR_EDGE:.4e} {CUR_EDGE:.4e} {width:.4e} 1e-9 ]"

    def const(level):
        v = "$vddv" if level else "0"
        return f"[ {v} {v} 0 {CUR_EDGE:.4e} {CUR_EDGE:.4e} 1e-9 2e-9 ]"

    def pulses(up_on):
        return [f"alter @vup[pulse] = {pulse(True) if up_on else const(0)}",
                f"alter @vupb[pulse] = {pulse(False) if up_on else const(1)}",
                f"alter @vdn[pulse] = {const(0) if up_on else pulse(True)}",
                f"alter @vdnb[pulse] = {const(1) if up_on else pulse(False)}"]

    lines = ["* pump currents: up or dn turned on for a short time from the both-off operating point, vctl held by "
             "a source", BIAS_LINES.rstrip("\n"),
             "vup up 0 pulse(0 0 0 10p 10p 1n 2n)", "vupb upb 0 pulse({vdd} {vdd} 0 10p 10p 1n 2n)",
             "vdn dn 0 pulse(0 0 0 10p 10p 1n 2n)", "vdnb dnb 0 pulse({vdd} {vdd} 0 10p 10p 1n 2n)",
             "vi0 icp0 0 0", "vi1 icp1 0 0", "vi2 icp2 0 0", "vi3 icp3 0 0",
             f"vc vctl 0 {pts[0]}",
             "xcp up upb dn dnb en icp0 icp1 icp2 icp3 vbcp vctl vdd 0 cp",
             "cwp1 up 0 {cwire}", "cwp2 upb 0 {cwire}", "cwp3 dn 0 {cwire}", "cwp4 dnb 0 {cwire}",
             # names of one width: no name is the start of another
             ".param " + " ".join(f"icn{k:03d}=0" for k in range(len(ic_nets))),
             ".ic " + " ".join(f"v({n})={{icn{k:03d}}}" for k, n in enumerate(ic_nets)),
             ".nodeset " + " ".join(f"v({n})={{icn{k:03d}}}" for k, n in enumerate(ic_nets)),
             f".options method=trap {OP_OPTIONS}",
             ".control", "set num_threads=1", "op", "let vdd_v = v(vdd)", 'set vddv = "$&vdd_v"']
    if nodes_file:
        lines.append(f"wrnodev {nodes_file}")
    lines.append("destroy all")
    if state_at is not None:
        sc, sj = int(state_at[0]), int(state_at[1])
        if sc not in codes or not 0 <= sj < len(pts):
            raise MeasError(f"pump currents: state_at {state_at} is not a code and vctl point of the deck")
    for c in codes:
        bits = [f"alter vi{k} dc = {'$vddv' if b else 0}" for k, b in enumerate(_bits(c))]
        for j, v in enumerate(pts):
            # the operating point: the first by gmin stepping from the deck's first op's state; every later one
            # after reset, from the previous point's levels (.nodeset) by direct iteration first (OP_OPTIONS' text)
            first = (c, j) == (codes[0], 0)
            lines += ([] if first else ["reset", "option noopiter=0"]) + bits + [f"alter vc dc = {v}", "op"]
            for k, n in enumerate(ic_nets):
                lines += [f"let x = v({n})", f"let hi = floor(x * {CUR_IC_QUANT:g}) / {CUR_IC_QUANT:g}",
                          "let lo = x - hi", f"alterparam icn{k:03d} = $&hi+$&lo"]
            if state_at is not None and (c, j) == (sc, sj):
                for k, n in enumerate(nets):
                    lines.append(f"let pst = v({n})")
                    lines.append(f'echo "pst_{k} = $&pst"')
            # reset: the start levels take effect, and the deck's sources and options come back; the transients'
            # operating points, held at the start levels, by direct iteration
            lines += ["destroy all", "reset", "option noopiter=0"] + bits + [f"alter vc dc = {v}"]
            for state in ("up", "dn"):
                up_on = state == "up"
                lines += pulses(up_on)
                lines.append(f"tran {CUR_STEP:.3e} {t_end:.4e} 0 {CUR_STEP:.3e}")
                lines.append(f"meas tran iav avg i(vc) from={CUR_FROM:.4e} to={CUR_TO:.4e}")
                # i(vc) > 0: current pushed by the circuit into vc's + node (the pump raising vctl)
                sign = "" if up_on else "-"
                lines.append(f"let val = {sign}iav")
                lines.append(f'echo "i{state}_c{c}_p{j} = $&val"')
                lines.append("destroy all")
    lines.append(DONE_LINE)
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def read_nodes_file(path):
    """The node names of an ngspice wrnodev file (`.ic v(NODE) = V` lines), lower case, in order. MeasError for a
    missing or empty file or a line of another form."""
    if not os.path.isfile(path):
        raise MeasError(f"pump currents: no node file {path} (the deck's wrnodev)")
    out = []
    with open(path, encoding="utf-8", errors="replace") as fh:
        for line in fh:
            s = line.strip()
            if not s or s.startswith("*"):
                continue
            m = re.fullmatch(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)", s, re.I)
            if not m:
                raise MeasError(f"pump currents: {path}: a line that is no node level: {s[:80]!r}")
            try:
                float(m.group(2))
            except ValueError:
                raise MeasError(f"pump currents: {path}: a node level that is no number: {s[:80]!r}") from None
            out.append(m.group(1).lower())
    if not out:
        raise MeasError(f"pump currents: {path} names no node")
    return out


def parse_currents(values, codes, vctl_points):
    """The table of pump_currents from a deck's printed values (MeasError when one is missing)."""
    codes = _check_codes(codes)
    pts = _check_vctl(vctl_points)
    out = {"vctl": pts, "codes": codes, "i_up": [], "i_dn": []}
    for c in codes:
        for state in ("up", "dn"):
            row = []
            for j in range(len(pts)):
                name = f"i{state}_c{c}_p{j}"
                if name not in values:
                    raise MeasError(f"pump currents: no value for {name}")
                val = float(values[name])
                if not np.isfinite(val):
                    raise MeasError(f"pump currents: {name} = {val} is not finite")
                row.append(val)
            out[f"i_{state}"].append(row)
    return out


def pump_currents(folder, codes, vctl_points, header=None, netlist=None, name="pump_currents", state_at=None):
    """Pump currents (A) with up or dn held on, at each code and vctl (V).
    Returns {"vctl": [V], "codes": [int], "i_up": [code][vctl], "i_dn": [code][vctl]}; with state_at = (code, J)
    also "state": {net: V}, the pump's operating point there (see currents_body). MeasError also when a node of
    the circuit got no start level (the deck's node file against the nets of currents_body)."""
    nets = pump_nets(netlist or os.environ.get("SIGNOFF_NETLIST"))
    nodes_file = f"{name}_nodes.txt"
    path = os.path.join(folder, nodes_file)
    if os.path.exists(path):
        os.remove(path)
    body = currents_body(codes, vctl_points, nets, state_at=state_at, nodes_file=nodes_file)
    need = [f"pst_{k}" for k in range(len(nets))] if state_at is not None else []
    values, _ = run_deck(name, body, folder=folder, header=header, netlist=netlist, need=need)
    given = set(CUR_BENCH_NETS) | {n.lower() for n in nets}
    missing = [n for n in read_nodes_file(path) if n not in given]
    if missing:
        raise MeasError(f"pump currents {name}: node {missing[0]} of the circuit has no start level (of "
                        f"{len(missing)} such nodes): pump_nets misses it")
    out = parse_currents(values, codes, vctl_points)
    if state_at is not None:
        out["state"] = {n: values[f"pst_{k}"] for k, n in enumerate(nets)}
        bad = [n for n, v in out["state"].items() if not np.isfinite(v)]
        if bad:
            raise MeasError(f"pump currents: the operating point is not finite at {bad[0]}")
    return out


def compliance_range(vctl, i_up, i_dn, tol=0.05, ref="nearest"):
    """Compliance of the pump from one code's currents on a vctl grid.

    Definition: the widest run (in volts; the grid may be uneven) of consecutive grid points [vlo, vhi] such that at
    every point of it both i_up and i_dn lie within tol (a fraction) of i_mid, and |i_up - i_dn| <= tol x (i_up +
    i_dn) / 2, where i_mid is (i_up + i_dn) / 2 at the grid point nearest to (vlo + vhi) / 2 (the lower one on a
    tie). Among equally wide runs the one at the lower vctl is taken. The edges are grid points (no interpolation),
    so the range is known to the grid step. ref = "interp": i_mid is interpolated linearly in vctl at
    (vlo + vhi) / 2 instead (for a grid with gaps, where the nearest point may lie far from the middle; on the 20 mV
    grid's currents of tests/cases/pump_currents_20mv.json both give the same ranges). Raises MeasError for
    unequal or short tables, a vctl grid that is not strictly increasing, a non-positive current, no run of at least two points, or a run that reaches an end
    of the grid (the edge there is not known)."""
    v = np.asarray(vctl, dtype=float)
    up = np.asarray(i_up, dtype=float)
    dn = np.asarray(i_dn, dtype=float)
    if not (v.ndim == up.ndim == dn.ndim == 1) or not (v.size == up.size == dn.size):
        raise MeasError("compliance: vctl, i_up and i_dn must be tables of equal length")
    if v.size < 4:
        raise MeasError(f"compliance: {v.size} points: need at least 4")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(up)) or not np.all(np.isfinite(dn)):
        raise MeasError("compliance: a value is not finite")
    if np.any(np.diff(v) <= 0):
        raise MeasError("compliance: the vctl grid is not strictly increasing")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise MeasError("compliance: a current is zero or negative (the pump is off or its sign is wrong)")
    if not 0 < tol < 1:
        raise MeasError(f"compliance: tol = {tol} must lie between 0 and 1")
    if ref not in ("nearest", "interp"):
        raise MeasError(f"compliance: ref = {ref!r}, 'nearest' or 'interp' expected")
    i, j = widest_run(v, up, dn, tol, ref)
    n = v.size
    if i == 0 or j == n - 1:
        raise MeasError(f"compliance: the range {v[i]:.3f} .. {v[j]:.3f} V reaches an end of the grid "
                        f"({v[0]:.3f} .. {v[-1]:.3f} V): its edge there is not known")
    return float(v[i]), float(v[j])


def widest_run(v, up, dn, tol=0.05, ref="nearest"):
    """(i, j): the indices of the widest run of compliance_range's definition on checked tables (numpy arrays, v
    strictly increasing), with no check that the run stays off the grid's ends (compliance_range makes it; the
    model bench's compliance search reads which end a run reaches). MeasError when no two neighbouring points meet
    the tolerance."""
    mean = (up + dn) / 2
    pair_ok = np.abs(up - dn) <= tol * mean
    best = None
    n = v.size
    for i in range(n):
        for j in range(i + 1, n):
            if best is not None and v[j] - v[i] <= v[best[1]] - v[best[0]] + 1e-9:
                continue
            mid = (v[i] + v[j]) / 2
            if ref == "interp":
                i_ref = float(np.interp(mid, v, mean))
            else:
                i_ref = mean[int(np.argmin(np.abs(v - mid) + 1e-15 * np.arange(n)))]
            seg = slice(i, j + 1)
            ok = (pair_ok[seg].all() and np.all(np.abs(up[seg] - i_ref) <= tol * i_ref)
                  and np.all(np.abs(dn[seg] - i_ref) <= tol * i_ref))
            if ok:
                best = (i, j)
    if best is None:
        raise MeasError("compliance: no two neighbouring points meet the tolerance")
    return best


def pump_compliance(folder, code, tol=0.05, header=None, netlist=None, grid=COMPLIANCE_GRID):
    """(vlo, vhi), V: the pump's compliance at one code (definition in compliance_range), from pump_currents
    on `grid` (default 0.05 .. 0.65 V in 10 mV steps)."""
    tab = pump_currents(folder, [code], grid, header=header, netlist=netlist, name=f"pump_compliance_c{int(code)}")
    return compliance_range(tab["vctl"], tab["i_up"][0], tab["i_dn"][0], tol=tol)


class SettleUndecided(MeasError):
    """A per-cycle sequence that had not settled by its last cycle (settle_cycle): spread, the spread of its last
    block means (the same unit as the sequence), n, its cycles."""

    def __init__(self, spread, n, text):
        super().__init__(text)
        self.spread, self.n = spread, n


def settle_cycle(q, tol, block, hold):
    """The settle figure of a per-cycle sequence q (q[0], the first cycle after the disturbance: a start from the
    operating point, a release, a ramp of vctl): the first cycle s from which every mean of `block` consecutive
    cycles (a sliding window; block = one period of a pattern that repeats, or of a ring, cancels it) lies within
    tol of every other mean from s to the end (their spread, max - min, at most tol), and from which at least
    `hold` cycles run to the end (hold > block: the spread is taken over hold - block + 1 means at least, so that a
    single mean can't pass for a settled sequence). Returns s (cycles from q[0]).
    The rule reads only the cycles that were run: a drift that moves the means by less than tol over the last
    hold - block cycles, or a ring much slower than hold read near its turn, reads as settled. (A check of the
    means' trend, carried on for as long as the run, was tried and left out: it read the local slope of a slow ring
    that had settled within the tolerance, at ss_0p665v_0c, as a drift.) SettleUndecided where no cycle qualifies
    (the sequence still moves by more than tol over its last hold cycles: the read is undecided, never settled at
    the end); MeasError for a garbled input (not a 1-D table
    of finite numbers, fewer than hold cycles, a tolerance that is not a positive number, a block or hold that is
    not a whole number with 1 <= block < hold)."""
    for name, val in (("block", block), ("hold", hold)):
        if isinstance(val, bool) or not isinstance(val, (int, np.integer)):
            raise MeasError(f"settle: {name} {val!r} is not a whole number of cycles")
    if not 1 <= block < hold:
        raise MeasError(f"settle: block {block} and hold {hold}: 1 <= block < hold expected")
    try:
        tol = float(tol)
    except (TypeError, ValueError):
        raise MeasError(f"settle: tolerance {tol!r} is not a number") from None
    if not (np.isfinite(tol) and tol > 0):
        raise MeasError(f"settle: tolerance {tol!r} is not a positive number")
    try:
        q = np.asarray(q, dtype=float)
    except (TypeError, ValueError):
        raise MeasError("settle: the sequence is not a table of numbers") from None
    if q.ndim != 1:
        raise MeasError("settle: the sequence is not a 1-D table")
    if q.size < hold:
        raise MeasError(f"settle: {q.size} cycles, fewer than the {hold} that the rule holds over")
    if not np.all(np.isfinite(q)):
        raise MeasError("settle: a cycle's value is not finite")
    m = np.convolve(q, np.ones(block) / block, mode="valid")     # m[j]: the mean of q[j:j + block]
    hi = np.maximum.accumulate(m[::-1])[::-1]                    # the largest and least mean from j on
    lo = np.minimum.accumulate(m[::-1])[::-1]
    last = q.size - hold                                         # the latest s with hold cycles after it
    ok = np.nonzero(hi[:last + 1] - lo[:last + 1] <= tol)[0]
    if ok.size == 0:
        spread = float(hi[last] - lo[last])
        raise SettleUndecided(spread, q.size, f"the sequence's {block}-cycle means still move by {spread:.4g} "
                                              f"(more than {tol:.4g}) over its last {hold} of {q.size} cycles: not "
                                              "settled, undecided")
    return int(ok[0])


def settled_mean(q, s, block):
    """The mean of q over its last whole blocks from cycle s on (block x floor((n - s) / block) cycles that end at
    its end): with s from settle_cycle it is a mean of block means that lie within its tolerance. MeasError where
    fewer than one block lies after s."""
    q = np.asarray(q, dtype=float)
    if q.ndim != 1 or not 0 <= int(s) < q.size:
        raise MeasError(f"settled mean: cycle {s} is not a cycle of the sequence")
    n = (q.size - int(s)) // int(block) * int(block)
    if n < 1:
        raise MeasError(f"settled mean: no whole block of {block} cycles after cycle {s}")
    return float(np.mean(q[q.size - n:]))


def detector_fit(shifts_s, charge_c):
    """Offset and gain of the detector from the net charge per cycle (C) at each phase shift (s).

    The offset is the zero crossing of the charge, by linear interpolation between the two neighbouring shifts
    (in increasing order of shift) where its sign changes; the gain (C per s of phase error) is the slope of a
    least-squares line through all points. The charge must rise with the shift (fb later -> more up), cross
    zero exactly once, and be monotonic. Returns {"offset_s", "charge_per_s"}. Raises MeasError otherwise, or for
    unequal tables, fewer than 3 points, a shift given twice, or a value that is not finite."""
    s = np.asarray(shifts_s, dtype=float)
    q = np.asarray(charge_c, dtype=float)
    if s.ndim != 1 or q.ndim != 1 or s.size != q.size:
        raise MeasError("detector: shifts and charges must be tables of equal length")
    if s.size < 3:
        raise MeasError(f"detector: {s.size} points: need at least 3")
    if not np.all(np.isfinite(s)) or not np.all(np.isfinite(q)):
        raise MeasError("detector: a value is not finite")
    order = np.argsort(s, kind="stable")
    s, q = s[order], q[order]
    if np.any(np.diff(s) <= 0):
        raise MeasError("detector: a shift is given twice")
    dq = np.diff(q)
    if np.any(dq <= 0):
        k = int(np.nonzero(dq <= 0)[0][0])
        raise MeasError(f"detector: the charge does not rise with the phase error between {s[k] * 1e12:+.2f} "
                        f"and {s[k + 1] * 1e12:+.2f} ps (a swapped sign, a dead zone or a failed run)")
    if q[0] > 0 or q[-1] < 0:
        raise MeasError(f"detector: the charge does not cross zero within {s[0] * 1e12:+.2f} .. "
                        f"{s[-1] * 1e12:+.2f} ps: the offset lies outside the shifts")
    k = int(np.nonzero(q >= 0)[0][0])
    if k == 0:
        off = float(s[0])
    else:
        off = float(s[k - 1] + (s[k] - s[k - 1]) * (-q[k - 1]) / (q[k] - q[k - 1]))
    slope = float(np.polyfit(s, q, 1)[0])
    return {"offset_s": off, "charge_per_s": slope}


def detector_body(vctl, code, shift_s, period_s=250e-12, settle_cycles=SETTLE_CYCLES, meas_cycles=MEAS_CYCLES,
                  overlap=True, ic=None, per_cycle=False, tstep_s=TSTEP_S, pump_supply=False):
    """Deck body of one detector run: pfd + cp at one vctl, code and shift. Prints qcyc (C per cycle, net
    charge into vctl) and, with overlap, t_ov (s, the up/dn overlap width of the last measured cycle).
    pump_supply: the pump cell's supply pin on a source of its own (vcpsup, {vdd}; the pfd and rbias stay on vdd),
    and p_cp printed, its mean supply power (W) over the measured cycles.
    ic: {net: V}, start levels (.ic) for the pump's and bias's nets (pump_currents' state_at: the pump's operating
    point at this code and vctl), so that the run starts with the pump settled; every other net starts at 0 V.
    per_cycle: also print q_K, the net charge of each cycle K from the first (detector_settled's settle rule)."""
    code = _check_codes([code])[0]
    vctl = _check_vctl([vctl])[0]
    if not 100e-12 <= period_s <= 1e-9:
        raise MeasError(f"detector: period {period_s} s outside 100 ps .. 1 ns")
    if abs(shift_s) >= period_s / 4:
        raise MeasError(f"detector: shift {shift_s} s is not within a quarter period")
    t0 = 2 * EDGE_S + 20e-12           # both sources start after their first full low level
    t1 = t0 + settle_cycles * period_s
    t2 = t1 + meas_cycles * period_s
    tstop = t2 + 5e-12
    hi = period_s / 2 - EDGE_S
    b = _bits(code)
    lines = [f"* detector: pfd + cp, vctl = {vctl} V, code {code}, fb shifted by {shift_s * 1e12:+.3f} ps",
             BIAS_LINES.rstrip("\n"),
             "vddb vddb 0 {vdd}",
             f"vrs ref_s 0 pulse(0 {{vdd}} {t0:.6e} {EDGE_S:.3e} {EDGE_S:.3e} {hi:.6e} {period_s:.6e})",
             f"vfs fb_s 0 pulse(0 {{vdd}} {t0 + shift_s:.6e} {EDGE_S:.3e} {EDGE_S:.3e} {hi:.6e} {period_s:.6e})",
             f"rrs ref_s ref_r {SOURCE_OHM}", f"rfs fb_s fb_r {SOURCE_OHM}",
             "xbr 0 vddb ref_r ref BUFx4_ASAP7_75t_R", "xbf 0 vddb fb_r fb BUFx4_ASAP7_75t_R",
             "cw1 ref 0 {cwire}", "cw2 fb 0 {cwire}", "cw3 ref_r 0 {cwire}", "cw4 fb_r 0 {cwire}",
             "xpfd ref fb up upb dn dnb vdd 0 pfd",
             "cw5 up 0 {cwire}", "cw6 upb 0 {cwire}", "cw7 dn 0 {cwire}", "cw8 dnb 0 {cwire}",
             ] + [f"vi{k} icp{k} 0 {{vdd*{bit}}}" for k, bit in enumerate(b)] + [
             f"vc vctl 0 {vctl}"]
    if pump_supply:
        lines += ["vcpsup vddcp 0 {vdd}", "xcp up upb dn dnb en icp0 icp1 icp2 icp3 vbcp vctl vddcp 0 cp"]
    else:
        lines.append("xcp up upb dn dnb en icp0 icp1 icp2 icp3 vbcp vctl vdd 0 cp")
    if ic:
        bad = [n for n, v in ic.items() if not np.isfinite(float(v)) or not -0.1 < float(v) < 1.0]
        if bad:
            raise MeasError(f"detector: start level of {bad[0]} is not a voltage")
        lines.append(".ic " + " ".join(f"v({n})={float(v):.6g}" for n, v in ic.items()))
    lines += [".options method=trap",
             ".control", "set num_threads=1",
             f"tran {tstep_s:.3e} {tstop:.6e} 0 {tstep_s:.3e} uic",
             "let tend = time[length(time)-1]",
             f"if tend < {tstop - 1e-13:.6e}",
             '  echo "the run stopped early, at $&tend s"',
             "  quit 1",
             "end",
             f"meas tran qint integ i(vc) from={t1:.6e} to={t2:.6e}",
             f"let qcyc = qint / {meas_cycles}",
             'echo "qcyc = $&qcyc"']
    if pump_supply:
        # i(vcpsup) < 0 while the source delivers current into the pump
        lines += ["let pcp_t = -i(vcpsup) * v(vddcp)", f"meas tran p_cp avg pcp_t from={t1:.6e} to={t2:.6e}",
                  'echo "p_cp = $&p_cp"']
    if per_cycle:
        for k in range(settle_cycles + meas_cycles):
            lines += [f"meas tran qk integ i(vc) from={t0 + k * period_s:.6e} to={t0 + (k + 1) * period_s:.6e}",
                      f'echo "q_{k} = $&qk"']
    if overlap:
        tw = t2 - period_s
        lines += ["let vh = v(vdd)[0] / 2",
                  f"meas tran tur when v(up)=$&vh rise=1 from={tw - period_s / 4:.6e}",
                  f"meas tran tdr when v(dn)=$&vh rise=1 from={tw - period_s / 4:.6e}",
                  f"meas tran tuf when v(up)=$&vh fall=1 from={tw - period_s / 4:.6e}",
                  f"meas tran tdf when v(dn)=$&vh fall=1 from={tw - period_s / 4:.6e}",
                  "let t_ov = (tuf + tdf - abs(tuf - tdf)) / 2 - (tur + tdr + abs(tur - tdr)) / 2",
                  'echo "t_ov = $&t_ov"']
    lines += [DONE_LINE, ".endc"]
    return "\n".join(lines) + "\n"


def detector_offset(folder, vctl_points, code, period_s=250e-12, shifts_s=SHIFTS_S, header=None, netlist=None,
                    ic=None, settle_cycles=SETTLE_CYCLES, meas_cycles=MEAS_CYCLES, tstep_s=TSTEP_S):
    """Offset of pfd + cp at each vctl: the phase error at which the net charge into vctl is zero.

    Returns {"vctl": [V], "offset_s": [s], "charge_per_s": [C/s], "overlap_s": [s], "shifts_s": [s],
    "charge_c": [vctl][shift] (C per cycle)}. See the module text for the deck; detector_fit for the
    arithmetic. The overlap is measured in the run at the shift nearest to zero. ic: None, or one {net: V} a vctl
    point (the pump's operating point there, see detector_body), with settle_cycles and meas_cycles for the run."""
    pts = _check_vctl(vctl_points)
    if ic is not None and len(ic) != len(pts):
        raise MeasError(f"detector: {len(ic)} start states for {len(pts)} vctl points")
    shifts = [float(x) for x in shifts_s]
    if len(shifts) < 3:
        raise MeasError("detector: need at least 3 shifts")
    k0 = int(np.argmin(np.abs(np.asarray(shifts))))
    out = {"vctl": pts, "offset_s": [], "charge_per_s": [], "overlap_s": [], "shifts_s": shifts, "charge_c": []}
    for j, v in enumerate(pts):
        q = []
        for k, s in enumerate(shifts):
            name = f"detector_c{int(code)}_v{j}_s{k}"
            need = ("qcyc", "t_ov") if k == k0 else ("qcyc",)
            body = detector_body(v, code, s, period_s=period_s, overlap=(k == k0), ic=None if ic is None else ic[j],
                                 settle_cycles=settle_cycles, meas_cycles=meas_cycles, tstep_s=tstep_s)
            vals, _ = run_deck(name, body, folder=folder, need=need, header=header, netlist=netlist)
            q.append(vals["qcyc"])
            if k == k0:
                if not 0 < vals["t_ov"] < period_s / 2:
                    raise MeasError(f"detector {name}: overlap {vals['t_ov']} s is not between 0 and half a period")
                out["overlap_s"].append(vals["t_ov"])
        fit = detector_fit(shifts, q)
        out["offset_s"].append(fit["offset_s"])
        out["charge_per_s"].append(fit["charge_per_s"])
        out["charge_c"].append(q)
    return out


def detector_settled(folder, vctl, code, period_s, shifts_s, ic, max_cycles, block, hold, tol_s, tstep_s=TSTEP_S,
                     header=None, netlist=None, name="detector"):
    """Offset and gain of pfd + cp at one vctl and code, each run read after its own settling: every shift's
    run (detector_body from the start state ic, the pump's operating point) lasts max_cycles cycles and prints
    each cycle's net charge into vctl; its settle figure is settle_cycle's on that sequence, with block and hold
    as given and the tolerance tol_s of phase error times the detector's charge per second of error, which the
    runs' own last hold cycles give (the slope of their settled_mean over the shifts). The bench's settle figure
    is the largest over the runs; every run's charge is its settled_mean from that cycle, and detector_fit gives
    the offset and the gain. The up/dn overlap is measured at the last cycle of the run at the shift nearest 0.
    Returns {"offset_s", "charge_per_s", "overlap_s", "shifts_s", "charge_c" (C per cycle, a shift each),
    "settle_cycles" (the largest), "settle_by_shift", "spread_s" (each run's spread over its last hold cycles, as
    phase error), "max_cycles"}. MeasError where the runs' last cycles give no positive gain; SettleUndecided
    (naming the shift) where a run has not settled by its last cycle: the read is undecided."""
    shifts = [float(x) for x in shifts_s]
    if len(shifts) < 3:
        raise MeasError("detector: need at least 3 shifts")
    if int(max_cycles) < hold:
        raise MeasError(f"detector: {max_cycles} cycles, fewer than the {hold} that the settle rule holds over")
    k0 = int(np.argmin(np.abs(np.asarray(shifts))))
    q, overlap = [], None
    for k, s in enumerate(shifts):
        run = f"{name}_c{int(code)}_s{k}"
        need = ("qcyc", "t_ov") if k == k0 else ("qcyc",)
        body = detector_body(vctl, code, s, period_s=period_s, settle_cycles=0, meas_cycles=int(max_cycles),
                             overlap=(k == k0), ic=ic, per_cycle=True, tstep_s=tstep_s)
        vals, _ = run_deck(run, body, folder=folder, need=need, header=header, netlist=netlist)
        try:
            q.append([float(vals[f"q_{j}"]) for j in range(int(max_cycles))])
        except KeyError as exc:
            raise MeasError(f"detector {run}: no charge printed for cycle {exc}") from None
        if k == k0:
            if not 0 < vals["t_ov"] < period_s / 2:
                raise MeasError(f"detector {run}: overlap {vals['t_ov']} s is not between 0 and half a period")
            overlap = vals["t_ov"]
    last = [settled_mean(r, len(r) - hold, block) for r in q]
    gain = float(np.polyfit(shifts, last, 1)[0])
    if not (np.isfinite(gain) and gain > 0):
        raise MeasError(f"detector: the runs' last {hold} cycles give a charge per second of error {gain!r}, not "
                        "positive: no tolerance for their settling")
    tol = float(tol_s) * gain
    by_shift, spread = [], []
    for s, r in zip(shifts, q):
        m = np.convolve(np.asarray(r), np.ones(block) / block, mode="valid")[len(r) - hold:]
        spread.append(float(np.ptp(m)) / gain)
        try:
            by_shift.append(settle_cycle(r, tol, block, hold))
        except SettleUndecided as exc:
            raise SettleUndecided(exc.spread, exc.n, f"detector at {s * 1e12:+.2f} ps: its charge a cycle still "
                                  f"moves by {exc.spread / gain * 1e12:.3f} ps of error (more than "
                                  f"{tol_s * 1e12:g} ps) over its last {hold} of {exc.n} cycles: not settled, "
                                  "the detector's read is undecided") from None
    settle = max(by_shift)
    charge = [settled_mean(r, settle, block) for r in q]
    fit = detector_fit(shifts, charge)
    return {"offset_s": fit["offset_s"], "charge_per_s": fit["charge_per_s"], "overlap_s": overlap,
            "shifts_s": shifts, "charge_c": charge, "settle_cycles": settle, "settle_by_shift": by_shift,
            "spread_s": spread, "max_cycles": int(max_cycles)}


def detector_offsets(folder, vctl_points, code, period_s, ic, gain_c_per_s, max_cycles, block, hold, tol_s,
                     tstep_s=TSTEP_S, header=None, netlist=None, name="detector_off"):
    """The detector's offset at further vctl points, one run at zero shift a point (detector_body from the start
    state ic, per-cycle charges, max_cycles long), each read from its own settle figure (settle_cycle with block,
    hold and the tolerance tol_s of phase error times gain_c_per_s) and taken as offset = -q / gain_c_per_s, q the
    settled charge a cycle: the gain is the one that detector_settled measured at its own point, so a point's
    offset is exact where the charge at zero shift is zero and errs by the gain's change where it is not.
    Returns {"vctl": [V], "offset_s": [s], "charge_c": [C a cycle], "settle_cycles": [n]}. MeasError where the gain
    is not positive or a run prints no charge; SettleUndecided where a run has not settled by its last cycle."""
    pts = _check_vctl(vctl_points)
    if not (np.isfinite(gain_c_per_s) and gain_c_per_s > 0):
        raise MeasError(f"detector offsets: the gain {gain_c_per_s!r} C/s is not positive")
    if int(max_cycles) < hold:
        raise MeasError(f"detector offsets: {max_cycles} cycles, fewer than the {hold} that the settle rule holds "
                        "over")
    out = {"vctl": pts, "offset_s": [], "charge_c": [], "settle_cycles": []}
    for j, v in enumerate(pts):
        run = f"{name}_c{int(code)}_v{j}"
        body = detector_body(v, code, 0.0, period_s=period_s, settle_cycles=0, meas_cycles=int(max_cycles),
                             overlap=False, ic=ic, per_cycle=True, tstep_s=tstep_s)
        vals, _ = run_deck(run, body, folder=folder, need=("qcyc",), header=header, netlist=netlist)
        try:
            q = [float(vals[f"q_{k}"]) for k in range(int(max_cycles))]
        except KeyError as exc:
            raise MeasError(f"detector {run}: no charge printed for cycle {exc}") from None
        try:
            n = settle_cycle(q, float(tol_s) * gain_c_per_s, block, hold)
        except SettleUndecided as exc:
            raise SettleUndecided(exc.spread, exc.n, f"detector at {v:.3f} V, zero shift: its charge a cycle still "
                                  f"moves by {exc.spread / gain_c_per_s * 1e12:.3f} ps of error over its last {hold} "
                                  f"of {exc.n} cycles: not settled, the offset there is undecided") from None
        qs = settled_mean(q, n, block)
        out["charge_c"].append(qs)
        out["offset_s"].append(-qs / gain_c_per_s)
        out["settle_cycles"].append(n)
    return out


# ---- the loop's other two factors at a lock point: line gain K_DL and the load on vctl ----

LG_SETTLE_S = 5e-9      # first plateau (the macro's start from uic: bias, line, pump's own loops)
LG_RAMP_S = 1e-9        # vctl ramp between the plateaus
LG_HOLD_S = 3e-9        # second plateau
LG_CYCLES = 8           # cycles averaged at the end of each plateau
LG_STEP_S = 2e-12
LOOP_CELLS = ("pfd", "cp", "lf", "dl_stage", "rbias", "phase_buf", "tspc_sampler", "tspc_div8", "sampler_load",
              "BUFx4_ASAP7_75t_R")


def line_gain_body(band, vctl0, dv=0.01, period_s=250e-12):
    """Deck body of line_gain_and_load: the whole macro (spice/patap.spice) driven as the loop bench drives it
    (pulse sources with 15 ps edges, 100 ohm, kit buffers on their own supply, iref 10 uA, 20 fF on every lane
    phase, {cwire} on the bench's nets), the pump disabled (cp_en = 0, pump code 0), and vctl forced by a PWL
    source: vctl0 - dv until LG_SETTLE_S, a ramp of LG_RAMP_S to vctl0 + dv, held for LG_HOLD_S. Writes
    linegain.txt (time, phb0, fb, ivf = i(vforce); phb0 is the detector's reference, as patap ties pref to it) and
    prints tend."""
    if not 0 <= int(band) <= 15:
        raise MeasError(f"line gain: band {band} outside 0..15")
    v_lo, v_hi = float(vctl0) - dv, float(vctl0) + dv
    if not (0 < dv < 0.1 and 0 < v_lo and v_hi < 1.0):
        raise MeasError(f"line gain: vctl0 {vctl0} and dv {dv} give a range outside 0 .. 1 V")
    t1 = LG_SETTLE_S
    t2 = t1 + LG_RAMP_S
    tstop = t2 + LG_HOLD_S
    bits = _bits(band)
    lines = [f"* line gain and vctl load: band {int(band)}, vctl {v_lo:.4f} -> {v_hi:.4f} V",
             "vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}",
             f"vckp ckp_s 0 pulse(0 {{vdd}} 0 {EDGE_S:.3e} {EDGE_S:.3e} {period_s / 2 - EDGE_S:.6e} {period_s:.6e})",
             f"vckn ckn_s 0 pulse({{vdd}} 0 0 {EDGE_S:.3e} {EDGE_S:.3e} {period_s / 2 - EDGE_S:.6e} {period_s:.6e})",
             f"rckp ckp_s ckp_r {SOURCE_OHM}", f"rckn ckn_s ckn_r {SOURCE_OHM}",
             "xdrvp 0 vddb ckp_r ck_p BUFx4_ASAP7_75t_R", "xdrvn 0 vddb ckn_r ck_n BUFx4_ASAP7_75t_R"]
    lines += [f"vband{k} band{k} 0 {{vdd*{b}}}" for k, b in enumerate(bits)]
    lines += [f"vicp{k} icp{k} 0 0" for k in range(4)]
    lines += ["vcpen cp_en 0 0", "vlfrst lf_rst 0 0", "ven en 0 {vdd}", "vrstb rstb 0 {vdd}", "iref vddb iref dc 10u",
              "xdut ck_p ck_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7",
              "+ band0 band1 band2 band3 icp0 icp1 icp2 icp3 cp_en lf_rst en rstb smp0 smp1 smp2 smp3 clk_div iref vdd 0"
              " patap",
              f"vforce xdut.xtop.vctl 0 pwl(0 {v_lo:.5f} {t1:.4e} {v_lo:.5f} {t2:.4e} {v_hi:.5f} {tstop:.4e} {v_hi:.5f})"]
    for k in range(8):
        lines += [f"cph{k} ph{k} 0 20f", f"cphb{k} phb{k} 0 20f", f"cwph{k} ph{k} 0 {{cwire}}",
                  f"cwphb{k} phb{k} 0 {{cwire}}"]
    lines += ["cdiv clk_div 0 5f", "cwdiv clk_div 0 {cwire}", "cwckp ck_p 0 {cwire}", "cwckn ck_n 0 {cwire}",
              ".options method=trap", ".control", "set num_threads=1",
              f"tran {LG_STEP_S:.3e} {tstop:.4e} 0 {LG_STEP_S:.3e} uic",
              "let tend = time[length(time)-1]", 'echo "tend = $&tend"',
              "set wr_singlescale", "set wr_vecnames",
              "let ivf = i(vforce)",
              "wrdata linegain.txt v(phb0) v(xdut.xtop.fb) ivf",
              DONE_LINE, ".endc"]
    return "\n".join(lines) + "\n"


def line_gain_from_waves(t, ref, fb, i_force, vdd, period_s, dv, t1, t2, tstop, cycles=LG_CYCLES):
    """K_DL (s/V, the change of t_fb - t_ref per volt of vctl; negative: vctl up = less delay) and the
    capacitance on vctl (F) from the waveforms of line_gain_body. ref: the detector's reference (phb0 there).
    e = t_fb - t_ref at each fb edge (paired with its nearest ref edge); K_DL = (mean e over the last `cycles`
    cycles that end a period before the run's end - mean e over the last `cycles` before t1) / (2 dv). The vctl source delivers the
    charge of the load; C = (integral of -i(vforce) from t1 to the end) - (its mean over the first plateau's
    last cycles) x (the same time), over 2 dv. Raises MeasError when edges are missing or the run is short."""
    from meas.edges import crossings
    from meas.loop import phase_errors
    t = np.asarray(t, dtype=float)
    if t.size < 10 or t[-1] < tstop - 2 * LG_STEP_S:
        raise MeasError("line gain: the run stopped before its end")
    r = crossings(t, ref, vdd / 2, rising=True, hyst=0.1 * vdd)
    f = crossings(t, fb, vdd / 2, rising=True, hyst=0.1 * vdd)
    pe = phase_errors(r, f, period_s, t_end=float(t[-1]))
    means = []
    for end in (t1, tstop - period_s):
        sel = pe.e[(pe.t_fb > end - (cycles + 0.5) * period_s) & (pe.t_fb <= end)]
        if sel.size < cycles:
            raise MeasError(f"line gain: {sel.size} cycles before {end:.3e} s, need {cycles}")
        means.append(float(np.mean(sel[-cycles:])))
    k_dl = (means[1] - means[0]) / (2 * dv)
    i_in = -np.asarray(i_force, dtype=float)    # current delivered by the source into vctl
    pre = (t > t1 - cycles * period_s) & (t <= t1)
    if np.count_nonzero(pre) < 10:
        raise MeasError("line gain: too few samples on the first plateau")
    i_dc = float(np.trapezoid(i_in[pre], t[pre]) / (t[pre][-1] - t[pre][0]))
    post = t >= t1
    q = float(np.trapezoid(i_in[post], t[post])) - i_dc * float(t[post][-1] - t[post][0])
    return {"k_dl_s_per_v": k_dl, "c_vctl_f": q / (2 * dv), "e_lo_s": means[0], "e_hi_s": means[1]}


def line_gain_and_load(folder, band, vctl0, dv=0.01, period_s=250e-12, header=None, netlist=None, vdd=None):
    """K_DL and the capacitance on vctl at one band and lock point (see line_gain_body and
    line_gain_from_waves). The netlist must hold LOOP_CELLS. vdd: the corner's supply (default $SIGNOFF_VDD)."""
    from meas.io import read_waves
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan")) if vdd is None else float(vdd)
    if not np.isfinite(vdd):
        raise MeasError("line gain: vdd unknown ($SIGNOFF_VDD not set)")
    body = line_gain_body(band, vctl0, dv, period_s)
    src = os.path.join(folder, "linegain.txt")
    if os.path.exists(src):
        os.remove(src)
    run_deck("line_gain", body, folder=folder, need=("tend",), header=header, netlist=netlist)
    w = read_waves(src, ("phb0", "fb", "ivf"))
    t1 = LG_SETTLE_S
    t2 = t1 + LG_RAMP_S
    return line_gain_from_waves(w["time"], w["phb0"], w["fb"], w["ivf"], vdd, period_s, dv, t1, t2,
                                t2 + LG_HOLD_S)
