# tspc_sampler: qb left mid-rail after the falling clock edge without a keeper

Seen: with the plain nine-transistor TSPC (no keeper) at ff_0p735v_100c and d held at 0, qb sat at 0.52 V
instead of 0.735 V through every low half of the clock; q stayed low only because the output inverter's
threshold is lower. With clk tied to vss (the dummies on the unused phases) qb has no driver at all.

Cause: at the falling clock edge y's precharge turns Nn4 on, and qb shares its charge with node c, which Nn5
held at 0 V through the high half (for a moment Nn5 is still on as well); nothing restores qb in the low half.
Leakage is not the cause (10 mV over 8 held cycles).

Fix: a weak feedback inverter from q to qb (pmos stack nfin=1 l=42n twice, nmos nfin=1 l=42n): qb returns to
its rail within the half period and is static with clk held low. Stage 3 still overrides it at every edge.
