# step bench: model_agreement at ff 0 C from 4.42 % to 54.66 % after the line and trim changes

Seen: bench step at ff_0p735v_0c (model and schematic): 4.42 % (met) in CI's run of 7e23abb, 54.66 % (the -10 ps
sign; +10 ps 38.99 %, both decided) in CI's runs of cae8cba and 83c9a6e, whose line has its fine-tune follower at
8 fins (commit 5cd2d77) and whose trim table was generated over both wire loads (pump code 8 there, lock vctl
0.418 V in the bench's model).

Cause: not established; not looked into in this step. The other four corners moved the other way (tt 64.71 % to
at least 24.89 %, ss 0 C 37.36 % to at least 24.60 %). A suspect to check first: the detector's offset against
vctl (doc/failures/cp-follower-offset-against-vctl.md), which the model takes as one value and which the step's
excursion from the lock point sweeps.

Fix: none yet. The row stays on signoff/pending (patap:spec:model_agreement) with its three recorded attempts.
