#!/usr/bin/env python3
"""Bench mismatch (a command bench of signoff): tap-to-tap spacing and static phase error under threshold mismatch.

Run by signoff once a corner (command = "python3 benches/mismatch.py", with $SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_DIR and SIGNOFF_VDD/_CSCALE/_TEMP set). The kit has no mismatch models, so for each of the 20 fixed
seeds below the bench writes a flat copy of the macro's netlist (meas/mismatch.py) in which every transistor of
the IP carries its own delvtrand (a BSIM-CMG instance parameter, V), drawn from numpy's default generator seeded
with that seed, normal with a 15 mV sigma: the line (input stage xin, eight stages, dummy ninth), the samplers'
reference stage and its dummy, the bias, the 19 phase buffers, the samplers and sampler loads, the PFD, the
divider, the pump and the filter. The pump's and filter's transistors come last in the draw, so every other transistor
has the offset that it had when the bench left them out. signoff's own seed does nothing here.

The circuit is spice/patap_top.spice as it stands, flattened (meas/mismatch.closed_macro), its pump and filter in,
with vctl held by a source at the corner's lock point: the vctl at which the nominal circuit (no mismatch) has a
line delay of one 4 GHz period (250 ps, within DELAY_TOL) from the buffered input tap ph0 to the buffered last tap
fbb (the buffer of t8n, in phase with ph). The bench finds it itself on the nominal circuit (meas/mismatch.find_lock,
within the fine-tune range 0.15 V .. vdd - 0.15 V); it starts in preset_band()'s band (the band that the loop locks
on at the corner, the loop bench's preset) and moves to the next faster or slower band when the lock point lies
outside that band's range, and tries the next band too when the lock point falls on an end of the range (keeping
the first band if the next has none), so the band it prints is one whose lock point is inside its fine-tune range.
The pump runs at that band's code in the trim table rtl/icp_trim.memh at 4 GHz's rate code (pump_code), enabled,
the filter's preset off. Sources and loads (meas/mismatch.drive_lines, pump_lines): the forwarded clock from pulse
sources with 15 ps edges through 100 ohm into kit buffers (BUFx4_ASAP7_75t_R) on their own supply; the samplers'
reference input tied to the clock input and the PFD's reference pref to phb0, as in spice/patap.spice (the detector
compares phb0 with fb); every lane phase 20 fF and {cwire}.

Static error (the row static_phase_error_mismatch), always run. In the runs before it went into the sign-off
command it decided all 20 seeds at tt and ss 100 C, 19 at ss 0 C and 18 at ff 0 C
and ff 100 C ('Cost of the mismatch bench', its first section). Each seed's loop is not closed. Its static error is taken as the balance point of its detector and pump with the line's control held,
split into two parts that add. The closed loop moves vctl the way the pump's net charge per cycle pushes it (up for
a positive charge) and settles where that charge first crosses zero that way from the lock point; its static error
is e = t_fb - t_phb0 - period there (buffered last tap against the buffered input tap one period before, rising
edges, the loop bench's static error). (1) The line's part: how e and the detector's input offset d = t_fb - t_phb0
(fb against the nearest edge of phb0, the detector's reference) move with vctl. The nominal macro is held at CURVE_LEVELS vctl from 0 to vdd (meas/mismatch.curve_deck: one ngspice
run, each point with its own operating point from the nominal's lock state, the line stages' source followers
solved at that vctl, a level within CURVE_NEAR_V of the lock point left out), which with the nominal's lock run
gives the line's curve (a monotone cubic through the points; each point read on fb's second edge, CURVE_PERIODS, as
the followers settle in the first period); a seed's e and d at any vctl are its own, from its spacing run at the lock
point, moved by the curve's change from the lock point (the seed's line taken to move with vctl as the nominal's
does), until its own line is held: see 'own points' below. (2) The detector's and pump's part: the charge per
cycle of the seed's detector, pump and filter alone (meas/mismatch.pump_deck: their transistors with the seed's
offsets, vctl held, vbcp and vmid held at the seed's own values, the detector's inputs phb0 and fb driven by B
sources that repeat the seed's own recorded phb0 and fb of its spacing run's last period, fb delayed so that the
offset d is the seed's own at the lock point plus the curve's change; the delay starts at the lock point's, which
the held state of the detector belongs to, and moves to the point's over the first period, fb_ramp, as the closed
loop moves fb: started at the point's delay, the detector took its other branch at seed 163 at ff 0.735 V 0 C, fb
57 to 61 ps late, and gave a charge a whole period off; a point whose up pulse less dn pulse a cycle lies more than
BRANCH_TOL from its fb offset is on that branch and is not taken, the seed undecided, a note for a grid point), a
run with its own operating point (the detector's state held at the seed's saved one; a start that fails is tried
with it guessed, with KLU, then from scratch), read once it has settled: the pump's servos ring for some 20
cycles after fb's move, so no fixed count is read. The charge repeats a pattern of four cycles, so the read is a
mean of four cycles; the point has settled at the first such block whose last three blocks, from cycle 2 on, lie
within PUMP_SETTLE of phase error (or PUMP_SETTLE_REL of the charge) of each other (meas/mismatch.pump_settle),
and the cycle that ends that block is the point's settle figure. A run lasts PUMP_LENGTHS[0] cycles; a point still
moving at its end runs again from the same start at the next of PUMP_LENGTHS, and a point still moving at the
last is not taken: the seed is undecided (a point of the nominal's grid, a guide only, is taken as it ends, with
a note). Each such point costs about a tenth of a macro run. At the lock point the deck's charge (the mean of
cycles 3 and 4 of its first run, the window of the spacing run) is checked against the spacing run's own (the
macro's pump charge there): the largest difference over the seeds near their balance there, as phase error, is split_check_ps. The
search (meas/mismatch.split_step): the nominal's charge along the line's curve on a grid of points GRID_DV apart
over 0 .. vdd (one ngspice run) guides it; a circuit's charge is taken as that grid plus an offset that is linear
between its own measured points (constant beyond them); each next point is the first zero of that ahead of the lock
point (at most PUMP_STEP_V beyond the furthest point; inside the first bracket of points of opposite sign once there
is one, or its middle when the last point did not halve it), until the bracket's ends differ in e by 2 BALANCE_TOL
or less, or the zero moves e by BALANCE_TOL or less from a measured point; e* = e at that vctl, from the curve.
Own points: where a seed's balance so found lies more than OWN_SPAN of the curve's move of e from the lock point, the
seed's own macro is held there (one point of curve_deck on the seed's own transistors from its spacing run's state,
the followers solved at that vctl, read like a curve point: deck seedN_lineK); its e and d there against its own at
the lock point give the seed's own move as ke and kd times the curve's (within OWN_SCALE, else the seed is
undecided), the line's part of that seed from then on (e = e_lock + ke x the curve's move, fb's delay in the deck
likewise with kd). The balance is then searched again from the own point (a point of the deck there with fb so
moved, then secant steps along the charge's slope between the earlier search's points on either side, at most
OWN_STEPS, to the same BALANCE_TOL; without such a slope or when the steps do not close, the search above from the
lock point and the own point); when that moves the balance more than OWN_SPAN of curve from the own point, a second
own point there and a search again (OWN_POINTS). The split alone, with each seed's line taken to move as the
nominal's, read 1.7 to 2.0 ps of a 33 to 50 ps move off at tt (3 to 5 %; seeds 163, 127 and 67, own lines held by
hand, schematic). The
range is the whole supply, 0 .. vdd: at vctl 0 the pump's down current has no headroom and at vdd its up current
none, so the charge changes sign inside it, and a balance near a rail (the pump out of compliance) is the loop's
static error there, decided like any other. The nominal's own balance gives static_nominal_ps. The figure is the
largest |e*| over the seeds. Against closed loops of the same seeds from the loop bench's preset (make
mismatch-loop, benches/mismatch_loop.py; schematic): at tt seeds 163, 127 and 67 within 0.05, 0.01 and 0.26 ps, at
ss 0.665 V 0 C seeds 199, 163 and 67 within 0.32, 0.19 and 0.24 ps, at ff 0.735 V 0 C seeds 199, 163, 67 and 127
within 0.86, 0.03, 0.15 and 0.57 ps (the bench low at 199, which balances mid-range there, where about 0.6 ps is the
closed loop's ripple on vctl that a held vctl leaves out; doc/mismatch-static-error.md,
its last section; before the own points, the second edge and fb moved in, 1.12 to 3.57 ps at tt, the bench low by 4
to 7 % at seeds near the lower rail, and 0.25 to 1.31 ps at ff 0 C, seed 163's balance there on the detector's other
branch). Cost of the own points and the longer curve points: about a quarter of the bench's run, 3 to 5 minutes of
one core a corner (at tt 18 own points, 241 s, and 22 points of the detector-and-pump deck, 58 s, of 1229 s of
decks; at ff 0 C 14 own points and 21 deck points, 22 % of the decks' time; the curve, its points 3.3 periods
instead of 2.3, 6 to 29 s more).

Undecided is never a pass. A seed is undecided when its points fail to start or solve (the static part's retries,
at most STATIC_RETRIES, are a budget of their own: the spacing runs' MAX_RETRIES is never touched by them), when a
point has not settled after running on, or when PUMP_MAX_RUNS points do not decide it; without the line's curve or
the nominal's grid every seed is. With seeds undecided and some decided, the decided seeds' largest |e*| is printed
as static_error_ps, a lower bound on the figure, whatever its value, with static_undecided = N, static_bound = 1 and
a comment line that says it is a lower bound and names the undecided seeds; with no seed decided no static_error_ps
is printed (static_undecided = N and a comment line say why). The bench reads no limit: signoff judges
static_error_ps against the row static_phase_error_mismatch, and the project's row
static_phase_error_mismatch_decided (static_undecided at most 0) fails wherever a seed is undecided, so a bound never
passes as a figure. Either way the bench ends 0 once the spacing is measured, so that the spacing, seed and sigma
rows keep their figures (a static part that failed the bench took them with it in CI's run of 0abc4b9:
doc/failures/mismatch-static-in-signoff.md).

Detector gain and bandwidth under mismatch (the rows bandwidth_low_mismatch and bandwidth_high_mismatch). The pump
sets the detector's gain K_PD (charge per second of phase error), which sets the loop constant and so the
bandwidth, and a seed's offsets move it. At each decided seed's balance vctl v* the bench runs one more pair of
points of the seed's detector-and-pump deck, fb GAIN_DT before and GAIN_DT after the balance's offset (its own
scale kd of the curve), read as every point (settled); K_PD is their charges' difference over 2 GAIN_DT
(meas/mismatch.pair_gain, fixed vctl, like the nominal's gain pair at the lock point and the detector bench's
gain). The balance's own points do not give it: they lie within BALANCE_TOL of e of each other, where their
settling (PUMP_SETTLE) is of the size of their difference, and the lock point lies up to 60 ps away. The loop
constant a cycle is the model's (model.loop.loop_k) with the seed's K_PD in place of the nominal's:
K = K_PD (K_DL + d offset/d vctl) / C_vctl, the line's gain K_DL from the bench's own curve (kd times the slope of
fb's offset d against vctl, meas/mismatch.curve_slope, at v*), the offset slope and the capacitance on vctl C_vctl
from the corner's parameter set (the one that the loop bench's preset at the corner names: corner_params); the
bandwidth is the closed-loop -3 dB frequency of H(z) at the 4 GHz period (model.loop.bandwidth_hz, the model
bench's computation for bandwidth_low and bandwidth_high; 1e9 where K >= 0.828 leaves no -3 dB point). The
nominal gets the same at its own balance. A seed whose balance or gain pair is not decided leaves its gain
undecided: then the figures are the decided seeds' (bw_mismatch_min_mhz an upper bound on the least,
bw_mismatch_max_mhz a lower bound on the greatest) with bw_mismatch_undecided = N, bw_mismatch_bound = 1 and a
comment line; with none decided no figure is printed; the project's row bandwidth_mismatch_decided
(bw_mismatch_undecided at most 0) fails wherever a seed is undecided, as static_undecided does for the static error.
The model's own loop at the corner is printed beside them for comparison (model_loop_lines).

Runs: the first run starts with every net at 0 V (uic: the kit buffers' operating point does not solve from
ngspice's own first guess), lasts START_PERIODS and is not measured: it only gives the first nominal run a state to
start from. Every measured run starts from a saved state at a rising clock edge, solved as an operating point:
every net of the macro held by .ic at the saved value but the bias block's and its input iref's and the pump's and
filter's, which the operating point solves with the run's own offsets and vctl from the saved values as first
guesses (.nodeset: the pump's replica and servo amplifiers are DC loops whose transient settling would take many
cycles), and the nodes that nothing holds (the kit buffers' internal nodes) guessed from an earlier run's operating
point. Nominal search runs start from the previous one and last SEARCH_PERIODS; each seed starts from the nominal
run at the lock point (the same state for every seed, not the previous seed's) and lasts SEED_PERIODS (a seed whose
spacings had not settled by then runs once more from the same start for SEED_LONG_PERIODS). A start is
checked before its run is measured (meas/mismatch.check_start): every bias net within the supply and within
START_TOL of its saved value (not for the first nominal run, whose saved bias had not settled), every net of the
pump and filter within the supply, the supply current under MAX_SUPPLY_A. A start with its free nodes guessed is
solved by direct iteration alone, with KLU; one that does not solve or fails the check is run again from the saved
state with Sparse (SOLVERS, deck TAG_sparse), then from 0 V for COLD_PERIODS (deck TAG_restart); a start at a vctl
more than FAR_V from its saved state's is solved by KLU with gmin stepping allowed (SOLVERS_FAR: KLU, then
Sparse), then from 0 V. A seed's first run is solved by direct iteration (DC_SOLVER) from its own bias block, pump
and filter solved alone with its offsets (dc_start: meas/mismatch.dc_deck, every other net held at the saved value;
deck TAG_dc), its failure no retry (dc_start_misses counts them), then as a start far from its saved state (deck
TAG_again, then TAG_sparse, TAG_restart). Each retry is printed and
counted (the figure retries; at most MAX_RETRIES in the bench, then the bench fails); a run whose measurement fails
fails the bench. Measured over the last WINDOW periods of each run: for each side
(ph0..ph7 then fbb; phb0..phb7 then fb) and each edge (rising, falling) of the loaded phases, the eight spacings
and their errors against the mean of the eight; a run fails when a spacing still moves by more than SETTLE_TOL over
the window. A seed's spacing figure is its largest |error| over the two sides, two edges and eight spacings, from
its run at the lock point.

Prints (name = number): spacing_error_ps (the worst over seeds: the row tap_spacing), spacing_median_ps (the median
over seeds of each seed's worst), spacing_nominal_ps (the same figure with no mismatch), spacing_ph_rise_ps (the
worst over seeds of the ph side's rising edges alone), worst_seed, seeds, vt_sigma_mv (the standard deviation of
every offset applied, over every transistor and seed), vt_mean_mv, transistors (with an offset, per seed),
vctl_lock_v, line_delay_ps (nominal, at vctl_lock_v), phase_edge_ps (the longest 20-80 % edge of the loaded
phases in the nominal run), band, pump_code, retries (runs made again after a failed start), dc_start_misses
(seeds whose start from their own bias and pump failed), static_nominal_ps (the nominal circuit's |e*|),
static_retries (runs of the static part made again), pump_points (points of the detector-and-pump deck run),
own_points (the seeds' own points), curve_check_ps (the line's curve against the nominal's other held search runs
of the lock band, when there are any), split_check_ps (above, over the split_check_seeds seeds whose macro
charge at the lock point lies within SPLIT_NEAR of phase error of zero), then static_error_ps (the largest |e*|
over the seeds: the row static_phase_error_mismatch), static_signed_ps (that seed's e*, signed: positive = fb
late, the line slow), static_median_ps, static_worst_seed, static_worst_vctl_v (its balance vctl),
static_undecided (0) and static_bound (0); with seeds undecided, as above (static_decided_seeds, the count of
decided seeds, beside them); then each decided seed's kpd_seedN_fc_per_ps (K_PD, fC per ps) and k_seedN (K a
cycle), kpd_nominal_fc_per_ps, k_nominal, bw_nominal_mhz, kdl_curve_ps_per_v and c_vctl_ff (the nominal's, at its
balance), kpd_lock_fc_per_ps (the nominal's pair at the lock point, fb there and GAIN_DT later, each point read on
its own to PUMP_SETTLE, so coarser than a gain pair: it scales PUMP_SETTLE and a gain pair's floor), the model's own
kdl_model_ps_per_v (at vctl_lock_v), model_lock_vctl_v, kpd_model_fc_per_ps, k_model and bw_model_mhz, then
kpd_min_fc_per_ps, kpd_min_seed, bw_at_kpd_min_mhz, kpd_max_fc_per_ps, kpd_max_seed, bw_at_kpd_max_mhz (the least
and greatest K_PD, their seeds and the bandwidth at each), k_mismatch_min,
k_mismatch_max, bw_mismatch_min_mhz, bw_mismatch_min_seed (the row bandwidth_low_mismatch), bw_mismatch_max_mhz,
bw_mismatch_max_seed (the row bandwidth_high_mismatch), gain_decided_seeds, bw_mismatch_undecided and
bw_mismatch_bound (gain_verdict); pump_settle_cycles and pump_settle_seed (the largest settle figure over the
seeds' points, and its seed), pump_settle_nominal_cycles (over the nominal's points: its gain pairs and balance;
the grid's too) and pump_runs_on (points run again, longer, because they were still moving). Each seed's e*, its
balance vctl and its points (vctl, charge per cycle), the split's balance before its own points, each own point's
e, ke and kd, and its gain, line gain, C_vctl, K, bandwidth and its points' settle figures are printed on stderr
for reading. Exits 1 when
any run or measurement of the spacing part fails; the static part never changes the exit status.

    python3 benches/mismatch.py                 the bench (through signoff; it takes no argument)
The lock point's search and the static part are always run, on every seed and every transistor: no switch gives the
bench a lock point, leaves a part out, or narrows the draw (argparse refuses any argument). The diagnostics that
narrow which offsets are applied or how many seeds run are benches/mismatch_diag.py's, which runs this bench's
run_bench() with its selection; signoff runs this file (signoff/patap.toml).
"""
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.io import MeasError, read_waves  # noqa: E402
from meas.mismatch import (PH, PHASE_NETS, PHB, NotSettled, OutOfRange, apply_offsets, check_start,  # noqa: E402
                           closed_macro, curve_at, curve_deck, curve_point, curve_slope, dc_deck, dc_part, deck_body,
                           detector_offset,
                           draw_offsets, edge_chain, edge_time, find_lock, free_guess, line_curve, offset_mask,
                           op_listing, pair_gain, period_table, pump_deck, pump_lines, pump_part, pump_settle,
                           split_step, state_nets, summary, tap_spacing, window_charge)
from meas.spice import env_path, run_deck, run_folder  # noqa: E402
from model.loop import offset_slope, vctl_capacitance  # noqa: E402
from model.trim import TrimError, load_table  # noqa: E402

SEEDS = (11, 23, 37, 41, 53, 67, 79, 83, 97, 101, 113, 127, 131, 149, 151, 163, 173, 181, 191, 199)
SIGMA_V = 0.015
PERIOD = 250e-12
START_PERIODS = 8        # the first run, from every net at 0 V (not measured): the bias charges the line's gates
                         # in about 2 ns, and the next run's operating point solves the bias (after 12 periods
                         # the next run's spacings moved by 0.05 ps at most after its first period, schematic,
                         # this bench at tt)
COLD_PERIODS = 40        # a measured run from every net at 0 V (the last retry of a failed start): seed 199 at ff
                         # 0.735 V, whose offsets move vbn by 0.16 V and rbias's x1 by 0.15 to 0.18 V (past
                         # START_TOL, so its start from the nominal state fails), began to switch only about 2.7 ns
                         # after 0 V (its bias charging), and its last tap's delay then fell by 5.3 ps from 5 to
                         # 9.7 ns (a time constant of about 1.5 ns); from 40 periods its spacings move by under 0.1 ps
                         # over the window, from 14 the line had switched for under 1 ns (schematic, this bench)
SEARCH_PERIODS = 6       # a nominal search run, from the previous one: after the search's largest vctl step at tt
                         # (0.35 to 0.15 V) a spacing moved by 0.14 ps from the run's third period to its sixth,
                         # 0.05 ps from its fourth (schematic, this bench at tt)
SEED_PERIODS = 4         # a seed run, from the nominal state: a spacing moves by under 0.1 ps after its first
                         # period, and the measured chains start after that period; each seed's figure lay within
                         # 0.03 ps of a 7-period run's at tt and ss 100 C with 4.5 periods, within 0.09 ps with 4
                         # (schematic, this bench with the loop held open and no pump)
SEED_LONG_PERIODS = 10   # a seed run whose spacings had not settled over SEED_PERIODS runs once more from the same
                         # start this long (seed 53 at ss 0.665 V 0 C on band 4, the loop bench's preset there in
                         # the design inputs of that run; band 3 in the present ones, spice/loop_presets.inc: a
                         # spacing moved by 0.58 ps over the window after 4 periods; schematic, this bench)
START_TOL = 0.15         # V: a bias net's start may lie this far from its saved value (a seed's offsets move
                         # vbp and vbn by about 20 mV)
MAX_SUPPLY_A = 0.05      # A: the supply current of a start (about 3 mA at tt)
MAX_RETRIES = 4          # runs made again after a failed start, at most, in the bench
SOLVERS = [("klu gminsteps=0 srcsteps=0", "klu"), ("gminsteps=0 srcsteps=0", "sparse")]
                         # a start with its free nodes guessed: direct iteration alone (a start that does not
                         # solve fails in a few seconds), with KLU (a seed run takes about 0.85 of Sparse's time),
                         # then with Sparse. Either alone failed once (schematic, this bench's decks run alone): seed
                         # 53 at ss 0 C did not solve with KLU (Sparse solved it directly), seed 163 at ss 100 C
                         # needed Sparse's source stepping (100 s; KLU solved it directly)
SOLVERS_FAR = [("klu", "klu"), ("", "sparse")]
                         # a start at a vctl more than FAR_V from its saved state's: the pump's amplifiers and
                         # replica, solved by the operating point, start far from their guesses, and direct
                         # iteration failed with both solvers at tt (band 6, 0.35 to 0.55 V); KLU with gmin
                         # stepping solved it (about 7 s more than directly). Steps of 0.03 and 0.05 V solved
                         # directly (schematic, this bench's decks run alone). A seed's first run, whose offsets
                         # move the pump's amplifiers as far, is solved so too (seed 11 at tt did not solve
                         # directly with either solver)
FAR_V = 0.06
DC_SOLVER = "klu gminsteps=0 srcsteps=0"
                         # a seed's first run: direct iteration alone, with KLU, from its own bias block, pump and
                         # filter solved alone (dc_start), then SOLVERS_FAR. Gmin stepping starts every node of the
                         # macro from 0 V: seeds 11 and 23 at tt took 8.1 and 12.7 s for the deck's start and two
                         # time steps, against 0.4 s for the bias and pump deck and 0.6 s for the deck started from
                         # it, whose operating point was gmin stepping's within 1e-7 V at every node (schematic, the
                         # decks of CI's run of 0051b27 run alone). Not a direct start from the saved state first:
                         # it failed for 14 seeds of 20 at tt, 5 of them after 6 to 15 s of ngspice's own further
                         # tries (doc/costs/mismatch.md, section "The seeds' first operating points")
WINDOW = 2               # periods measured at the end of a run
STEP = 4e-12             # largest time step (the edge errors move by under 0.1 ps from a 1 ps step)
SETTLE_TOL = 0.5e-12     # a spacing may move by at most this over the window (else the run had not settled)
MAX_SEARCH = 7           # nominal runs of the vctl search in one band, at most
PUMP_LENGTHS = (20, 34, 56)
                         # cycles of a run of the detector-and-pump deck (one point). Its first cycle carries the start
                         # (the detector's state from the saved one, fb moved to the point over that cycle); then the
                         # pump's servos settle with a ring of about 22 cycles, and the charge repeats a pattern of
                         # four cycles, so no fixed count is read: the read is the first mean of four cycles whose
                         # last three such blocks (from cycle 2 on: cycle 13 at the earliest) lie within PUMP_SETTLE
                         # of phase error or PUMP_SETTLE_REL of the charge of each other (meas/mismatch.pump_settle),
                         # its last cycle the point's settle figure. A point still moving at the end of its run runs
                         # again from the same start at the next length, and one still moving after the last is not
                         # taken (the circuit undecided; a point of the nominal's grid, which only guides the search,
                         # is taken as it ends). Seed 101 at tt (schematic: two points of this bench's decks on
                         # 82223e7 run on for 60 cycles, and a gain pair for 40): at the lock point, 10.22 ps of phase
                         # error settled (cycles 45 to 60), read 8.57 ps by the former fixed count (the mean of cycles 2
                         # and 3 of 4), 10.78 ps by this rule at cycle 17; at 0.500 V, -1.22 ps settled, +0.10 ps by
                         # the count, -1.19 ps by this rule at cycle 25 (two blocks instead of three read -1.41 ps at
                         # cycle 15, on the ring); the gain pair at 0.5026 V 0.0343 fC per ps settled, 0.0345 by the
                         # rule at cycle 25 (GAIN_SETTLE_REL). The lengths: over the 144 points and gain pairs of
                         # this bench's run at tt on 9d2b44c (runs of 28 and 56 cycles), 64 settled at cycle 13, 125
                         # by cycle 20, every point by 28 and every gain pair by 33; runs of 20, 34 and 56 cycles
                         # simulate a fifth fewer cycles for them than 28 and 56
PUMP_SETTLE = 0.75e-12   # s of phase error (charge / the nominal's detector gain): the block means may spread by this
PUMP_SETTLE_REL = 0.1    # or by this share of the charge, where that is more
GAIN_SETTLE_REL = 0.02   # a gain pair (two points at one vctl, fb 2 GAIN_DT apart) is read once the difference of
                         # its charges has settled to this share of itself (its block means, as pump_settle): the
                         # points' own PUMP_SETTLE, 0.75 ps of phase error, is of the size of the pair's 4 ps
PUMP_MAX_RUNS = 12       # points of one circuit's balance search, at most, its point at the lock point included
PUMP_STEP_V = 0.3        # V: the largest step of vctl before a bracket (the nominal's grid guides each step)
GRID_DV = 0.05           # V: the spacing of the nominal's grid of points over 0 .. vdd (its charge along the line)
GAIN_DT = 2e-12          # s: the nominal's second point at the lock point, fb this much later: the detector's gain
                         # there (which scales PUMP_SETTLE); a gain pair at a balance has fb this much before and after
BALANCE_TOL = 0.3e-12    # the balance search stops when its next step would move the static error by less
CURVE_LEVELS = 7         # the line's curve: the nominal macro held at this many vctl from 0 to vdd (and its lock
                         # run), each with its own operating point, the stage followers solved at that vctl (a ramp
                         # of vctl lagged by about 0.04 V at 0.1 V a period: the followers' sink is a few uA into
                         # 20 fF; schematic, this bench at tt)
CURVE_NEAR_V = 0.01      # V: a level this close to the lock point is left out (the lock run stands for it)
CURVE_PERIODS = 3.3      # a curve point (the nominal's or a seed's own): the edge measured is fb's second, leaving
                         # phb0 about 1.87 periods in and fb one period and e later (e up to +60 ps near vctl 0).
                         # The operating point solves the stage followers' vs at DC, and the line's switching pumps
                         # them up within the first period (near the lower rail by 5 to 10 mV, 0.0002 to 0.0105 V);
                         # near the lower rail the first edge read 1.5 to 1.8 ps short of the settled figure, the second
                         # 0.11 to 0.13 ps, the third 0.05 to 0.07 ps (seeds 163 and 127 at tt held 40 periods at
                         # 0.0338 and 0.0980 V: +55.21, +56.86, +56.92, settled +56.97 ps; +52.95, +54.33, +54.39,
                         # +54.46 ps); near vdd the second edge within 0.01 ps of the settled figure (seed 67 at
                         # 0.6809 V, 12 periods). On 2.3 periods (the first edge, until this change) the bench read
                         # 1.5 to 1.7 ps low at the seeds near the lower rail (schematic, diagnostic runs outside the bench)
OWN_SPAN = 5e-12         # s: a seed's own line is held at its balance when the balance lies more than this much of
                         # the line's curve (e's move) from the nearest vctl where its own line was held (the lock
                         # point, or an own point before); the split's line part, taken from the nominal's shape,
                         # was off by 3 to 5 % of the move (seeds 163, 127 and 67 at tt: 2.03, 1.68 and 1.72 ps over
                         # about 50, 40 and 33 ps of curve), so under 0.3 ps within this span
OWN_POINTS = 2           # own points of a seed, at most (the second only when the balance searched again moved more
                         # than OWN_SPAN of curve from the first)
OWN_STEPS = 4            # points of the search again near a seed's own point, at most, before the search from the
                         # lock point (a secant from the slope of the search before: 1 or 2 points where the own point
                         # moved e by a few ps)
BRANCH_TOL = 62.5e-12    # s: a point of the detector-and-pump deck is on the detector's branch of the closed loop
                         # when its up pulse less its dn pulse, a cycle, lies within this (a quarter period) of fb's
                         # offset against the reference there; on the other branch it lies a whole period off
                         # (seed 163 at ff 0.735 V 0 C, fb 57 to 61 ps late at vctl 0 .. 0.042 V, started there:
                         # dn 212 ps, up 16 to 24 ps, a charge of -1.69e-14 C a cycle at 0.0422 V; with fb moved
                         # there over the first period, fb_ramp, up 80 to 92 ps, dn 24 to 28 ps, -0.75e-15 C)
OWN_SCALE = (0.5, 2.0)   # a seed's own line must move e and d within these times the nominal's curve's move between
                         # the lock point and its own point (else the point is not the line's, and the seed undecided)
SPLIT_NEAR = 10e-12      # s: split_check_ps takes the seeds whose macro charge at the lock point is within this much
                         # phase error of zero (near their balance, where the check bears on e*)
STATIC_RETRIES = 12      # runs of the static part made again after a failed start or solve, at most (its own
                         # budget: the spacing runs' MAX_RETRIES is never touched by it)
TRIM_FILE = os.path.join(ROOT, "rtl", "icp_trim.memh")
RATE_CODE = 2            # the trim table's rate code of 4 GHz (the table's line 16 x rate code + band)
DELAY_TOL = 2.5e-12      # the search stops when the nominal line delay is this close to one period
VCTL_MARGIN = 0.15       # the fine-tune range: vctl from this to vdd less this


def preset_band(cscale, temp):
    """The band at which the vctl search starts: the loop bench's preset band at the corner (cscale tells the
    process: 1.2 slow, 1.0 typical, 0.8 fast; the temperature the two slow and the two fast corners apart) and at the
    wire load of $SIGNOFF_HEADER's cwire, read from the generated spice/loop_presets.inc (tools/loop_presets.py: the
    band on which the model's band search at 4 GHz ends, as patap_ctrl searches); the search moves from there only
    when the lock point lies outside that band's fine-tune range. MeasError where the file or the corner's preset
    is missing or garbled."""
    from tools.loop_presets import PresetsError, find_preset, header_corner, read_presets
    try:
        _, _, cwire = header_corner(env_path("SIGNOFF_HEADER"))
        return find_preset(read_presets(), cwire, cscale=cscale, temp=temp).band
    except PresetsError as exc:
        raise MeasError(f"the loop bench's preset band: {exc}") from None


def corner_params(cscale, temp):
    """The corner's parameter set (model.params.Params: the model bench's block measurements, made by make
    design-inputs), the one that the loop bench's preset at the corner and at $SIGNOFF_HEADER's cwire names (its
    set, read from the generated spice/loop_presets.inc): it gives the capacitance on vctl of the seeds' loop
    constants and the model's own loop constant at the corner. MeasError where the preset, the file or its
    contents are missing or garbled."""
    from model.params import Params, ParamsError
    from tools.loop_presets import PresetsError, find_preset, header_corner, read_presets
    try:
        _, _, cwire = header_corner(env_path("SIGNOFF_HEADER"))
        path = find_preset(read_presets(), cwire, cscale=cscale, temp=temp).set_path
        return Params.load(os.path.join(ROOT, path)), path
    except (PresetsError, ParamsError, OSError, KeyError, TypeError) as exc:
        raise MeasError(f"the corner's parameter set: {exc}") from None


def loop_of(kpd_c_per_s, line_s_per_v, c_f, period_s):
    """(K, f_3dB in Hz) of a circuit's loop: the loop constant a cycle K = K_PD x the line's gain / C_vctl
    (model.loop.gain_per_cycle, the model's loop_k with this K_PD and line gain) and the closed-loop -3 dB bandwidth
    of H(z) at the period (model.loop.bandwidth_hz, the model bench's bandwidth_low and bandwidth_high; inf where K
    is 0.828 or more, which has no -3 dB point below half the rate). MeasError for a factor that is not a positive
    number, or a K of 2 or more (an unstable loop: no bandwidth)."""
    from model.loop import bandwidth_hz, gain_per_cycle
    from model.params import ParamsError
    try:
        k = gain_per_cycle(kpd_c_per_s, line_s_per_v, c_f)
        return k, bandwidth_hz(k, period_s)
    except ParamsError as exc:
        raise MeasError(f"the loop constant: {exc}") from None


def mhz_text(bw_hz):
    """A bandwidth as printed (MHz, 3 decimals); 1e9 where it is infinite (no -3 dB point), as the model bench."""
    return f"{bw_hz / 1e6:.3f}" if np.isfinite(bw_hz) else "1e9"


def model_loop_lines(params, band, code, vctl):
    """The model's own loop at the corner for comparison, from its parameter set (model.loop, as the model bench):
    its lock vctl of the period on the bench's band and pump code (model_lock_vctl_v), its K_PD there
    (kpd_model_fc_per_ps), K (k_model) and f_3dB (bw_model_mhz), and its K_DL at the bench's lock point
    (kdl_model_ps_per_v); a comment line where the model has no lock point on the band. Returns stdout lines."""
    from model.loop import bandwidth_hz, detector_gain, lock_point, loop_k
    from model.params import ParamsError
    try:
        out = [f"kdl_model_ps_per_v = {params.kdl(band, vctl) * 1e12:.2f}"]
        v_m = lock_point(params, band, PERIOD, code=code)
        if v_m is None:
            return out + [f"# the model has no lock point of {PERIOD * 1e12:.0f} ps on band {band} at code {code}"]
        k = loop_k(params, band, v_m, code)
        return out + [f"model_lock_vctl_v = {v_m:.4f}",
                      f"kpd_model_fc_per_ps = {detector_gain(params, code, v_m) * 1e3:.5f}",
                      f"k_model = {k:.5f}", f"bw_model_mhz = {mhz_text(bandwidth_hz(k, PERIOD))}"]
    except ParamsError as exc:
        return [f"# the model's own loop constant: {exc}"]


def gain_verdict(gains, failed):
    """The lines of the detector gain's and bandwidth's figures from the seeds whose gain is decided [(seed, K_PD
    C/s, K, f_3dB Hz)] and those whose gain is not [(seed, reason)]: kpd_min_fc_per_ps and kpd_max_fc_per_ps (the
    least and greatest K_PD, fC per ps) with their seeds and the bandwidth there (bw_at_kpd_min_mhz,
    bw_at_kpd_max_mhz), k_mismatch_min and k_mismatch_max (the least and greatest K), bw_mismatch_min_mhz
    and bw_mismatch_max_mhz (the least and greatest bandwidth) with their seeds, gain_decided_seeds,
    bw_mismatch_undecided (N) and bw_mismatch_bound. With seeds undecided and some decided, the figures are the
    decided seeds' (the least an upper bound on the least, the greatest a lower bound on the greatest), with
    bw_mismatch_bound = 1 and a comment line that says so; with none decided, no figure, bw_mismatch_undecided = N
    and a comment line; with no seed at all, a comment line only. No limit is read: signoff judges the figures,
    and the project's row on bw_mismatch_undecided fails on an undecided seed. Returns stdout lines."""
    if not gains and not failed:
        return ["# bw_mismatch_min_mhz: no seed was run"]
    undecided = f"{len(failed)} of {len(failed) + len(gains)} seeds' gains undecided " \
                f"({', '.join(str(f[0]) for f in failed)})"
    if not gains:
        return [f"bw_mismatch_undecided = {len(failed)}",
                f"# bw_mismatch_min_mhz and bw_mismatch_max_mhz not printed: {undecided}, none decided"]
    lo_g, hi_g = min(gains, key=lambda g: g[1]), max(gains, key=lambda g: g[1])
    lo_b, hi_b = min(gains, key=lambda g: g[3]), max(gains, key=lambda g: g[3])
    out = [f"kpd_min_fc_per_ps = {lo_g[1] * 1e3:.5f}", f"kpd_min_seed = {lo_g[0]}",
           f"bw_at_kpd_min_mhz = {mhz_text(lo_g[3])}",
           f"kpd_max_fc_per_ps = {hi_g[1] * 1e3:.5f}", f"kpd_max_seed = {hi_g[0]}",
           f"bw_at_kpd_max_mhz = {mhz_text(hi_g[3])}",
           f"k_mismatch_min = {lo_b[2]:.5f}", f"k_mismatch_max = {hi_b[2]:.5f}",
           f"bw_mismatch_min_mhz = {mhz_text(lo_b[3])}", f"bw_mismatch_min_seed = {lo_b[0]}",
           f"bw_mismatch_max_mhz = {mhz_text(hi_b[3])}", f"bw_mismatch_max_seed = {hi_b[0]}",
           f"gain_decided_seeds = {len(gains)}", f"bw_mismatch_undecided = {len(failed)}",
           f"bw_mismatch_bound = {int(bool(failed))}"]
    if failed:
        out.append(f"# bw_mismatch_min_mhz is an upper bound on the least and bw_mismatch_max_mhz a lower bound on "
                   f"the greatest: {undecided}; the figures are the decided seeds'")
    return out


def measure(folder, wave_file, vdd, periods):
    """Spacing figures of one run: {worst, ph_rise, delay, edge, error} (s); error: the mean over the window of the
    buffered last tap fb's rising edge less the buffered input tap phb0's one period before, less the period."""
    waves = read_waves(os.path.join(folder, wave_file), PH + PHB)
    t_to = periods * PERIOD
    last = t_to - 1.3 * PERIOD              # a chain (about one period long) must end inside the run
    worst, ph_rise, delays = 0.0, None, []
    for names in (PH, PHB):
        for rising in (True, False):
            rows = edge_chain(waves, names, vdd / 2, rising, last - WINDOW * PERIOD, last, min_gap=1e-12)
            if rows.shape[0] < WINDOW:
                raise MeasError(f"{names[0]}: {rows.shape[0]} periods measured, need {WINDOW}")
            rows = rows[-WINDOW:]
            res = tap_spacing(rows, settle_tol=SETTLE_TOL)
            worst = max(worst, res["worst"])
            delays.append(float(res["spacings"].sum()))
            if names is PH and rising:
                ph_rise = res["worst"]
            if names is PHB and rising:
                error = float(np.mean(rows[:, -1] - rows[:, 0])) - PERIOD
    edge = max(edge_time(waves["time"], waves[n], vdd, r, last - WINDOW * PERIOD, last)
               for n in PH + PHB for r in (True, False))
    return {"worst": worst, "ph_rise": ph_rise, "delay": float(np.mean(delays)), "edge": edge, "error": error}


def fb_ramp(body, shift, period):
    """A detector-and-pump deck (meas/mismatch.pump_deck) whose fb delay starts each point at `shift` (s: the delay
    that repeats the saved run's own fb, consistent with the detector's held state) and moves linearly to the point's
    own delay over the first period, instead of starting there: the detector then follows fb to its new place as in
    the closed loop, where a start at the new place put it on its other branch (fb a whole period off; module text).
    MeasError when the deck does not have the delay source's lines once each."""
    old_v, old_r = "\nvtau ntau 0 dc ", "\nrtau ntau 0 1meg\n"
    if body.count(old_v) != 1 or body.count(old_r) != 1:
        raise MeasError("the detector-and-pump deck has no single delay source vtau ntau (its form changed)")
    ramp = (f"\nrtau ntgt 0 1meg\nvlock nlock 0 dc {shift * 1e12:.6f}\nrlock nlock 0 1meg\n"
            f"btau ntau 0 v = v(ntgt) + (v(nlock) - v(ntgt)) * max(0, 1 - time / {period:.6g})\n")
    return body.replace(old_v, "\nvtau ntgt 0 dc ").replace(old_r, ramp)


def high_time(t, v, level, t_from, t_to):
    """The time (s) that v spends above level between t_from and t_to, v linear between its samples. MeasError for
    unequal or unordered tables or a window outside them."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise MeasError("high_time: time and value must be equal finite tables, time strictly in order")
    if not t[0] - 1e-14 <= t_from < t_to <= t[-1] + 1e-14:
        raise MeasError(f"high_time: window {t_from:.4g} .. {t_to:.4g} s outside the record")
    inner = (t > t_from) & (t < t_to)
    tt = np.concatenate([[t_from], t[inner], [t_to]])
    vv = np.concatenate([[np.interp(t_from, t, v)], v[inner], [np.interp(t_to, t, v)]]) - level
    a, b, dt = vv[:-1], vv[1:], np.diff(tt)
    both = (a > 0) & (b > 0)
    cross = (a > 0) != (b > 0)
    frac = np.where(cross, np.where(a > 0, a, b) / np.where(cross, np.abs(a - b), 1.0), 0.0)
    return float(np.sum(dt * both) + np.sum(dt * frac))


def static_verdict(static, failed):
    """The static figure's lines from the decided seeds [(|e*|, e*, seed, vctl)] and the undecided ones [(seed,
    reason)]. With every seed decided, the largest |e*| is the figure (static_undecided = 0, static_bound = 0); with
    seeds undecided and some decided, the decided seeds' largest is printed as the figure, a lower bound whatever its
    value, with static_undecided = N, static_bound = 1 and a comment line that says so; with none decided, no figure,
    static_undecided = N and a comment line; with no seed at all, a comment line only. No limit is read: signoff
    judges the figure, and the project's row on static_undecided fails on an undecided seed. Returns stdout lines."""
    if not static and not failed:
        return ["# static_error_ps: no seed was run"]
    undecided = f"{len(failed)} of {len(failed) + len(static)} seeds undecided ({', '.join(str(f[0]) for f in failed)})"
    if not static:
        return [f"static_undecided = {len(failed)}", f"# static_error_ps not printed: {undecided}, none decided"]
    worst = max(static)
    out = [f"static_error_ps = {worst[0] * 1e12:.3f}", f"static_signed_ps = {worst[1] * 1e12:.3f}"]
    if not failed:
        out.append(f"static_median_ps = {float(np.median([m[0] for m in static])) * 1e12:.3f}")
    out += [f"static_worst_seed = {worst[2]}", f"static_worst_vctl_v = {worst[3]:.4f}",
            f"static_decided_seeds = {len(static)}", f"static_undecided = {len(failed)}",
            f"static_bound = {int(bool(failed))}"]
    if failed:
        out.append(f"# static_error_ps is a lower bound: {undecided}; the figure is the decided seeds' largest")
    return out


def main(argv=None):
    """The sign-off bench: every seed of SEEDS, every transistor's offset. It takes no argument (argparse refuses
    any, exit 2): the diagnostics that narrow the draw are benches/mismatch_diag.py's."""
    ap = argparse.ArgumentParser(description="bench mismatch: tap spacing and static error under mismatch (no "
                                 "argument; diagnostics: benches/mismatch_diag.py)")
    ap.parse_args(argv)
    return run_bench(SEEDS)


def run_bench(seeds, only=None, only_inst=None):
    """The bench on `seeds` (a list of SEEDS' seeds); only / only_inst (lists of cell names / instance paths, at
    most one of them given) keep the offsets of those transistors alone (meas/mismatch.offset_mask), each seed's
    draw the full run's: a diagnostic's selection, which main() never passes. Prints the figures; returns the exit
    status."""
    try:
        folder = run_folder()
        netlist = env_path("SIGNOFF_NETLIST")
        env_path("SIGNOFF_HEADER")
        vdd = float(os.environ["SIGNOFF_VDD"])
        cscale = float(os.environ["SIGNOFF_CSCALE"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as exc:
        print(f"mismatch: FAIL: corner variables missing or garbled: {exc}", file=sys.stderr)
        return 1
    except MeasError as exc:
        print(f"mismatch: FAIL: {exc}", file=sys.stderr)
        return 1
    try:
        flat, devices, owner = closed_macro(netlist, ROOT)
        try:
            trim = load_table(TRIM_FILE)
        except TrimError as exc:
            raise MeasError(str(exc)) from None
        # the full draw for every transistor; a diagnostic's selection only masks it (meas/mismatch.offset_mask)
        mask, counts = offset_mask(devices, owner, cells=only, insts=only_inst)
        if counts:
            print("offsets only on " + ", ".join(f"{n} ({c} transistors)" for n, c in counts.items())
                  + f": {int(mask.sum())} of {len(devices)} (a diagnostic)", file=sys.stderr)
        band = preset_band(cscale, temp)
        nets = state_nets(flat)

        retries = []
        dc_misses = []          # seed runs whose start from their own bias and pump (dc_start) failed
        static_retries = []     # the static part's runs have a budget of their own, so that their failed starts
                                # never take the spacing runs' retries

        def dc_start(name, lines, state, vctl):
            """{net: V} of the bias block, pump and filter of `lines` solved alone (meas/mismatch.dc_deck), every
            other net held at the saved state's value, or None (said on stderr) where that deck fails."""
            try:
                body, solved = dc_deck(dc_part(lines), state, band, vctl, trim[16 * RATE_CODE + band])
                vals, _ = run_deck(name, body, folder=folder, levels=(), need=[f"dc_{k}" for k in range(len(solved))])
            except MeasError as exc:
                print(f"{name}: the bias block, pump and filter alone did not solve ({exc})", file=sys.stderr)
                return None
            return {n: vals[f"dc_{k}"] for k, n in enumerate(solved)}

        def run(tag, lines, vctl, periods, start, snap=True, tol=START_TOL, far=False, dc_first=False):
            """One run of the macro: start None (every net at 0 V, COLD_PERIODS) or (state, guess) of an earlier run.
            snap: print the state at the run's last rising clock edge (for a later run). tol: check_start's bound on
            a bias net's distance from the saved state (None after the first run from 0 V, whose bias had not
            settled). Returns measure()'s figures with state and guess (the free nodes of its operating point, None
            for a run from 0 V), q, the pump's net charge per cycle into the held vctl over the last WINDOW periods,
            and wave (the waveform table's path) and periods. far: the run's vctl lies more than FAR_V from the saved
            state's (SOLVERS_FAR). dc_first: first from the bias block, pump and filter solved alone (dc_start), by
            direct iteration (DC_SOLVER); where that fails, the solvers of far or not."""
            need = [f"state_{i}" for i in range(len(nets))] if snap else []

            def deck(name, p, st, options):
                ic, guess = st if st is not None else (None, None)
                return deck_body(lines, band, vctl, f"{name}.txt", p, PERIOD, STEP, ic=ic, guess=guess,
                                 snap_nets=nets if snap else (), options=options, save_only=True,
                                 drive=pump_lines(trim[16 * RATE_CODE + band]),
                                 save=("i(vvctl)",), probes=PHASE_NETS)

            listing, name = None, tag
            if start is not None and dc_first and start[1]:
                # from the seed's own bias block, pump and filter solved alone, by direct iteration; a failure is no
                # retry: the start then goes on as a far one
                dc = dc_start(f"{tag}_dc", lines, start[0], vctl)
                try:
                    if dc is None:
                        raise MeasError("no start from the bias block, pump and filter alone")
                    vals, text = run_deck(tag, deck(tag, periods, ({**start[0], **dc}, start[1]), DC_SOLVER),
                                          folder=folder, levels=(), need=need)
                    listing = op_listing(text)
                    check_start(listing, start[0], vdd, tol, MAX_SUPPLY_A)
                except MeasError as exc:
                    listing = None
                    dc_misses.append(tag)
                    print(f"{tag}: the start from its own bias and pump failed ({exc}); not a retry",
                          file=sys.stderr)
            if start is not None and listing is None:
                # with the free nodes guessed, the operating point solves by direct iteration, or not at all
                # (then the other solver is tried); without them it may need gmin stepping
                tries = (SOLVERS_FAR if far else SOLVERS) if start[1] else [("", "")]
                for k, (options, solver) in enumerate(tries):
                    name = (f"{tag}_again" if dc_first else tag) if k == 0 else f"{tag}_{solver}"
                    try:
                        vals, text = run_deck(name, deck(name, periods, start, options), folder=folder,
                                              levels=(), need=need)
                        listing = op_listing(text)
                        check_start(listing, start[0], vdd, tol, MAX_SUPPLY_A)
                        break
                    except MeasError as exc:
                        listing = None
                        last = k == len(tries) - 1
                        budget, most = retries, MAX_RETRIES
                        if len(budget) >= most:
                            raise MeasError(f"{name}: the start from the saved state failed ({exc}); no retry left "
                                            f"({most} used: {', '.join(budget)})") from None
                        budget.append(name)
                        what = (f"run again from 0 V for {COLD_PERIODS} periods" if last else
                                f"run again from the saved state with {tries[k + 1][1]}")
                        print(f"{name}: the start from the saved state failed ({exc}); retry {len(budget)} of at "
                              f"most {most}: {what}", file=sys.stderr)
                if listing is None:
                    start, name = None, f"{tag}_restart"
            if start is None:
                periods = COLD_PERIODS
                vals, _ = run_deck(name, deck(name, periods, None, ""), folder=folder, levels=(), need=need)
            path = os.path.join(folder, f"{name}.txt")
            res = measure(folder, f"{name}.txt", vdd, periods)
            waves = read_waves(path, ["vvctl"])
            res["q"], res["q_cycles"] = window_charge(waves["time"], waves["vvctl"], (periods - WINDOW) * PERIOD,
                                                      periods * PERIOD, WINDOW)
            res["state"] = {n: vals[f"state_{i}"] for i, n in enumerate(nets)} if snap else None
            res["guess"] = free_guess(listing, nets) if listing is not None else None
            res["wave"], res["periods"] = path, periods
            return res

        # The lock point: the vctl at which the nominal circuit's line delay is one period, searched within the
        # fine-tune range (meas/mismatch.find_lock); a band whose lock point lies outside it moves the search to
        # the next band, faster or slower.
        lo, hi = VCTL_MARGIN, vdd - VCTL_MARGIN
        runs = {"n": 0, "state": None, "guess": None, "last": None, "v": None, "points": [], "ons": 0}

        def nominal_delay(v):
            tol = START_TOL
            if runs["state"] is None:
                # the first run, from every net at 0 V, only gives the first measured run a state to start from
                need = [f"state_{i}" for i in range(len(nets))]
                vals, _ = run_deck("start", deck_body(flat, band, v, "start.txt", START_PERIODS, PERIOD, STEP,
                                                      snap_nets=nets, save_only=True,
                                                      drive=pump_lines(trim[16 * RATE_CODE + band])),
                                   folder=folder, levels=(), need=need)
                runs["state"] = {n: vals[f"state_{i}"] for i, n in enumerate(nets)}
                runs["v"] = v
                print(f"start: band {band}, vctl {v:.4f} V, {START_PERIODS} periods from 0 V", file=sys.stderr)
                tol = None      # its bias was still charging (vbn 0.15 V short at ff 100 C): rails and supply only
            far = runs.get("v") is not None and abs(v - runs["v"]) > FAR_V
            res = run(f"nominal{runs['n']}", flat, v, SEARCH_PERIODS, (runs["state"], runs["guess"]), tol=tol,
                      far=far)
            runs["n"] += 1
            runs["state"], runs["last"], runs["v"] = res["state"], res, v
            runs["points"].append((band, v, res["q"], res["error"], res["state"]))
            runs["guess"] = res["guess"] or runs["guess"]
            print(f"search: band {band}, vctl {v:.4f} V, line delay {res['delay'] * 1e12:.2f} ps, pump charge "
                  f"{res['q']:+.3e} C a cycle", file=sys.stderr)
            return res["delay"]

        bands_tried = []
        at_end = None      # (band, vctl) of a lock point found at an end of the range
        while True:
            try:
                vctl, _, _ = find_lock(nominal_delay, lo, hi, PERIOD, DELAY_TOL, MAX_SEARCH)
            except OutOfRange as exc:
                bands_tried.append(band)
                nxt = band - exc.side
                if at_end is not None and nxt == at_end[0]:
                    # the neighbour of a band that locks at an end of its range does not lock: back to that one
                    band, vctl = at_end
                    nominal_delay(vctl)
                    nominal = runs["last"]
                    break
                band = nxt
                if band < 0 or band > 15 or band in bands_tried:
                    raise MeasError(f"no band holds {PERIOD * 1e12:.0f} ps inside vctl {lo:.2f}..{hi:.2f} V "
                                    f"(bands tried: {bands_tried})") from None
                continue
            nxt = band + (1 if vctl <= lo else -1 if vctl >= hi else 0)
            if at_end is None and nxt != band and 0 <= nxt <= 15 and nxt not in bands_tried:
                # a lock point at an end of the range: the next band may hold it inside its range
                at_end = (band, vctl)
                bands_tried.append(band)
                band = nxt
                continue
            nominal = runs["last"]
            break

        # the kit buffers' nodes carry no offsets: when the nominal run came from 0 V (no operating point of its
        # own), the first seed's operating point gives their guesses to the seeds after it
        guess = nominal["guess"] or runs["guess"]
        code = trim[16 * RATE_CODE + band]

        # ---- the static error's parts (see the module text): the line's curve, the nominal's grid and balance ----
        st = {"curve": None, "grid": None, "gain": None, "runs": 0, "own": 0, "reason": None, "settle": [], "on": 0}

        def e_curve(v):
            return curve_at(st["curve"][:2], v)

        def d_curve(v):
            return curve_at((st["curve"][0], st["curve"][2]), v)

        def held_runs(tag, lines, state, levels):
            """(vctl, e, d) of a macro (lines: the nominal's or a seed's) held at each of levels (curve_deck), from
            the saved state of its run at the lock point (d: fb less the nearest edge of phb0, the detector's
            reference); each point's start checked (check_start). Its retries come from the static part's budget."""
            probes = ["phb0", "xdut.fb"]
            for attempt, (opts, solver) in enumerate(SOLVERS_FAR):
                name = tag if attempt == 0 else f"{tag}_{solver}"
                try:
                    _, text = run_deck(name, curve_deck(lines, band, levels, PERIOD, STEP, CURVE_PERIODS,
                                                        state, guess, pump_lines(code), probes,
                                                        f"{name}_pt", options=opts),
                                       folder=folder, levels=(), need=[f"point_done_{k}" for k in range(len(levels))])
                    parts = text.split("Initial Transient Solution")[1:]
                    if len(parts) != len(levels):
                        raise MeasError(f"{name}: {len(parts)} operating points for {len(levels)} points")
                    for part in parts:
                        check_start(op_listing("Initial Transient Solution" + part), state, vdd,
                                    START_TOL, MAX_SUPPLY_A)
                    break
                except MeasError as exc:
                    if attempt == len(SOLVERS_FAR) - 1 or len(static_retries) >= STATIC_RETRIES:
                        raise
                    static_retries.append(name)
                    print(f"{name}: {exc}; retry {len(static_retries)} of at most {STATIC_RETRIES} (the static part's "
                          f"own budget): again with {SOLVERS_FAR[attempt + 1][1]}", file=sys.stderr)
            es, ds = [], []
            for k in range(len(levels)):
                w = read_waves(os.path.join(folder, f"{name}_pt{k}.txt"), ["phb0", "fb"])
                e, d = curve_point(w["time"], w["fb"], w["phb0"], w["phb0"], vdd / 2, PERIOD, 0.0)
                es.append(e)
                ds.append(d)
            return list(levels), es, ds

        def drive_of(res):
            """The detector's drive of a run at the lock point: its two inputs, phb0 (its reference) and fb, over
            the run's last period, the delay that moves fb's last period to the window's mean offset, and its bias
            lines."""
            waves = read_waves(res["wave"], ["phb0", "fb"])
            p = res["periods"]
            t_a = (np.ceil(p - 1e-9) - 1) * PERIOD
            d_last = detector_offset(waves["time"], waves["phb0"], waves["fb"], vdd / 2, t_a, t_a + PERIOD, PERIOD)
            d_mean = detector_offset(waves["time"], waves["phb0"], waves["fb"], vdd / 2, (p - WINDOW) * PERIOD,
                                     p * PERIOD, PERIOD)
            return {"ref": period_table(waves["time"], waves["phb0"], t_a, PERIOD),
                    "fb": period_table(waves["time"], waves["fb"], t_a, PERIOD),
                    "shift": d_mean - d_last, "d": d_mean, "state": res["state"]}

        def point_runs(name, part, drive, sub, periods, guide):
            """Each point's charge per cycle (C, cycle 1 first) in one run of the detector-and-pump deck, `periods`
            long: sub [(vctl, fb's delay)]. The detector's nets held at the saved state first (as on 3ee41a3, which
            decided every seed at tt and ss 100 C); a start that fails is tried with them guessed, with KLU, then
            from scratch (the static part's retries). Each point's detector checked for its branch (BRANCH_TOL;
            MeasError, a note where guide)."""
            tries = [("", True, name), ("", False, f"{name}_free"), ("klu", False, f"{name}_free_klu")]
            tries.append(("", None, f"{name}_cold"))     # no saved state at all: the operating point from scratch
            for attempt, (opts, held, run_name) in enumerate(tries):
                try:
                    st["runs"] += len(sub)
                    body = pump_deck(part, sub, drive["ref"], drive["fb"], drive["state"], code, periods, PERIOD,
                                     STEP, f"{run_name}_pt", ic=drive["state"] if held is not None else None,
                                     options=opts, hold_detector=bool(held))
                    run_deck(run_name, fb_ramp(body, drive["shift"], PERIOD), folder=folder, levels=(),
                             need=[f"point_done_{k}" for k in range(len(sub))])
                    break
                except MeasError as exc:
                    if attempt == len(tries) - 1 or len(static_retries) >= STATIC_RETRIES:
                        raise MeasError(f"{run_name}: {exc}") from None
                    static_retries.append(run_name)
                    nxt = tries[attempt + 1]
                    how = ("the operating point from scratch" if nxt[1] is None else
                           "the detector held" if nxt[1] else "the detector guessed, not held")
                    print(f"{run_name}: {exc}; retry {len(static_retries)} of at most {STATIC_RETRIES} (the static "
                          f"part's own budget): again{' with KLU' if nxt[0] else ''}, {how}", file=sys.stderr)
            cycs = []
            for j, (v, delay) in enumerate(sub):
                w = read_waves(os.path.join(folder, f"{run_name}_pt{j}.txt"), ["vvctl", "up", "dn"])
                # the detector's branch: its up pulse less its dn pulse, a cycle, must be the point's own offset of
                # fb against the reference (within BRANCH_TOL), not that a whole period off
                t_a, t_b = (periods - 3) * PERIOD, periods * PERIOD
                pulses = (high_time(w["time"], w["up"], vdd / 2, t_a, t_b)
                          - high_time(w["time"], w["dn"], vdd / 2, t_a, t_b)) / 3
                d_pt = drive["d"] + delay - drive["shift"]
                if abs(pulses - d_pt) > BRANCH_TOL:
                    msg = (f"{run_name} point {j} (vctl {v:.4f} V): the detector's up less dn pulse is "
                           f"{pulses * 1e12:+.1f} ps a cycle where fb lies {d_pt * 1e12:+.1f} ps from the "
                           f"reference: the detector runs a period off")
                    if not guide:
                        raise MeasError(msg + ", can't decide")
                    print(msg + " (a point of the nominal's grid only guides the search)", file=sys.stderr)
                cycs.append(window_charge(w["time"], w["vvctl"], 0.0, periods * PERIOD, periods)[1])
            return cycs

        def still_moving(run_name, what, periods, c):
            return (f"{run_name} {what}: the charge per cycle still moves after {periods} cycles (the means of its last "
                    f"three blocks of four cycles {np.mean(c[-12:-8]):+.3e}, {np.mean(c[-8:-4]):+.3e}, "
                    f"{np.mean(c[-4:]):+.3e} C)")

        def pump_points(tag, part, drive, vs, extra=(), guide=False, kd=1.0):
            """The pump's net charge per cycle (C) at each vctl of vs, fb moved by the line's curve from the lock
            point (kd times the curve's move: a seed's own scale, see own_scale) (and by each extra delay of `extra`,
            [(vctl, delay)]), in one run of the detector-and-pump deck (point_runs). Each point's read is the pair
            mean at which it settled (meas/mismatch.pump_settle, PUMP_SETTLE of phase error or PUMP_SETTLE_REL of
            the charge); the points still moving at the end of a run are run again, longer, from the same start
            (PUMP_LENGTHS), and a point still moving at the last length is not taken (MeasError; a point of the
            nominal's grid, a guide only, is taken as it ends, with a note). st["first"] keeps each point's mean of
            cycles 3 and 4 of its first run (the window of a seed's spacing run, for the split check); st["settle"]
            each point's settle figure (tag, cycles)."""
            pts = [(v, drive["shift"] + kd * (d_curve(v) - d_curve(vctl))) for v in vs]
            pts += [(v, drive["shift"] + kd * (d_curve(v) - d_curve(vctl)) + dt) for v, dt in extra]
            out = [None] * len(pts)
            first = [None] * len(pts)
            todo = list(range(len(pts)))
            own_gain = None
            for stage, periods in enumerate(PUMP_LENGTHS):
                if not todo:
                    break
                name = tag if stage == 0 else f"{tag}_on{stage}"
                cycs = point_runs(name, part, drive, [pts[k] for k in todo], periods, guide)
                if stage == 0:
                    for j, k in enumerate(todo):
                        first[k] = 0.5 * (cycs[j][2] + cycs[j][3])
                # the tolerance's phase error in charge: the nominal's detector gain; for the nominal's own gain pair,
                # before it is known, the pair's own (its two points' last reads, GAIN_DT apart)
                if st["gain"] is None and stage == 0 and extra and len(cycs) == 2:
                    own_gain = (np.mean(cycs[1][-4:]) - np.mean(cycs[0][-4:])) / GAIN_DT
                gain = st["gain"] if st["gain"] is not None else own_gain
                if gain is None or not gain > 0:
                    raise MeasError(f"{name}: no detector gain to judge the points' settling by")
                again = []
                for j, k in enumerate(todo):
                    got = pump_settle(cycs[j], PUMP_SETTLE * gain, PUMP_SETTLE_REL)
                    if got is None:
                        if stage < len(PUMP_LENGTHS) - 1:
                            again.append(k)
                            st["on"] += 1
                            continue
                        msg = still_moving(name, f"point {j} (vctl {pts[k][0]:.4f} V)", periods, cycs[j])
                        if not guide:
                            raise MeasError(msg + ": not settled, can't decide")
                        print(f"{msg}: taken as it ends (a point of the nominal's grid only guides the search)",
                              file=sys.stderr)
                        got = (float(np.mean(cycs[j][-4:])), None)
                    out[k] = got[0]
                    st["settle"].append((tag, got[1]))
                todo = again
            st["first"] = first
            return out

        def gain_pair(tag, part, drive, v, kd):
            """The detector's gain (C per s) at vctl v from a pair of points, fb GAIN_DT before and after the
            balance's offset there (kd: the circuit's own scale of the curve): the difference of the two points'
            charges per cycle, read once it has settled (meas/mismatch.pump_settle on the difference, GAIN_SETTLE_REL
            of itself), over 2 GAIN_DT (meas/mismatch.pair_gain); run again, longer (PUMP_LENGTHS), while it moves,
            MeasError when it still moves at the last length."""
            base = drive["shift"] + kd * (d_curve(v) - d_curve(vctl))
            sub = [(v, base - GAIN_DT), (v, base + GAIN_DT)]
            tol = GAIN_SETTLE_REL * 2 * GAIN_DT * st["gain"]
            for stage, periods in enumerate(PUMP_LENGTHS):
                name = f"{tag}_gain" if stage == 0 else f"{tag}_gain_on{stage}"
                lo, hi = point_runs(name, part, drive, sub, periods, False)
                diff = np.asarray(hi) - np.asarray(lo)
                got = pump_settle(diff, tol, GAIN_SETTLE_REL)
                if got is not None:
                    st["settle"].append((f"{tag}_gain", got[1]))
                    return pair_gain(0.0, got[0], GAIN_DT)
                if stage == len(PUMP_LENGTHS) - 1:
                    raise MeasError(still_moving(name, f"gain pair at {v:.4f} V (their difference)", periods, diff)
                                    + ": not settled, can't decide")
                st["on"] += 2

        def balance(tag, part, drive, e_lock, start, model, ke=1.0, kd=1.0):
            """A circuit's balance point (see meas/mismatch.split_step) from its measured points `start` [(vctl,
            charge)], the lock point's first, its e and d moved by ke and kd times the line's curve (1: the nominal's
            move; a seed's own scale from its own line's point, own_scale): (vctl, e*, points)."""
            def e_of_v(v):
                return e_lock + ke * (e_curve(v) - e_curve(vctl))
            pts = list(start)
            while True:
                kind, v, e = split_step(pts, model, e_of_v, 0.0, vdd, BALANCE_TOL, PUMP_STEP_V)
                if kind == "done":
                    return v, e, pts
                if len(pts) >= PUMP_MAX_RUNS:
                    raise MeasError(f"no balance within {BALANCE_TOL * 1e12:.2f} ps after {PUMP_MAX_RUNS} points "
                                    f"({pts_text(pts)}): can't decide")
                q, = pump_points(f"{tag}_p{len(pts)}", part, drive, [v], kd=kd)
                pts.append((v, q))

        def rebalance(tag, part, drive, e_lock, q_lock, v_o, q_o, old, ke, kd):
            """A seed's balance searched again near its own point v_o (charge q_o there, fb at the seed's own scale
            kd), its e and d moved by ke and kd times the line's curve: secant steps from v_o, the first along the
            slope of the charge between the points of the search before (old) nearest v_o on either side, until a
            step moves e by BALANCE_TOL or less (at most OWN_STEPS points). Where that slope does not fall with vctl,
            or the steps do not close, the search of balance() from the lock point (its charge q_lock: at the lock
            point fb's delay does not depend on the scale) and v_o instead. Returns (vctl,
            e*, points)."""
            def e_of_v(v):
                return e_lock + ke * (e_curve(v) - e_curve(vctl))
            below = [p for p in old if p[0] < v_o]
            above = [p for p in old if p[0] > v_o]
            pts = [(v_o, q_o)]
            if below and above:
                (va, qa), (vb, qb) = max(below), min(above)
                slope = (qb - qa) / (vb - va)
                v, q = v_o, q_o
                while slope < 0 and len(pts) <= OWN_STEPS:
                    x = min(vdd, max(0.0, v - q / slope))
                    x = v + max(-PUMP_STEP_V, min(PUMP_STEP_V, x - v))
                    if abs(e_of_v(x) - e_of_v(v)) <= BALANCE_TOL:
                        return x, float(e_of_v(x)), pts
                    q_x, = pump_points(f"{tag}_p{len(pts)}", part, drive, [x], kd=kd)
                    pts.append((x, q_x))
                    if x == v:
                        break
                    slope = (q_x - q) / (x - v)
                    v, q = x, q_x
            why = ("did not close" if below and above else
                   "have no slope (no point of the search before on both sides)")
            print(f"{tag}: the secant steps from {v_o:.4f} V {why} (points {pts_text(pts)}): the search from the lock "
                  "point", file=sys.stderr)
            return balance(f"{tag}_s", part, drive, e_lock, [(vctl, q_lock)] + pts, model, ke=ke, kd=kd)

        def own_scale(e_lock, d_lock, v, e_own, d_own):
            """(ke, kd): how many times the nominal's curve a seed's own line moves e and d from the lock point to v,
            from the seed's own macro held at v (e_own, d_own). MeasError outside OWN_SCALE (a point that is not the
            line's: the seed is undecided)."""
            ks = []
            for what, lock, own, fn in (("e", e_lock, e_own, e_curve), ("d", d_lock, d_own, d_curve)):
                k = (own - lock) / (fn(v) - fn(vctl))
                if not OWN_SCALE[0] <= k <= OWN_SCALE[1]:
                    raise MeasError(f"the seed's own line held at {v:.4f} V moves {what} by {(own - lock) * 1e12:+.2f} "
                                    f"ps from the lock point, {k:.2f} times the nominal's curve "
                                    f"({(fn(v) - fn(vctl)) * 1e12:+.2f} ps), outside {OWN_SCALE[0]} .. "
                                    f"{OWN_SCALE[1]}: can't decide")
                ks.append(float(k))
            return ks[0], ks[1]

        def pts_text(pts):
            return "; ".join(f"{v:.4f} V: {q:+.3e} C" for v, q in pts)

        bal_nom = loop_nom = None
        # the corner's parameter set: the capacitance on vctl of the loop constants (and the model's own K)
        try:
            params, params_path = corner_params(cscale, temp)
            print(f"loop constants: the capacitance on vctl from the corner's parameter set {params_path}, the line's "
                  "gain from the bench's own curve", file=sys.stderr)
        except MeasError as exc:
            params, st["gain_reason"] = None, str(exc)
            print(f"loop constants: FAIL: {exc}", file=sys.stderr)

        def seed_loop(tag, part, drive, v, kd):
            """(K_PD C/s, K, f_3dB Hz, line gain s/V, C_vctl F) of a circuit at its balance v: K_PD from a pair of
            points of its detector-and-pump deck at v, fb GAIN_DT before and after the balance's offset (its own
            curve's scale kd); the line's gain kd x |d fb offset / d vctl| of the bench's curve at v, plus the
            parameter set's offset slope (model.loop.offset_slope); C_vctl the parameter set's at v; K and f_3dB by
            loop_of at the 4 GHz period. MeasError where any is missing or not decided."""
            if params is None:
                raise MeasError(st["gain_reason"])
            kpd = gain_pair(tag, part, drive, v, kd)
            g_line = kd * abs(curve_slope((st["curve"][0], st["curve"][2]), v)) + offset_slope(params, v)
            c_f = vctl_capacitance(params, v)
            k, bw = loop_of(kpd, g_line, c_f, PERIOD)
            return kpd, k, bw, g_line, c_f

        try:
            # the line's curve: the nominal macro held at CURVE_LEVELS vctl from 0 to vdd, and its lock run
            drive_nom = drive_of(nominal)
            levels = [float(v) for v in np.linspace(0.0, vdd, CURVE_LEVELS) if abs(v - vctl) > CURVE_NEAR_V]
            cv, ce, cd = held_runs("curve", flat, nominal["state"], levels)
            st["curve"] = line_curve(cv + [vctl], ce + [nominal["error"]], cd + [drive_nom["d"]])
            near = [(v, e) for b, v, q, e, _ in runs["points"] if b == band and abs(v - vctl) > 1e-6]
            print("curve: the line's e and fb - phb0 against vctl: " + ", ".join(
                f"{v:.3f} V {e * 1e12:+.2f} ps {d * 1e12:+.2f} ps" for v, e, d in zip(*st["curve"]))
                + (f"; the nominal's other held runs of band {band}: " + ", ".join(
                    f"{v:.4f} V {e * 1e12:+.2f} ps (curve {e_curve(v) * 1e12:+.2f})" for v, e in near)
                   if near else ""), file=sys.stderr)
            st["check"] = max((abs(e_curve(v) - e) for v, e in near), default=None)
            # the nominal's grid of points along the line's curve, and the detector's gain at the lock point
            part_nom = pump_part(flat)
            grid = [float(v) for v in np.linspace(0.0, vdd, int(round(vdd / GRID_DV)) + 1)]
            qs = pump_points("pump_nominal", part_nom, drive_nom, [vctl], extra=[(vctl, GAIN_DT)])
            st["gain"] = (qs[1] - qs[0]) / GAIN_DT
            if not st["gain"] > 0:
                raise MeasError(f"the nominal detector's charge does not rise with fb's delay ({qs[0]:+.3e} C, "
                                f"{qs[1]:+.3e} C with fb {GAIN_DT * 1e12:.0f} ps later)")
            gq = pump_points("pump_grid", part_nom, drive_nom, grid, guide=True)
            st["grid"] = (np.array(grid), np.array(gq))
            print("grid: the nominal's charge per cycle along the line's curve: " + pts_text(zip(grid, gq))
                  + f"; detector gain {st['gain'] * 1e-12:.3e} C per ps at the lock point", file=sys.stderr)
            model = lambda v: float(np.interp(v, *st["grid"]))   # noqa: E731
            v_n, e_n, pts_n = balance("nominal_bal", part_nom, drive_nom, nominal["error"], [(vctl, qs[0])], model)
            bal_nom = (v_n, e_n)
            print(f"nominal: static error {e_n * 1e12:+.2f} ps (balance at vctl {v_n:.4f} V; points "
                  f"{pts_text(pts_n)})", file=sys.stderr)
            try:
                loop_nom = seed_loop("nominal", part_nom, drive_nom, v_n, 1.0)
            except MeasError as exc:
                print(f"nominal: detector gain: FAIL: {exc}", file=sys.stderr)
        except MeasError as exc:
            # without the line's curve or the nominal's grid no seed's static error is measured: every seed is
            # undecided (the verdict below); the spacing rows keep their figures
            st["reason"] = str(exc)
            print(f"nominal: static error: FAIL: {exc}", file=sys.stderr)
        worst, ph_rise, offsets, static, failed, split_dev = [], [], [], [], [], []
        gains, gain_failed = [], []    # [(seed, K_PD, K, f_3dB)], [(seed, reason)]
        for seed in seeds:
            off = draw_offsets(seed, len(devices), SIGMA_V) * mask
            lines = apply_offsets(flat, devices, off)
            # a seed's offsets move the pump's amplifiers far from the nominal's guesses: its own bias and pump
            # solved alone first (dc_first), then SOLVERS_FAR
            try:
                res = run(f"seed{seed}", lines, vctl, SEED_PERIODS, (nominal["state"], guess), far=True,
                          dc_first=True)
            except NotSettled as exc:
                print(f"seed {seed}: {exc}; run again from the same start for {SEED_LONG_PERIODS} periods",
                      file=sys.stderr)
                res = run(f"seed{seed}_long", lines, vctl, SEED_LONG_PERIODS, (nominal["state"], guess), far=True,
                          dc_first=True)
            guess = guess or res["guess"]
            print(f"seed {seed}: worst spacing error {res['worst'] * 1e12:.2f} ps, line delay "
                  f"{res['delay'] * 1e12:.1f} ps", file=sys.stderr)
            worst.append(res["worst"])
            ph_rise.append(res["ph_rise"])
            offsets.append(off[mask > 0])
            if st["reason"] is not None:
                failed.append((seed, st["reason"]))
                gain_failed.append((seed, "no balance: " + st["reason"]))
                continue
            try:
                drive = drive_of(res)
                part = pump_part(lines)
                q0, = pump_points(f"seed{seed}_p0", part, drive, [vctl])
                dev = (st["first"][0] - res["q"]) / st["gain"]
                if abs(res["q"]) / st["gain"] <= SPLIT_NEAR:
                    split_dev.append(abs(dev))
                v_s, e_s, pts_s = balance(f"seed{seed}", part, drive, res["error"], [(vctl, q0)], model)
                # the seed's own line held at its balance, and the balance searched again with the seed's own scale
                # of the curve, while the balance lies more than OWN_SPAN of the line's curve from the nearest vctl
                # where the seed's own line was held (the lock point, or its own points), at most OWN_POINTS times
                ke = kd = 1.0
                held = [vctl]
                notes = [f"split {e_s * 1e12:+.2f} ps at {v_s:.4f} V (points {pts_text(pts_s)})"]
                for n in range(1, OWN_POINTS + 1):
                    if min(abs(ke * (e_curve(v_s) - e_curve(h))) for h in held) <= OWN_SPAN:
                        break
                    _, (e_o,), (d_o,) = held_runs(f"seed{seed}_line{n}", lines, res["state"], [v_s])
                    st["own"] += 1
                    e_was = e_s
                    ke, kd = own_scale(res["error"], drive["d"], v_s, e_o, d_o)
                    q_o, = pump_points(f"seed{seed}_own{n}_p1", part, drive, [v_s], kd=kd)
                    v_ref = v_s
                    held.append(v_ref)
                    old = pts_s if n == 1 else old + pts_s
                    v_s, e_s, pts_s = rebalance(f"seed{seed}_own{n}", part, drive, res["error"], q0, v_ref, q_o,
                                                old, ke, kd)
                    notes.append(f"its own line held at {v_ref:.4f} V: e {e_o * 1e12:+.2f} ps (the curve's "
                                 f"{e_was * 1e12:+.2f}), {ke:.3f} and {kd:.3f} times the nominal's move of e and d; "
                                 f"again {e_s * 1e12:+.2f} ps at {v_s:.4f} V (points {pts_text(pts_s)})")
            except MeasError as exc:
                failed.append((seed, str(exc)))
                gain_failed.append((seed, "no balance: " + str(exc)))
                print(f"seed {seed}: static error: FAIL: {exc}", file=sys.stderr)
                continue
            static.append((abs(e_s), e_s, seed, v_s))
            print(f"seed {seed}: static error {e_s * 1e12:+.2f} ps (balance at vctl {v_s:.4f} V; "
                  f"{'; '.join(notes)}; at the lock point the deck's charge less the macro run's, "
                  f"{dev * 1e12:+.2f} ps of phase error)", file=sys.stderr)
            try:
                kpd, k, bw, g_line, c_f = seed_loop(f"seed{seed}", part, drive, v_s, kd)
                gains.append((seed, kpd, k, bw))
                settle = [c for t, c in st["settle"] if t.startswith(f"seed{seed}_") and c is not None]
                print(f"seed {seed}: detector gain {kpd * 1e3:.5f} fC per ps at its balance ({v_s:.4f} V), line gain "
                      f"{g_line * 1e12:.2f} ps per V, C_vctl {c_f * 1e15:.2f} fF: K {k:.5f} a cycle, "
                      f"f_3dB {mhz_text(bw)} MHz; its points settled after {min(settle, default=0)} to "
                      f"{max(settle, default=0)} cycles", file=sys.stderr)
            except MeasError as exc:
                gain_failed.append((seed, str(exc)))
                print(f"seed {seed}: detector gain: FAIL: {exc}", file=sys.stderr)
        fig = summary(worst, offsets)
    except (MeasError, OSError) as exc:
        print(f"mismatch: FAIL: {exc}", file=sys.stderr)
        return 1
    allv = np.concatenate(offsets)
    print(f"spacing_error_ps = {fig['spacing_error_ps']:.3f}")
    print(f"spacing_median_ps = {fig['median_ps']:.3f}")
    print(f"spacing_nominal_ps = {nominal['worst'] * 1e12:.3f}")
    print(f"spacing_ph_rise_ps = {max(ph_rise) * 1e12:.3f}")
    print(f"worst_seed = {seeds[fig['worst_seed_index']]}")
    print(f"seeds = {fig['seeds']}")
    print(f"vt_sigma_mv = {fig['vt_sigma_mv']:.3f}")
    print(f"vt_mean_mv = {allv.mean() * 1e3:.3f}")
    print(f"transistors = {int(mask.sum())}")
    print(f"vctl_lock_v = {vctl:.4f}")
    print(f"line_delay_ps = {nominal['delay'] * 1e12:.2f}")
    print(f"phase_edge_ps = {nominal['edge'] * 1e12:.2f}")
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"retries = {len(retries)}")
    print(f"dc_start_misses = {len(dc_misses)}")
    print(f"static_retries = {len(static_retries)}")
    print(f"pump_points = {st['runs']}")
    print(f"own_points = {st['own']}")
    if st.get("check") is not None:
        print(f"curve_check_ps = {st['check'] * 1e12:.3f}")
    if bal_nom is not None:
        print(f"static_nominal_ps = {abs(bal_nom[1]) * 1e12:.3f}")
    print(f"split_check_seeds = {len(split_dev)}")
    if split_dev:
        print(f"split_check_ps = {max(split_dev) * 1e12:.3f}")
    lines_out = static_verdict(static, failed)
    for ln in lines_out:
        print(ln)
    # each seed's detector gain and loop constant, then the least and greatest (gain_verdict)
    for seed, kpd, k, bw in gains:
        print(f"kpd_seed{seed}_fc_per_ps = {kpd * 1e3:.5f}")
        print(f"k_seed{seed} = {k:.5f}")
    if loop_nom is not None:
        print(f"kpd_nominal_fc_per_ps = {loop_nom[0] * 1e3:.5f}")
        print(f"k_nominal = {loop_nom[1]:.5f}")
        print(f"bw_nominal_mhz = {mhz_text(loop_nom[2])}")
        print(f"kdl_curve_ps_per_v = {loop_nom[3] * 1e12:.2f}")
        print(f"c_vctl_ff = {loop_nom[4] * 1e15:.2f}")
    if st["gain"] is not None:
        print(f"kpd_lock_fc_per_ps = {st['gain'] * 1e3:.5f}")
    if params is not None:
        for ln in model_loop_lines(params, band, code, vctl):
            print(ln)
    gain_out = gain_verdict(gains, gain_failed)
    for ln in gain_out:
        print(ln)
    seed_settle = [(c, t) for t, c in st["settle"] if t.startswith("seed") and c is not None]
    if seed_settle:
        c, t = max(seed_settle)
        print(f"pump_settle_cycles = {c}")
        print(f"pump_settle_seed = {int(t[4:].split('_')[0])}")
    nom_settle = [c for t, c in st["settle"] if not t.startswith("seed") and c is not None]
    if nom_settle:
        print(f"pump_settle_nominal_cycles = {max(nom_settle)}")
    print(f"pump_runs_on = {st['on']}")
    if gain_failed:
        print("mismatch: " + gain_out[-1].lstrip("# "), file=sys.stderr)
    if failed:
        # the figure is a lower bound (or absent); the bench still ends 0 so that the spacing, seed and sigma rows
        # keep the figures that it measured, and the row on static_undecided fails on it
        print("mismatch: " + lines_out[-1].lstrip("# "), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
