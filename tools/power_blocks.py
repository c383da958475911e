#!/usr/bin/env python3
"""Power by block at one corner: the loop bench's circuit with each block group on its own supply source.

    python3 tools/power_blocks.py deck --out-dir build/power_blocks
    python3 tools/power_blocks.py doc --dir RUN_FOLDER --run "COMMAND at commit HASH" \
        --loop-values WHOLE_RUN/spec/values.csv --loop-run "COMMAND at commit HASH" --out doc/power_blocks.md

`deck` writes three files under --out-dir (none of them committed: they are made again from their sources):
  patap_top_blocks.spice  spice/patap_top.spice with each instance's vdd pin renamed to its group's supply net
                          (vdd_line, vdd_buf, ...), and one source of {vdd} a group from that net to vss; nothing
                          else of the netlist changes, so the circuit is the loop bench's.
  loop_blocks.sp          benches/loop.sp including that copy instead of spice/patap_top.spice, saving each group
                          source's current and printing each group's power over the window where the loop bench
                          takes power_mw (its last 40 cycles), their sum, and the power still drawn from the
                          macro's own vdd port (nothing of the IP is left on it, so it reads about 0).
  power_blocks.toml       signoff/patap.toml with the deck bench power_blocks added (no row reads it).
`doc` reads the figures that the deck printed (run.log of signoff's run folder) and writes doc/power_blocks.md, with
the sum against the loop bench's power_mw at the same corner in a whole signoff run (the row power in its
spec/values.csv, read by tools/results_table.py's reader).
Each step fails on anything it can't place: an instance of a cell that no group holds, a vdd pin found under
another name, a line of benches/loop.sp that the copy must change and that isn't there once, a missing figure.
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from results_table import load_rows, read_values  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The block groups, by the cell that an instance of patap_top is; the order is the table's. The line holds the
# input stage and the reference path's matched stage and dummy (all dl_stage, on the line's biases); the samplers'
# group holds their d-input loads on the other buffered outputs; the divider's group its clock-input load on ck_n.
GROUPS = [
    ("line", "delay line: input stage, eight stages, dummy, reference stage and its dummy", ("dl", "dl_stage")),
    ("buf", "phase buffers", ("phase_buf",)),
    ("smp", "samplers and sampler loads", ("tspc_sampler", "sampler_load")),
    ("pfd", "phase-frequency detector", ("pfd",)),
    ("cp", "charge pump", ("cp",)),
    ("lf", "loop filter", ("lf",)),
    ("rbias", "replica bias", ("rbias",)),
    ("div", "divider and its clock-input load on ck_n", ("tspc_div8", "div_load")),
]
CELL_GROUP = {cell: name for name, _, cells in GROUPS for cell in cells}
# The loop bench's window for power_mw (benches/loop.sp: its last 40 cycles).
WINDOW = ("34n", "44n")


def logical_lines(text):
    """SPICE lines with their '+' continuations joined (comments kept as they are)."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_ports(paths):
    """{subckt name: [port, ...]} from the .subckt lines of the given netlists."""
    ports = {}
    for path in paths:
        with open(path) as f:
            for line in logical_lines(f.read()):
                tok = line.split()
                if tok and tok[0].lower() == ".subckt":
                    ports[tok[1]] = tok[2:]
    return ports


def split_top(top_text, ports):
    """patap_top with each instance's vdd pin on its group's net and one supply source a group.

    Returns (new text, {group: [instance, ...]}). Fails on an instance of a cell that has no vdd port or that no
    group holds, on a vdd pin wired to a net other than vdd, on a node 'vdd' left on any instance, and on a group
    with no instance."""
    members = {name: [] for name, _, _ in GROUPS}
    out = []
    in_top = False
    for line in logical_lines(top_text):
        tok = line.split()
        if tok and tok[0].lower() == ".subckt" and tok[1] == "patap_top":
            in_top = True
            out.append(line)
            continue
        if tok and tok[0].lower() == ".ends" and in_top:
            for name, what, _ in GROUPS:
                out.append(f"* {what}: its own supply")
                out.append(f"vblk_{name} vdd_{name} vss {{vdd}}")
            out.append(line)
            in_top = False
            continue
        if in_top and tok and tok[0][0].lower() == "x":
            cell = tok[-1]
            if cell not in ports:
                raise ValueError(f"instance {tok[0]}: cell {cell} has no .subckt among the netlists read")
            if cell not in CELL_GROUP:
                raise ValueError(f"instance {tok[0]}: cell {cell} is in no block group")
            pins = ports[cell]
            if len(tok) - 2 != len(pins):
                raise ValueError(f"instance {tok[0]}: {len(tok) - 2} nodes for the {len(pins)} ports of {cell}")
            if "vdd" not in pins:
                raise ValueError(f"instance {tok[0]}: cell {cell} has no vdd port")
            k = pins.index("vdd")
            if tok[1 + k] != "vdd":
                raise ValueError(f"instance {tok[0]}: its vdd pin is on net {tok[1 + k]}, not vdd")
            group = CELL_GROUP[cell]
            tok[1 + k] = f"vdd_{group}"
            if "vdd" in tok[1:-1]:
                raise ValueError(f"instance {tok[0]}: net vdd on a pin other than vdd")
            members[group].append(tok[0])
            out.append(" ".join(tok))
            continue
        out.append(line)
    empty = [g for g, m in members.items() if not m]
    if empty:
        raise ValueError(f"no instance in group(s) {', '.join(empty)}")
    return "\n".join(out) + "\n", members


def once(text, old, new):
    """text with the one occurrence of old replaced; fails unless old occurs exactly once."""
    n = text.count(old)
    if n != 1:
        raise ValueError(f"benches/loop.sp: {n} occurrences of {old!r} where the copy needs one")
    return text.replace(old, new)


def loop_deck(loop_text, top_path):
    """benches/loop.sp on the split top netlist, printing each group's power over the loop bench's window."""
    text = once(loop_text, ".include spice/patap_top.spice\n", f".include {top_path}\n")
    # The first line is the deck's title: it says that this deck is generated.
    if not text.startswith("patap loop:"):
        raise ValueError("benches/loop.sp: its title line does not start with 'patap loop:'")
    text = ("patap power by block, generated by tools/power_blocks.py from benches/loop.sp (make power-blocks)"
            + text[text.index("\n"):])
    saves = " ".join(f"v.xdut.xtop.vblk_{g}#branch" for g, _, _ in GROUPS)
    text = once(text, " v(vdd) vdd#branch\n", f" v(vdd) vdd#branch {saves}\n")
    meas = [f"meas tran iblk_{g} avg i(v.xdut.xtop.vblk_{g}) from={WINDOW[0]} to={WINDOW[1]}" for g, _, _ in GROUPS]
    meas += [f"let power_{g}_mw = -iblk_{g}*vddm*1e3" for g, _, _ in GROUPS]
    meas += [f'echo "power_{g}_mw = $&power_{g}_mw"' for g, _, _ in GROUPS]
    meas.append("let power_sum_mw = " + " + ".join(f"power_{g}_mw" for g, _, _ in GROUPS))
    meas.append('echo "power_sum_mw = $&power_sum_mw"')
    # The bench's own vdd source now feeds no instance: its power is the check that none was left on it.
    old = 'let power_mw = -iavg*vddm*1e3\necho "power_mw = $&power_mw"\n'
    new = ("let power_vdd_port_mw = -iavg*vddm*1e3\necho \"power_vdd_port_mw = $&power_vdd_port_mw\"\n"
           + "\n".join(meas) + "\n")
    text = once(text, old, new)
    # The window must be the one the loop bench takes power_mw over.
    once(text, f"meas tran iavg avg i(vdd) from={WINDOW[0]} to={WINDOW[1]}\n", "")
    return text


def write_deck(out_dir):
    ports = subckt_ports([os.path.join(ROOT, "cells", f) for f in sorted(os.listdir(os.path.join(ROOT, "cells")))
                          if f.endswith(".spice")] + [os.path.join(ROOT, "spice", "dl.spice")])
    with open(os.path.join(ROOT, "spice", "patap_top.spice")) as f:
        top, members = split_top(f.read(), ports)
    os.makedirs(out_dir, exist_ok=True)
    rel = os.path.relpath(out_dir, ROOT)
    head = ("* Generated by tools/power_blocks.py from spice/patap_top.spice (make power-blocks); do not edit.\n"
            "* Each instance's vdd pin is on its block group's own supply source; nothing else differs.\n")
    top_path = os.path.join(out_dir, "patap_top_blocks.spice")
    with open(top_path, "w") as f:
        f.write(head + top)
    with open(os.path.join(ROOT, "benches", "loop.sp")) as f:
        deck = loop_deck(f.read(), f"{rel}/patap_top_blocks.spice")
    with open(os.path.join(out_dir, "loop_blocks.sp"), "w") as f:
        f.write(deck)
    with open(os.path.join(ROOT, "signoff", "patap.toml")) as f:
        toml = f.read()
    with open(os.path.join(out_dir, "power_blocks.toml"), "w") as f:
        f.write(toml + f'\n[[bench]]\nname = "power_blocks"\ndeck = "{rel}/loop_blocks.sp"\nminutes = 40\n')
    for g, _, _ in GROUPS:
        print(f"{g}: {' '.join(members[g])}")


FIG = re.compile(r"^(power_[a-z_]+_mw) = (\S+)\s*$")


def read_figures(log_path):
    """{name: mW} of the power lines of a run's log; fails on a missing log, a missing or garbled figure."""
    figs = {}
    with open(log_path) as f:
        for line in f:
            m = FIG.match(line.strip())
            if m:
                try:
                    figs[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise ValueError(f"{log_path}: not a number in {line.strip()!r}")
    need = [f"power_{g}_mw" for g, _, _ in GROUPS] + ["power_sum_mw", "power_vdd_port_mw"]
    missing = [n for n in need if n not in figs]
    if missing:
        raise ValueError(f"{log_path}: no figure {', '.join(missing)}")
    return figs


def loop_power(values, limits, config, corner):
    """The row power's figure at the corner in a whole run's values.csv; fails where it has none."""
    corners, rows = load_rows(limits, config)
    got = read_values(values, rows, corners)
    if ("power", corner) not in got:
        raise ValueError(f"{values}: no figure of the row power at {corner}")
    return float(got[("power", corner)])


def doc_text(figs, run, loop_mw, loop_run, corner):
    """doc/power_blocks.md's text from the figures of one run."""
    total = sum(figs[f"power_{g}_mw"] for g, _, _ in GROUPS)
    if abs(total - figs["power_sum_mw"]) > 1e-3 * max(abs(total), 1e-9):
        raise ValueError(f"the groups add up to {total:.5g} mW, the deck's sum is {figs['power_sum_mw']:.5g} mW")
    lines = [
        "<!-- Generated by tools/power_blocks.py (make power-blocks) from the run named below; do not edit. -->",
        "# Power by block",
        "",
        f"The loop bench's circuit (benches/loop.sp: the closed loop at 4 GHz from its preset codes) at {corner}, "
        "each block group of patap_top on its own supply source (a generated copy of spice/patap_top.spice in "
        "which only each instance's vdd pin is renamed to its group's supply), each group's power averaged over "
        f"the loop bench's window for power_mw ({WINDOW[0][:-1]} to {WINDOW[1][:-1]} ns, the last 40 cycles, "
        "locked). "
        "Source: schematic (the leaf cells' xschem netlists). The kit buffers that drive the clock and the iref "
        "source are on the bench's own supply, as in the loop bench, and are not counted.",
        "",
        f"Run: {run}.",
        "",
        "| block group | power (mW) | share |",
        "|---|---|---|",
    ]
    for g, what, _ in GROUPS:
        p = figs[f"power_{g}_mw"]
        lines.append(f"| {what} | {p:.4g} | {100 * p / total:.1f} % |")
    lines.append(f"| sum | {total:.4g} | 100 % |")
    lines += [
        "",
        f"Left on the macro's own vdd port: {figs['power_vdd_port_mw'] + 0.0:.3g} mW (no instance is on it).",
        "",
    ]
    diff = total - loop_mw
    lines.append(f"The loop bench's power_mw at {corner} (the row power) in {loop_run}: {loop_mw:.4g} mW; the "
                 f"groups' sum differs from it by {diff:+.3g} mW ({100 * diff / loop_mw:+.2f} %).")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    d = sub.add_parser("deck", help="write the split top netlist, the deck and the configuration")
    d.add_argument("--out-dir", default=os.path.join(ROOT, "build", "power_blocks"))
    m = sub.add_parser("doc", help="write doc/power_blocks.md from a run folder of the deck")
    m.add_argument("--dir", required=True, help="the run folder (signoff's spec/power_blocks/CORNER)")
    m.add_argument("--run", required=True, help="the run's command and commit")
    m.add_argument("--corner", default="tt_0p70v_25c")
    m.add_argument("--loop-values", required=True, help="a whole signoff run's spec/values.csv (its row power)")
    m.add_argument("--loop-run", required=True, help="that run's command and commit")
    m.add_argument("--limits", default=os.path.join(ROOT, "signoff", "patap.limits.toml"))
    m.add_argument("--config", default=os.path.join(ROOT, "signoff", "patap.toml"))
    m.add_argument("--out", default=os.path.join(ROOT, "doc", "power_blocks.md"))
    a = ap.parse_args(argv)
    try:
        if a.cmd == "deck":
            write_deck(os.path.abspath(a.out_dir))
        else:
            figs = read_figures(os.path.join(a.dir, "run.log"))
            text = doc_text(figs, a.run, loop_power(a.loop_values, a.limits, a.config, a.corner), a.loop_run,
                            a.corner)
            with open(a.out, "w") as f:
                f.write(text)
    except (OSError, ValueError) as e:
        print(f"power_blocks: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
