# cp: sizing alone does not match the currents over the vctl range

Seen (pump with its match loop held open, A1's output forced, code 7): |I_up - I_dn| / mean ran from +14 % at
vctl 0.15 V to -11 % at 0.5 V at tt and from +19 % to -24 % at ss 100 C with l = 42n legs, and the same with
l = 84n and l = 126n legs.

Cause: the mismatch comes from headroom (the pmos legs approach triode as vctl rises, the nmos legs as it falls),
not from channel-length modulation, so longer legs do not flatten it. With the detector's up/dn overlap (about
60 ps) the offset would be mismatch x overlap, 5 ps and more.

Fix: a static replica leg pair and a match loop (A1) that sets the pmos reference so that the replica's currents
are equal at dum = vctl.
