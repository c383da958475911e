# pfd: the operating point of the kept cell is the midpoint of its reset loop

Seen: an `op` of the pfd alone with ref = fb = 0 (and with ref = fb = vdd) puts both set nodes at about 0.32 V, up
and dn at 0.37 V, c_m at 0.32 V at tt (0.31 / 0.37 / 0.32 V at ss 0.665 V 0 C); at ff 0.735 V 100 C it is digital
(set nodes 0.73 V, up and dn 1 mV). A transient started from that point leaves it: within 2 ns it rests with up set
and dn clear (a legal state: the next fb edge resets it). A keeper pmos of 2 fins at l = 21n (instead of 1 fin at l =
42n) on each set node left the midpoint where it was.

Cause: the reset loop (set node -> C-element -> rstb -> reset pmos -> set node) inverts an odd number of times, so its
DC equations keep a solution with every node between the rails, and the solver finds it from its first guess; the
keepers make the digital states solutions too.

Not fixed. No bench of the project solves this cell's operating point: the detector and loop decks start from uic,
and the mismatch bench holds every net of the macro at a saved state (and ran its 20 seeds with no retry on this cell).
A bench that needs the PFD's operating point should hold its set nodes with .ic.
