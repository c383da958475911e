# cp (chopped servo, block attempts): the chop toggle did not toggle

Seen: in the first netlist of tools/pump_variants.py's kind "chop" (attempt 4, before commit c049914), the chop
state ch stayed low through a 60-cycle detector run at tt_0p70v_25c (pfd + pump + rbias, vctl held at 0.38 V,
code 8; a study deck made from tools/pump_mc.py's deck with the toggle's nodes written out): at each rising edge of
up the slave node rose to about 0.36 V while up was high, and the slave's keeper pulled it back after up fell.

Cause: the slave node of the master-slave toggle (1-fin transmission gate, 1-fin inverters) drove the chop switches
directly: 12 transmission gates, about 24 fins of gate on each polarity. Through a 1-fin gate it could not swing
within the up pulse (about 40 ps near lock).

Fix: the slave node drives only its own inverter and a 2-fin, then a 4-fin buffer, whose outputs (chb, ch) drive the
chop switches; the master's inverter and the slave's gate 4 fins, the clock inverters 2 and 4 fins (the 2-fin
inverter on up has its twin on dn, so that up and dn see the same load). In the same run ch then changed at every
rising edge of up, settled within about 25 ps of up's rise. Not checked at the slow corners for its margin on a
narrow up pulse.
