# dl bench: trapezoidal run stalls in a quiet tail

Seen: at ss_0p665v_100c with rbias in the bench and vctl = 0.515 V, a single-edge transient with method=trap
stopped advancing (over 25 minutes without reaching its end) in the quiet time after the last edge had
left the line; the same deck ran in under a minute with method=gear, and the trap run reached 2.0 ns when
cut there.

Cause: not pinned down; the time step collapses once every node is static (trapezoidal ringing on the
weakly held nodes: switched-off band nodes and the large bias gate nets).

Fix (bench): periodic inputs up to the end of the run (no quiet tail); the project's benches keep
method=trap and clock the line to the end.
