# Pump: dum stepped by half a volt in the currents' pulses and narrowed the compliance at ff 0 C

Cause: in the servoed pump of tools/pump_variants.py --attempt 56 dum's only capacitor Cd (200 fF x cscale) sits
behind the 2-fin pass gate of A1's zero (node dz), so dum itself carries a few fF. The pump-currents deck
(meas/pump.py) turns up (or dn) on for 110 ps from the both-off operating point; meanwhile the other half's whole
current runs into dum alone, which steps by about I x R of the pass gate (some tenths of a volt at 66 uA), and the
step reaches the bias through the parked legs' and the trims' capacitances: up came out 2 to 5 % above the parked
current and dn as much below (ff 0.735 V 0 C, code 13: 95.39 and 90.88 uA at 0.37 V, where the parked currents were
equal within 0.1 %: `python3 tools/pump_mc.py --op` at 0.31 V, code 9: 66.12 and 66.15 uA). The compliance, which
asks both within 5 % of each other, shrank to 0.17 .. 0.45 V at code 5 and 0.25 .. 0.37 V at code 13 (`python3
tools/pump_mc.py --pump ... --corner ff_0p735v_0c --compliance 5,9,13`), and the model bench's cold starts at
3.2 and 4.0 GHz ran to a rail there (`signoff sim signoff/patap.toml model --corner ff_0p735v_0c` in make
design-inputs on commit 0586497). Wider trims back at the diodes' current (variant 59) or a 4-fin pass gate
(variant 58) widened it to 0.17 .. 0.57 V and 0.21 .. 0.43 V at code 13.

Fix: Cdm, 100 fF x cscale on dum itself (variant 57, attempt 5's cell on commit 0aa26ae, which later left cells/): compliance 0.13 .. 0.55 V at codes 5, 9 and 13 at
ff 0 C, up and dn within 1.2 %.
