# tspc_div8: precharged node y pulled down by qb's fall in the slow stage

Seen: in stage 3 (clocked at 0.8 GHz for a 3.2 GHz input), when y is meant to stay high through the high half
of its clock, it fell from 0.735 V to 0.55 V right after the edge and stayed there for the whole 625 ps
(ff_0p735v_100c); the qb keeper did not change it. Division was still right (down to 0.8 GHz input), but
Ns3p4 was left slightly on against Ns3n4/Ns3n5.

Cause: not leakage: the gate-drain capacitance of Ns3p4 and Ns3n4 couples qb's full-swing fall onto y, a
small floating node ({cwire} and a few device capacitances).

Fix: a weak pmos keeper on y (nfin=1 l=42n, gate qb), as in domino logic: on while qb is low, so y returns to
vdd (0.735 V measured). It only opposes the evaluation that starts from qb = 0, and the stage still divides at
7 GHz at ss_0p665v_100c.
