# dl bench: trapezoidal runs that stall

Seen: at ss_0p665v_100c with rbias in the bench and vctl = 0.515 V, a single-edge transient with method=trap
stopped advancing (over 25 minutes without reaching its end) in the quiet time after the last edge had
left the line; the same deck ran in under a minute with method=gear, and the trap run reached 2.0 ns when
cut there.

Cause: not pinned down; the time step collapses once every node is static (trapezoidal ringing on the
weakly held nodes: switched-off band nodes and the large bias gate nets).

Periodic runs stall too, more rarely: about 3 in 100 four-gigahertz runs of the line bench (ff_0p735v_0c band 3
and ff_0p735v_100c band 7 at vctl = 0.15 V, ss_0p665v_0c band 2 at 0.241 V) ran for over 8 minutes where the
others took under 2. The same decks with method=gear ran in under a minute, and gear agreed with trap to
0.05 ps of line delay on a deck that both completed (ff_0p735v_100c band 5, vctl 0.269 V: 259.79 against
259.74 ps).

Fix (bench): inputs clocked up to the end of the run (no quiet tail), and a deck that stalls is rerun with
method=gear, which is recorded with its figure.
