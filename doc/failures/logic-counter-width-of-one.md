# A count of 1 does not elaborate

Seen: patap_ctrl with N_LOL = 1, N_FALSE = 1 or N_BIAS = 1 fails in Icarus ("Cast size expression must be
constant and greater than zero", then an assertion), Verilator and Yosys/slang.

Cause: each counter of 0..N-1 took $clog2(N) bits, which is 0 for N = 1, and a zero-width vector and cast are not
legal.

Fix: every counter takes $clog2(N) bits but at least one (N = 1: the counter stays 0 and the hit comes on the first
read); the relations the sequence relies on (N_ACQ > N_LOCK > N_BAL, every N >= 1, K_RETRY in 1..7) stop the
elaboration with $fatal in a generate block, which all three tools honour. The logic's Icarus tests elaborate the
counts of one and each broken relation.
