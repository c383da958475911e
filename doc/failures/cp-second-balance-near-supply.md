# cp: the pump's charge turns positive again at high vctl, a second balance near the supply

Seen: the mismatch bench with the pump in and vctl held (tt_0p70v_25c, band 6, pump code 8, nominal circuit, no
mismatch; schematic, the bench's runs of `signoff sim signoff/patap.toml mismatch --corner tt_0p70v_25c` on this
branch), the pump's net charge per cycle into vctl against the held vctl and the tap error e (t_fb - t_phb0 -
period): 0.35 V, e +7.8 ps, +6.0e-16 C; 0.4157 V, +0.56 ps, +5.6e-17 C; 0.4191 V, +0.14 ps, -2.9e-17 C;
0.4224 V, -0.23 ps, -5.6e-17 C; 0.55 V, e -16 ps, +1.2e-16 C. With the feedback edge 16 ps early the pump still
pushes vctl up. The loop therefore has a second balance, near the supply, which it reaches where its charge stays
positive above the first: seed 23 (15 mV on every transistor), its loop closed from vctl 0.45 V
(benches/mismatch_loop.py, 44 ns), settled at vctl 0.672 V with a static error of -23.1 ps; seed 11 drifts up
from 0.42 V with the charge still positive at 0.497 V (+3.6e-17 C, e -5.1 ps).

Cause: not established here. The fall of the pump's charge with the phase error flattens within a few ps of the
balance and reverses above about 0.45 V; the up current's own compliance (its source legs lose headroom near the
supply) should act the other way, so the source is more likely the steering (the dum follower's offset against
vctl, which the pump shares with vctl at each turn-on) or the detector's reset at high vctl.

Fix: none yet; the pump's design is a later step's. The mismatch bench follows the loop to the balance that it
reaches from the lock point, whichever it is, and reports it.
