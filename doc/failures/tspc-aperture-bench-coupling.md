# tspc_sampler bench: aperture test edges that depended on each other

Seen: the first aperture bench moved d once per clock period, every edge a test. The rising-d decision point
came out at 0 ps while the falling-d one was at -15 ps, and the push-out rule gave odd setup times
(0.5 ps for one cell), because q before a rising-d test was whatever the failed falling-d test had left.

Cause: each test started from the previous test's capture, so a failure of one polarity hid or shifted the
other (q already high: no clock-to-q to measure).

Fix: every test edge is now preceded by an edge at which d is stable at its old level, so every test starts
from q = old (the bench checks this and fails otherwise). The decision points then came out at -14 ps and
-17 ps for the same cell.
