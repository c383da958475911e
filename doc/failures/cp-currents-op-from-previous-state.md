# Pump currents: the operating point failed after a code change at ss 0 C

Seen: bench model at ss_0p665v_0c stopped in its deck pump_currents_mid (meas/pump.py's pump_currents, the 16 codes
at the middle of the compliance, 0.29 V) with 'Transient op failed, timestep too small'; the compliance decks
before it ran. Run again alone (`signoff sim signoff/patap.toml model --corner ss_0p665v_0c`, schematic, then the
deck by itself with code 8 at 0.29 V): the run of code 8 with up on gave every node NaN ('Transient solution
failed'), after dynamic gmin, true gmin and source stepping had failed; the next run, dn on, whose operating point
is the same circuit (up and dn both off at t = 0), solved at once.

Cause: the deck, not the pump. Each `tran` of the deck solves its own operating point, and ngspice first tries a
direct Newton solution from the state that the previous run left (the end of a transient at another code). From
code 7's state (or code 0's) that attempt diverged to NaN in every node, and the stepping that followed started
from NaN. Raising itl1 to 500 or giving 50 gmin and source steps did not help; `.options noopiter` (no direct
attempt: straight to dynamic gmin stepping) and `.options rshunt=1e12` each solved it.

Fix: the pump decks take `noopiter` (it changes no element of the circuit; rshunt would add a resistor to every
node). With it all 16 codes at 0.29 V solved at ss 0 C, and the currents at tt equal the former ones within
0.05 %. Fewer gmin steps (gminsteps=3) failed at code 0 there, so the dynamic stepping stays.
