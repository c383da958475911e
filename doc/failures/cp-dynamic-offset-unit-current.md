# cp: detector offset that grows with the unit current after the wide-switch change

Seen: with the 32-fin switches and A3, the detector bench (detector_offset, tt, code 7) gave a net charge at zero
phase error of -0.14 fC per cycle at vctl 0.15 V (about 3 ps of offset) when the unit share of A3 was 5 fins
(about 5.2 uA a unit), though pump_currents gave a static mismatch of only +0.2 % there. It was the same after
64 settling cycles instead of 16 (not the pump's loops settling), with a follower of twice the output stage, and
with Cc3 doubled. With a 4-fin share (about 4.3 uA a unit) the same run gave -0.04 fC. 16-fin switches alone did not
reduce it (-0.15 fC); 4-fin units with 16-fin switches gave -0.09 fC.
Cause: not found. The earlier note on the switch drive suggested the local inverters (8 / 8 fins), which now
drive 32-fin switches: drivers of 24 and 32 fins were tried (same run, zero phase error): at 0.3 V the charge fell
from +0.054 to +0.016 fC (32 fins), but at 0.15 V it grew from -0.044 to -0.087 (24) and -0.107 fC (32), so the
drive alone is not the cause; the charge that the larger px and ny junctions exchange with vctl and dum at each
edge, which depends on vctl, is the next suspect.
State: the 4-fin share and the 8 / 8-fin drivers are kept; the offset is +1.15 / -1.31 / -0.18 ps at
0.15 / 0.3 / 0.45 V (detector_offset, tt, code 7), slightly beyond 1 ps.
