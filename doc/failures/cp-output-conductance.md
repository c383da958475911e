# cp: the legs' current rises with vctl whatever their length

Seen: once the switches were wide enough, up and dn stayed matched (within about 2 %) but both rose together with
vctl: pump_currents at tt, code 15, 16-fin units at l=84n (dn): 72.1 uA at 0.15 V, 76.7 at 0.3 V, 80.4 at 0.45 V, so the
compliance (each current within 5 % of its mid-range value) still stopped short of 0.15 .. 0.45 V. Longer legs did
not help (84n, 126n and 168n legs, with 16- and 32-fin units, all gave +11.4 .. +11.6 % from 0.15 to 0.45 V). A bare nmos_rvt mirror in a plain ngspice deck
(10 uA diode, nfin 32 : 16, tt) rises from 4.61 to 5.17 uA between 0.15 and 0.5 V of drain voltage at l=168n
and from 4.66 to 5.19 uA at l=42n: the kit's model cards give an output conductance that the channel length does
not reduce.
Cause: the sink legs' current follows their drain voltage (vctl); A1 makes the source legs equal to the sink legs,
so both follow it.
Fix: A3, a servo that sets the sink current at the drain voltage it works at: a unit nmos leg on vbn with its
drain nd fed by a fixed share of the reference (through a low-Vt cascode whose gate is the pmos reference's own
gate), and an amplifier that trims the vbn diode until nd equals dum (= vctl). The sink legs then carry the
share at every vctl (pump_currents, ss_0p665v_100c, code 15: dn 66.3 .. 64.9 uA over 0.15 .. 0.45 V) and A1 keeps the
source legs equal. A3 sees only dum and its own reference, not the phase error.
