# Step bench: the set on the macro's factors counted the offset's slope twice

Seen (`signoff sim signoff/patap.toml step --corner ss_0p665v_100c -j 1` on commit 98418c1, the model bench's
offset table in the block measurements): the bench stopped with "the model on the macro's factors moved its lock
point ... or its K (0.04714 against the factors' 0.04886)".

Cause: params_at_factors kept the block measurements' offset table while it set K_PD to the macro's. The macro's
K_PD is the change of the pump's charge between two plateaus of vctl per change of the error, so the offset's move
with vctl is already in it; the table's slope then entered the loop constant a second time.

Fix: the set on the macro's factors keeps the offset at the lock point alone (commit cb3310d, with a test); the
bench's check of its K then holds.
