# Logic bench: an out-of-range rate that locked on band 0, stuck within the sampler's aperture

Seen: after the band search learned to release on an end code (band 0 still long, band 15 still short) and let
the lock detector decide, the cocotb bench's too-high input rate of 8.2 GHz (python3 benches/logic.py on the
parameter sets of tests/cases, model) ended in LOCKED on band 0, its line stuck at the end of its fine tune, 6 ps
from one period, instead of failing with the rate flagged.

Cause: the lock detector reads the line against one period through the tap-4/tap-8 samplers; the model's samplers
may read either way within their aperture (5 ps of time, 10 ps of line delay D at tap 4), so a line held within
that distance of one period by its range limit reads as crossing it, and the in-window count reaches lock. A real
sampler has the same blind zone.

Fix: the out-of-range cases are chosen clear of the aperture at the band plan's reach (on the final parameter
sets: too high 8.5 GHz, too low 1.8 GHz), and the bench has two end-code cases that must lock (1.99 GHz on band 15,
7.31 GHz on band 0). The rate of the former rule stays in the bench as a probe, printed and not counted (on the
final sets probe_out_of_range_hi at 8.1 GHz: it fails, LOCKED on band 0), so that the miss stays seen. The
blind zone itself stays: a rate within about 10 ps of line delay beyond the reach of band 0 or band 15 may be
reported locked with an error up to that size; doc/blocks.md says so.
