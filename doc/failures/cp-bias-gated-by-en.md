# cp: a pump whose own loops start only at its release

Seen (pfd + cp from the start of a transient, uic, tt): with the pump's reference, replica and amplifiers
switched off by en as the first cut's were, the match amplifier's output started at 0 V and slewed for 5 to 7 ns
(about 60 mV/ns into 100 fF) before the replica balanced; in the loop bench, whose pump is released at 1.5 ns,
those ns would be the first cycles of the lock transient.

Cause: everything inside the pump waited for en, and the match loop's start is slew-limited.

Fix: only the legs are gated by en; the reference chain, the replica, A1 and the follower A2 run whenever vbcp is
there, so they settle before en releases the pump (about 3 ns from a cold start).
