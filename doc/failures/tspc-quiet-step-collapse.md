# tspc benches: the time step collapses in quiet stretches

Seen: sampler benches (kit BUFx4_ASAP7_75t_R and INVx1_ASAP7_75t_R cells around the samplers, method=trap,
maximum step 0.5 ps) stopped advancing: a 1.7 ns run was still going after 10 minutes. Dumping every node
showed the step at 0.5 fs around 0.2 ns, where nothing switches; the nodes moved by femtovolts (the kit
cells' internal and BSIM-CMG thermal nodes). method=gear, gmin=1e-10 and rshunt=1e12 did not help.
Before that, the same decks failed their first operating point ("Transient op failed, timestep too small",
at a kit buffer's input node) once a sampler and its keeper latch hung on the buffer.

Cause: at the default abstol (1e-12 A) the Newton iteration of the OSDI BSIM-CMG devices does not meet its
current tolerance on quiet nodes, so every step is rejected and cut. The operating point: the kit cells'
parasitic networks with the keeper latches do not converge from ngspice's starting guess.

Fix (benches): `.options method=trap abstol=1e-11` (the same 1.7 ns run took 6 s; leakage currents of
interest are 0.1 nA and more, so 10 pA of current tolerance does not change them), and every supply ramps
from 0 V to vdd in the first 50 ps, so that the operating point is the all-zero state.
