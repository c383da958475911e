# Static phase error under threshold mismatch: the mismatch bench's balance point against closed loops

The row static_phase_error_mismatch asks for the largest static error over the mismatch bench's seeds. The bench
(benches/mismatch.py, its module text has the whole method) does not close each seed's loop: it holds vctl by a
source, reads the pump's net charge per cycle into vctl and the tap error e (t_fb - t_phb0 - period, rising edges,
the loop bench's static error), and follows the loop with held runs at other vctl to where the charge first
crosses zero the way it pushes vctl. This file records the runs that check it against closed loops of the same
seeds, built by benches/mismatch_loop.py (`make mismatch-loop`): the same flat macro (meas/mismatch.closed_macro),
every transistor of the IP with the offset that the bench gives it, the same sources and loads, the pump at the
bench's code, vctl free. All figures are from the schematic (the cells' xschem netlists, {cwire} on every net, no
layout), tt_0p70v_25c, band 6, pump code 8 (the loop bench's preset band and the trim table's code for it).

## Runs

- Bench: `signoff sim signoff/patap.toml mismatch --corner tt_0p70v_25c --out build/signoff/mismatch-tt-after`,
  commit a12fbd6.
- Closed loops from a preset (as the loop bench starts: every node at 0 V but vctl and the pump's px, ny and dum,
  the pump enabled at 2.3 ns): `python3 benches/mismatch_loop.py --seed S --band 6 --code 8 --vctl0 V --ns N --out
  build/mismatch_loop/...`, with the bench's header and cells, branch mismatch from commit f22edf5 on.
- Closed loops from a held run's saved state (`--from-run FOLDER:TAG`): the loop starts where the bench's held run
  ended, with every internal state settled, and vctl freed; if the held run sat at the balance, the loop stays.

Window: the last 40 cycles (10 ns). half drift: the window's second half's mean error less its first half's.

| circuit | bench: e* at its balance vctl | closed loop: start | e (ps) | vctl at end | error p-p in the window | half drift |
|---|---|---|---|---|---|---|
| nominal (no offsets) | +0.30 ps at 0.4179 V | held state nominal_hold2 (0.4191 V; run of dda12bd), 15 ns | +0.19 | 0.4177 V | 0.08 ps | +0.04 ps |
| nominal (no offsets) | | preset 0.42 V, 30 ns | +0.91 | 0.4126 V | 0.80 ps | -0.38 ps |
| seed 11 | -18.81 ps at 0.6491 V | held state seed11_hold7 (0.6458 V), 15 ns | -19.02 | 0.6486 V | 0.01 ps | +0.01 ps |
| seed 11 | | preset 0.45 V, 44 ns | -4.68 | 0.4914 V | 1.03 ps | -0.52 ps |
| seed 11 | | preset 0.49 V, 30 ns | -3.06 | 0.4765 V | 1.52 ps | -0.75 ps |
| seed 67 | +5.58 ps at 0.3318 V | held state seed67_hold4 (0.3319 V), 15 ns | +5.49 | 0.3310 V | 0.02 ps | +0.00 ps |
| seed 79 | -19.46 ps at 0.6541 V | held state seed79_hold3 (0.6557 V), 15 ns | -19.72 | 0.6542 V | 0.02 ps | +0.01 ps |
| seed 23 | failed: a held run had not settled (0.98 ps, 0.89 ps run on) | preset 0.45 V, 44 ns | -23.13 | 0.6723 V | 0.01 ps | +0.00 ps |
| seed 37 | -19.79 ps at 0.6361 V (commit 09d576b, its held run at 0.4957 V run on once); failed on a12fbd6 (0.83 ps, not settled) | preset 0.42 V, 44 ns | -19.90 | 0.6353 V | 0.01 ps | +0.00 ps |

Seed 37's bench figure is from `python3 benches/mismatch.py --seeds 3` at tt on commit 09d576b (the bench's own
command with the header and cells of the signoff run's folder; its nominal and seeds 11 and 23 gave the same
figures as the signoff run, seed 23 again undecided after running on: 0.89 ps). The other bench figures are those
of its run at tt on commit a12fbd6 (held runs of 4 periods; the runs on of
05d4e18 and 09d576b came after it). The closed loops from held states start from that run's folder; the draw of
offsets is the bench's, so each is the same circuit. The nominal's held state is from the bench's run on commit dda12bd
(held runs of 3.5 periods, stopped after its third seed), whose nominal balance gave the same figures within 0.02 ps. The preset loops of seeds 11 and 23 ran on commit f22edf5's
benches/mismatch_loop.py, which left v(vdd) unsaved: their loop.params got vdd = 0.7 (the held supply) by hand
and were read again with --post; the others ran on 3636efd's and later.

## What the runs show

- Agreement where both decided: the bench's e* and the loop closed from its last held run's state differ by
  0.11 ps (nominal), 0.21 ps (seed 11), 0.09 ps (seed 67), 0.26 ps (seed 79), and the loop closed from a preset
  0.42 V (44 ns, settled) by 0.11 ps from the bench's figure for seed 37. The balance vctl agree within 2 mV. The
  loops closed from held states settled at once (within 1 ns) and stayed (0.01 to 0.08 ps peak to peak), so each
  held run sat at its loop's balance. The loops closed from a preset settle slowly where the pump's charge is small
  (seed 11: still climbing at 0.48 to 0.49 V after 30 and 44 ns; the nominal still 0.6 ps off after 30 ns).
- The pump's charge is far from linear in vctl and turns positive again above about 0.45 V at this corner
  (the failure note 'cp: the pump's charge turns positive again at high vctl, a second balance near the supply'): the nominal circuit gave +6.0e-16 C a cycle at 0.35 V (e
  +7.8 ps), -5.6e-17 C at 0.4224 V (e -0.25 ps) and +1.2e-16 C at 0.55 V (e -16 ps). Where a seed's charge stays
  positive past the lock point, its loop climbs to a second balance near the supply: seeds 11, 37, 53, 79 at 0.64
  to 0.66 V with -14 to -20 ps, seed 23 at 0.672 V with -23.1 ps (closed loop); others stop between (149: -6.6 ps
  at 0.551 V, 151: -4.6 ps at 0.470 V). Where it is negative, the loop falls to a balance below the lock point:
  seeds 67, 97, 113, 131, 181 at 0.31 to 0.36 V with +5 to +13 ps; 127 and 191 stay near it (+7.3 and +7.2 ps at
  0.414 and 0.413 V).
- The cheap estimate, the charge at two phase offsets with vctl held at the lock point alone, would miss this: at
  the lock point seed 11's charge (+6.7e-16 C, e +4.1 ps) against the nominal's slope there (1.4e-16 C per ps)
  puts its balance near -0.8 ps, where its loop in fact goes on to -19 ps. The bench therefore follows vctl with
  held runs, at a cost of several held runs a seed ('Cost of the mismatch bench: before and after the static error').
- Undecided seeds: in 8 of the 20 seeds of the signoff run on a12fbd6 (23, 37, 41, 83, 101, 163, 173, 199) a
  run's per-cycle charges differed by 0.77 to 5.4 ps of phase error between the window's two cycles. Running on
  at the same vctl (09d576b) settled seed 37 but not seed 23 (0.98, then 0.89 ps) nor seed 41 (3.10, then
  3.11 ps): there the spread is a steady pattern, not a transient. Such a seed is a failure with its reason printed, and static_error_ps is then not printed.
  The pattern's cause is not established; one with the divider's period (8 cycles: clk_div toggles every 4)
  would read so in a window of 2 cycles, and a window of 8 cycles, its halves compared, would average it and
  still judge settling (not tried).
- The bench's search steps up to 0.08 V before a bracket; a dip of the charge below zero narrower than a step
  would be stepped over. The loops closed from presets of seeds 23 and 37 climbed past 0.5 V to 0.67 and 0.64 V,
  where the bench's search for seed 37 also ends.

## The row

The bench's whole run at tt on commit 92dd513 ('Cost of the mismatch bench: before and after the static error',
its last section) decided 13 of 20 seeds, among them seed 199 at +55.78 ps with vctl 0.0466 V, a balance near the
lower rail like the 39 to 52 ps that loops closed from the loop bench's preset showed for other seeds; 7 stayed
undecided (a steady spread between cycles, or starts that did not solve once the retries were spent).

static_phase_error_mismatch fails at tt: the nominal circuit balances within 0.3 ps, but every decided seed's loop
settles 4.6 to 19.8 ps from zero in the run on a12fbd6 and up to 55.8 ps in that on 92dd513 (seed 199); seed
23's closed loop -23.1 ps), and the bench prints no static_error_ps while a seed stays undecided (8 seeds in that
run), so the row has no figure. The design that holds the row (the pump's charge against
vctl above the lock point, its offset under mismatch) is a later step's.
