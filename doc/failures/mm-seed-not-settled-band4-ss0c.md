# Mismatch bench at ss 0 C on band 4: a seed's spacings had not settled in its 4 periods

Seen: `signoff sim signoff/patap.toml mismatch --corner ss_0p665v_0c` on commit 2c6c7af (schematic), the first run
with the bench's start band read from spice/loop_presets.inc (band 4 at ss 0 C, the loop bench's preset; the bench
had a typed band 3 before): the bench failed at seed 53, `tap_spacing: a spacing moves by 0.58 ps over the periods
measured (more than 0.50 ps): the run had not settled`, so no row of the bench had a figure at that corner.

Cause: a seed's run lasts SEED_PERIODS = 4 from the nominal's state at the lock point; seed 53's offsets on band 4
leave its line still moving after that (the settling tolerance SETTLE_TOL is 0.5 ps over the window).

Fix (commit 861b0cc): tap_spacing raises NotSettled (a MeasError) for that case alone, and the bench runs such a
seed once more from the same start for SEED_LONG_PERIODS = 10; any other failure is no retry. The same bench on
861b0cc at ss 0 C: seed 53 ran again and settled, every seed decided, tap_spacing 13.875 ps,
static_phase_error_mismatch 65.469 ps; CI's run of 152c0d1 gave the same at every corner.
