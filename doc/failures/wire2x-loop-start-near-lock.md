# wire2x: the loop bench started too near lock at ss 100 C with doubled wire loads (row lock_start)

Seen: in the doubled run (every wire load 0.3 fF; `signoff sim signoff/patap.toml loop --at cwire=0.3e-15`, loop
on commit 803c4cc, schematic; doc/wire2x.md) the loop bench's start error was 22.77 ps at ss 0.665 V 100 C against
the row lock_start's 25 ps minimum, and 27.36 ps at ss 0.665 V 0 C (9.5 % of margin) and 28.4 ps at tt (13.6 %);
at 0.15 fF every corner starts 42 to 47 ps from lock.

Cause: the bench's preset, not the design. The bench starts every corner from vctl 0.1 V, below the lock point.
With doubled loads the line is slower, and the band search moves tt and both slow corners to a faster band whose
lock point lies low (in the model, on tests/cases/wire2x: ss 100 C band 1 at 0.239 V, ss 0 C band 2 at 0.299 V,
tt band 5 at 0.309 V, against 0.38 to 0.45 V at 0.15 fF). Below the lock point such a band has little delay left:
band 1 at ss 100 C spans 278.3 ps at 0.07 V to 215.5 ps at 0.49 V, so from 0.1 V, which the line's start lifts
to 0.124 V by the release, the run can only start about 20 ps from lock; even from 0 V (0.056 V at the release) it
started 31.8 ps away. Above the lock point the band has more room: from vdd (0.538 V at the release) the line
starts 42 ps fast.

Runs (schematic; ngspice -b on signoff's composed deck of bench loop at commit b5ae60c at ss 0.665 V 100 C,
0.3 fF, with only the preset changed, build/diag; figures of benches/loop_post.py), start error and vctl at the
release (2.3 ns), 4 ns each: preset 0.1 V 22.77 ps, 0.124 V; 0 V 31.83 ps, 0.056 V; 0.55 V 32.09 ps (the line
fast), 0.444 V; vdd 41.99 ps (fast), 0.538 V. The whole 44 ns run from vdd: locked, static error 0.786 ps,
error_pp 0.790 ps, vctl drift 4.71 mV, settle 31.24 ns, gain 0.0338 a cycle, power 1.900 mW, vctl 0.252 V at the
end. The pump's sink legs, which keep their headroom near the supply, pull vctl down from there.

Fix (commits 2da24cd and the next, which set the threshold): tools/loop_presets.py derives the preset from the
corner's block measurements as it derives the band and pump code (start_preset): 0.1 V where the model's start
error from there (the band's delay at 0.12 V less the period) is 26 ps or more (the row's 25 ps with 10 % of margin
on the transistors, less the least by which the model's start fell under theirs: 1.5 ps at tt, 2.4 ps at ss 0 C,
3.9 ps at ss 100 C, all at 0.3 fF), else the end of the supply from which the model starts farther (its delay
table's end values standing for the release level): at 0.3 fF 0 V at ss 0 C and vdd at ss 100 C; tt and both fast
corners at 0.3 fF, and every corner at 0.15 fF, keep 0.1 V, so the deck's runs there are unchanged. The deck's
vctl0f(t) holds these values (tests/test_loop_presets.py holds it to the tool); the 100 C value is set in the
control section by alterparam and reset, since a .param can't see the temperature.

The first cut (commit 2da24cd) asked 35 ps of the model and moved tt at 0.3 fF to 0 V too: `signoff sim
signoff/patap.toml loop --corner tt_0p70v_25c --at cwire=0.3e-15` on that commit started 36.21 ps from lock and did
not lock within the run (error_pp 1.1301 ps over the window, against 1 ps; drift 6.92 mV; gain_fit 0.0245 a cycle,
the slowest loop of the ten runs: the row bandwidth_low's 4.7 % of margin at tt with doubled loads), where the
doubled run's 28.4 ps from 0.1 V locked. A farther start costs lock time, so the preset moves only where the model
leaves too little. The runs of the final deck at the corners that it changes are in doc/costs/loop.md, 'The
doubled-load corners with the derived preset'.
