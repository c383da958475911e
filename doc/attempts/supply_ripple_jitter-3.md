# supply_ripple_jitter, attempt 3: the pump's unit from 8 to 12 fins, and a trim that judges each code in its own compliance

What was tried (cells/cp, model/trim.py):
- the pump's unit legs (base, binary legs, replica pair, A3's Nr) from 8 to 12 fins, A3's reference share from 4 to 6
  fins with its cascode, Nr's switch copy from 2 to 3 fins: 1.5 x the current at every code at the same current
  density (about 6.45 uA x (1 + code) at tt, against 4.3 uA x (1 + code)). The 8-fin pump left 46 of the trim's 64
  codes at 13 .. 15, and ss 0 C's band 5 at 3.2 GHz at the top code with 16 MHz of bandwidth;
- the trim generator judges each code at the rates that it locks within its own compliance, as the model's figures
  do (doc/failures/trim-overlap-compliance.md);
- the trim table regenerated twice: once on the model bench's measurements with the former table (whose codes,
  8 .. 15, set which codes' compliance the bench measures), then again on the measurements made with the new table
  (codes 5 .. 14, every one of them measured); the second table differs from the first in 7 of its 64 codes.

Runs: `signoff sim signoff/patap.toml model --corner C` at the five corners (schematic blocks, model), on the working
tree of this revision before its commit; the parameter sets copied to tests/cases/params_CORNER.json; then
`python3 benches/model.py --params tests/cases/params_CORNER.json` with the final table.

Figures (model): supply_ripple_jitter 1.71 ps at tt, 1.95 ps at ss 100 C, 2.39 ps at ss 0 C (band 5 at 3.6 GHz),
1.07 ps at ff 0 C, 0.91 ps at ff 100 C: met at every corner, 20 % under the limit at the worst. With it
bandwidth_low 18.4 / 21.8 / 19.5 / 23.6 / 22.1 MHz and bandwidth_high 32.8 / 29.5 / 30.2 / 35.3 / 38.1 MHz; cold
start 0.37 us at each corner. CI's run of commit 1335711 (`bash .ci/run` on a clean clone, the model bench measuring
the blocks afresh at each corner) gave the same figures: 1.715 / 1.952 / 2.387 / 1.075 / 0.910 ps.

What it cost: none in power at tt by design (the trim now uses codes of about 8 .. 11 where it used 12 .. 15, so the
pump's current at lock is about the same); the legs' junctions on px and ny are 1.5 times larger. Before this, a
current scaled by 1.5 in the former parameter sets (model only, the former generator) had predicted 2.35 ps at
ss 0 C; the first table on the real measurements gave 2.94 ps there, because of the generator's fault noted above.
