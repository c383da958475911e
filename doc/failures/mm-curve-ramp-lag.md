# mm: a ramp of vctl gave the line's curve 0.04 V late

Seen: while the mismatch bench's static error was being split into the line's part and the detector's and pump's
part, the line's curve e(vctl) was first taken from one nominal run of the macro with vctl ramped from 0 to vdd
over 7 periods (about 0.1 V a period, one edge a period, each edge's e put at the mean of vctl over its flight
from phb0 to fb). At tt (schematic, band 6, `python3 benches/mismatch.py --seeds 3 --band 6 --vctl 0.4157`, switches of the bench then, since removed, with
the header and cells of `signoff sim signoff/patap.toml mismatch --corner tt_0p70v_25c` on b5ae60c) the ramp's
curve gave +5.36 ps at 0.4157 V, where the held nominal run there gave +0.45 ps: the curve lay about 0.04 V of
vctl behind the held runs, and with it one seed's balance moved from 0.45 V to 0.59 V.

Cause: each line stage tunes partly through a source follower of vctl (dl_stage: Nfo, its output vs held by
Cdv, 20 fF x cscale, and sunk by a one-fin device at vbn, a few uA), whose output follows vctl with a time
constant of a few hundred ps, about a period or more; a run whose vctl moves faster than that measures a line
that is not yet at the vctl that the run holds.

Fix: the curve is made of held points (meas/mismatch.curve_deck): the nominal macro held at each of seven vctl from
0 to vdd in turn, in one ngspice run, each point with its own operating point from the nominal's lock state in
which the followers' outputs are solved at that vctl (is_follower_net; every other net held as before), 2.3
periods each, the edge measured leaving phb0 after the start. At tt the points gave +9.23 ps at 0.35 V and
-17.33 ps at 0.583 V, and the lock point's own held run +0.45 ps (the same run).
