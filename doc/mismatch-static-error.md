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
  branch mismatch (the commit that added held runs of 4 periods, and its working tree).
- Closed loops from a preset (as the loop bench starts: every node at 0 V but vctl and the pump's px, ny and dum,
  the pump enabled at 2.3 ns): `python3 benches/mismatch_loop.py --seed S --band 6 --code 8 --vctl0 V --ns N --out
  build/mismatch_loop/...`, with the bench's header and cells, branch mismatch from commit f22edf5 on.
- Closed loops from a held run's saved state (`--from-run FOLDER:TAG`): the loop starts where the bench's held run
  ended, with every internal state settled, and vctl freed; if the held run sat at the balance, the loop stays.

Window: the last 40 cycles (10 ns). half drift: the window's second half's mean error less its first half's.

| circuit | bench: e* and balance vctl | closed loop | start | e (ps) | vctl at end | error p-p over the window | half drift |
|---|---|---|---|---|---|---|---|
| nominal (no offsets) | +0.30 ps at 0.4179 V | held state | nominal_hold2, 0.4191 V, 15 ns | +0.19 | 0.4177 V | 0.08 ps | +0.04 ps |
| nominal (no offsets) | +0.30 ps at 0.4179 V | preset | 0.42 V, 30 ns | +0.91 | 0.4126 V | 0.80 ps | -0.38 ps |
| seed 11 | -18.81 ps at 0.6491 V | preset | 0.45 V, 44 ns | -4.68 | 0.4914 V | 1.03 ps | -0.52 ps |
| seed 11 | | preset | 0.49 V, 30 ns | -3.06 | 0.4765 V | 1.52 ps | -0.75 ps |
| seed 11 | | held state | seed11_hold7, 0.6458 V, 15 ns | PENDING | | | |
| seed 23 | PENDING | preset | 0.45 V, 44 ns | -23.13 | 0.6723 V | 0.01 ps | +0.00 ps |
| seed 37 | PENDING | preset | 0.42 V, 44 ns | PENDING | | | |

## What the runs show

- The nominal circuit: the bench's balance (+0.30 ps at 0.4179 V) and the loop closed from the bench's held state
  (+0.19 ps at 0.4177 V, settled: 0.08 ps peak to peak) agree within 0.11 ps and 0.2 mV. The loop closed from a
  preset had not settled in 30 ns (still drifting by 0.4 ps a half window), at +0.91 ps.
- The pump's charge is far from linear in vctl and turns positive again above about 0.45 V at this corner
  (doc/failures/cp-second-balance-near-supply.md): the nominal circuit's held runs gave +6.0e-16 C a cycle at
  0.35 V (e +7.8 ps), -5.6e-17 C at 0.4224 V (e -0.25 ps) and +1.2e-16 C at 0.55 V (e -16 ps). Where a seed's
  charge stays positive past the first balance, the loop climbs, slowly where the charge is small, to a second
  balance near the supply. Seed 23's loop, closed from 0.45 V, settled there: vctl 0.672 V, -23.1 ps. Seed 11's
  held runs found its charge positive up to 0.6458 V (+6.3e-17 C at 0.4856 V, +4.7e-17 C at 0.5085 V, then
  +1.1e-15 C at 0.5885 V) and a balance at 0.6491 V, -18.8 ps; its loops closed from presets were still climbing
  at 0.48 to 0.49 V after 30 and 44 ns (the loop is slow where the charge is small), consistent with that.
- The brief's cheap estimate, the charge at two phase offsets with vctl held at the lock point alone, would miss
  this: at the lock point seed 11's charge falls with the phase error as the nominal's does, and a linear estimate
  there puts its balance within 1 ps of zero error, where its loop in fact goes on to -18.8 ps. The bench therefore
  follows vctl, at the cost of several held runs a seed (doc/costs/mismatch.md).
- The bench's search steps up to 0.08 V before a bracket; a dip of the charge below zero narrower than a step
  would be stepped over (seed 11 between 0.5085 and 0.5885 V is not checked run by run; the closed loops from
  presets had not reached it).

## The row

Expect static_phase_error_mismatch to fail at tt: the nominal circuit balances within 0.3 ps, but seeds whose
pump's charge stays positive past the first balance settle near the supply with about 19 to 23 ps of error
(seed 11: -18.8 ps by the bench; seed 23: -23.1 ps closed loop). The design that holds the row (the pump's
behaviour above about 0.45 V, and its offset under mismatch) is a later step's.
