#!/usr/bin/env python3
"""Diagnostics of the mismatch bench (not a sign-off bench): benches/mismatch.py's run_bench() with a narrowed draw.

    python3 benches/mismatch_diag.py --only phase_buf --seeds 10
                            offsets on the named cells' transistors alone, on the first 10 seeds
    python3 benches/mismatch_diag.py --only-inst xin,xbn0,xbfb
                            offsets on the transistors inside the named instances of the flattened macro alone
                            (paths below xdut)

Run through signoff as the mismatch bench is (make mismatch-diag: a copy of signoff/patap.toml in build/ whose
mismatch command is this file with MM_ARGS), with the same environment. Every seed's draw is the full run's (every
transistor drawn in the same order, meas/mismatch.offset_mask) and only the selected transistors keep theirs, so
that runs of several selections add up against the full run's seeds; the selection is said on stderr, and
vt_sigma_mv and transistors count only the offsets applied. A name that selects no transistor fails the run (exit
1), --only with --only-inst is refused (exit 2), and so is a seed count outside 1 .. 20 (exit 1). The figures are
those of the narrowed draw: no row is judged on them (signoff/patap.toml runs benches/mismatch.py, which takes no
argument).
"""
import argparse
import importlib.util
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))


def load_bench():
    """benches/mismatch.py as a module."""
    spec = importlib.util.spec_from_file_location("mismatch_bench", os.path.join(HERE, "mismatch.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def main(argv=None, bench=None):
    """Parses the selection and runs the bench's run_bench() with it (bench: the loaded benches/mismatch.py, loaded
    here when None). Returns the exit status."""
    bench = bench if bench is not None else load_bench()
    ap = argparse.ArgumentParser(description="diagnostics of the mismatch bench: offsets on a selection of "
                                 "transistors, or on the first seeds (not a sign-off bench)")
    sel = ap.add_mutually_exclusive_group()
    sel.add_argument("--only", default=None, help="offsets only on the transistors of these cells (comma-separated)")
    sel.add_argument("--only-inst", default=None, help="offsets only on the transistors inside these instances of "
                     "the flattened macro (comma-separated paths below xdut, e.g. xin,xbn0,xbfb or xdl.xs1)")
    ap.add_argument("--seeds", type=int, default=len(bench.SEEDS), help="run only the first N seeds")
    args = ap.parse_args(argv)
    if not 1 <= args.seeds <= len(bench.SEEDS):
        print(f"mismatch_diag: FAIL: --seeds {args.seeds} is not within 1 .. {len(bench.SEEDS)}", file=sys.stderr)
        return 1
    only = args.only.split(",") if args.only is not None else None
    only_inst = args.only_inst.split(",") if args.only_inst is not None else None
    return bench.run_bench(bench.SEEDS[:args.seeds], only=only, only_inst=only_inst)


if __name__ == "__main__":
    sys.exit(main())
