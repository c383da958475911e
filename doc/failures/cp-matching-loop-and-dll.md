# cp: the dummy-matching loop inside the DLL loop

Seen: (1) with the amplifier at l = 42n nfin 1 and 200 fF on dum, the matching loop rang at ~200 MHz for tens of
ns (two poles, dum and the amplifier output, close together). (2) With the loop stable (l = 42n nfin 2, 1 pF on
dum) the pump alone was fine, but the DLL (pfd + cp + lf against an ideal line) oscillated by +-5 ps with a
~12 ns period. While up alone is on, the sink current flows into dum (and the reverse for dn), so the matching
loop integrates the phase error: a second integrator in the DLL loop, as fast as the DLL itself.
(3) A static replica branch (never switched) with its node forced to vctl removes that path, but its node lags
vctl while the DLL moves it; the lag drives the amplifier to its limit and adds current in the direction vctl is
moving (with 1 pF: run-away to a -18 ps error; 400 fF: ringing; 100 fF with a weaker trim: a slow tail).
Fix for the first cut: the dummy-matching loop made much slower than the DLL (30 pF on dum): the DLL locks
first-order at every corner; a slow tail of about 5 % of the initial error settles afterwards.

Later: the design that replaced this first cut (a static replica and a follower on dum, no integrator) is
described in the cell's comment and in cp-replica-loop-ringing.md and cp-follower-accuracy.md.
