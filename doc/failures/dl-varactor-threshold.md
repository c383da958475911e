# dl: the rvt MOS capacitor barely tuned the line

Seen: with an nmos_rvt fine-tune capacitor (gate on the stage output, source/drain on vctl, nfin=2 l=42n),
sweeping vctl from 0.15 V to 0.55 V moved the 8-stage line delay by 5 ps out of 210 ps (tt, schematic).

Cause: the channel inverts only while the output is above vctl + Vt, and the rvt threshold of this kit is
near 0.45 V (C-V at 1 GHz: 0.023 fF/fin off, 0.11 fF/fin on at l=42n). With vctl >= 0.15 V the output
(at most 0.7 V) reaches inversion only at the very top of its swing, so the capacitance hardly changes.
A MOS capacitor also gives only about 0.09 fF of swing per fin at l=42n, far less than the wiring and gate
load of a stage.

Fix: nmos_slvt (lower threshold: inversion from about out - vctl > 0.3 V), l=84n and nfin=24 per output.
The fine-tune range is then 60 to 80 ps per line over vctl 0.15..vdd-0.15 at every corner. The top
0.1 V of the vctl range still does little (the capacitor is off for the whole swing there).
