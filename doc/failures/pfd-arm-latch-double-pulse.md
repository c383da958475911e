# pfd: a second pulse from an arm latch that the reset did not flip

Seen (the development deck of pfd-nor-output-runt-pulses.md, tt, zero phase error): a trial cell with an input
inverter on ref, a set node pulled up by a pmos stack (gates NOT ref and the arm node enb) and an arm node enb that the
reset cleared through a 2-fin pmos against a 1-fin keeper gave two up pulses a period (at 20 and 87 ps after ref).
enb rose to 0.41 V only, during the 24 ps that the reset node was low, and fell back through its keeper; the set
stack was then still on, ref still high, and the set node rose again. A +15 mV threshold on the clearing pmos or on
the keeper's inverter changed which pulse the deck measured (its offset moved by 63 to 65 ps).

Cause: the arm latch's clearing device was too weak against its keeper for the reset's width, so the latch's state
after the reset depended on a race.

Not kept: the kept cell clears its arm node en through a 2-fin nmos from the C-element's output c_m, which stays high
until both set nodes are high again (the reset ends only after the clearing), and its keeper is one fin at l = 42n.
