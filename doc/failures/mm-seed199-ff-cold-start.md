# mm: the mismatch bench failed at ff 0.735 V (0 C and 100 C) on seed 199, whose start from 0 V was too short

Seen: CI's run of 4b8b2d1 (`bash .ci/run` on a clean clone, 8 cores): the mismatch bench exited with 1 at
ff_0p735v_0c ("ph1: no rising edge after 3.12624e-09 s") and ff_0p735v_100c ("tap_spacing: a spacing moves by 228.81
ps over the periods measured ... the run had not settled"), so tap_spacing, static_phase_error_mismatch,
mismatch_seeds and mismatch_sigma had no figure there and signoff ended in SIGNOFF FAIL (mismatch_seeds and
mismatch_sigma were met before). tt, ss 100 C and ss 0 C ran every seed.

What the runs show: seed 199's start from the nominal's saved state solved, but off the saved bias by more than
START_TOL (0.15 V): xdut.vbn 0.4738 V against 0.6362 V and xdut.xbias.x1 0.2672 V against 0.0855 V at ff 0 C
(x1 0.2398 V against 0.0853 V at ff 100 C), the same with Sparse; the bench then ran it from 0 V for COLD_PERIODS =
14 periods. In that run's waveforms every phase stays static until about 2.7 ns (the bias still charging: the line
does not switch), so the run of 3.5 ns ended with the line barely started. The draw has been new since the
reference buffer went (b91061d: nine transistors fewer, so seed 199 is another circuit than before), and its
offsets at ff move the bias this far: rbias's mirrors run with Nm1 in triode, where the current is not set by the
mirror ratio (a known weakness of the cell's comment).

Check: the bench with SEEDS = (199,) and COLD_PERIODS = 40 in a copy of the tree (`signoff sim signoff/patap.toml
mismatch --corner C`, schematic): at ff 100 C the run from 0 V switched from about 2.7 ns and its last tap's delay
fell from 248.8 ps at 5 ns to 243.5 ps at 9.7 ns, moving by 0.1 ps over the last periods; seed 199 decided, spacing
6.20 ps, line delay 268.8 ps, static error +18.77 ps. At ff 0 C: spacing 11.98 ps, line delay 306.5 ps, static error
+66.00 ps at a balance of 0.3646 V (the seed's line 56 ps slower than the nominal's at the lock point).

Fix: COLD_PERIODS = 40 (benches/mismatch.py, its comment gives the figures): a run from 0 V long enough for a
seed's bias to charge and settle. The bias's sensitivity to the offsets that made the start fail (vbn 0.16 V off
from 15 mV offsets) is the cell's, not the bench's, and stays: the replica bias that replaces the mirror has to
hold it.
