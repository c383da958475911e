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

## Again at ff 0 C, with the pump's 12-fin units

Seen: bench model at ff_0p735v_0c (`signoff sim signoff/patap.toml model --corner ff_0p735v_0c`, schematic, the
pump with 12-fin units) stopped in its deck pump_compliance_8_9_10_11_12_13_14_15: code 10 at 0.45 V, after 0.41 V,
'Transient op failed, timestep too small' for both the up and the dn run, under noopiter. The same two points in a
deck of their own (ngspice -b in that run folder): noopiter alone failed at 0.45 V as in the bench; no option at all
solved both (72.2363 and 72.2352 uA); noopiter with rshunt = 1e12 solved both (72.2363 and 72.2352 uA).

Cause: as above, the run's operating point from the previous run's state; skipping the direct attempt is not
enough at every corner and code.

Fix: OP_OPTIONS = "noopiter rshunt=1e12": a 1 Tohm shunt on every node passes 1 pA at 1 V against the pump's 5 to
100 uA, and gave the same currents to 0.01 % at both points. The five parameter sets of tests/cases were measured
again with it (all decks solved).
