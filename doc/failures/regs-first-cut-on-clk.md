# The first cut's register block on clk: several restarts from one write, no read port with clk stopped

Cause: the first cut of patap_ctrl (commit 769fe15) clocked its register block on clk (clk_div, 400 to 600 MHz),
while the host drives the port on its own clock (up to 250 MHz) and holds reg_we for one of its periods. A write
of CTRL with restart = 1 then spans two to sixteen clk edges and gives a restart pulse on each (the crossing test,
tests/logic/tb_regs.sv with OLD_PORTS: 2 to 3 pulses at 250 MHz against 600 MHz, 16 at 25 MHz against 400 MHz).
With clk stopped (rst_n holds the divider, or the divider fails), reg_rdata is frozen, so the host reads a stale
word and a stale locked, and nothing tells it that clk is gone.

Fix: the register block on the host's reg_clk with a continuous toggle handshake to the loop's domain
(patap_xfer): toggles cross as one pulse each, reg_rdata answers on reg_clk, and clk_dead (DIAG[0]) rises after
N_DEAD reg_clk without a completed round, with STATUS locked reading 0 meanwhile. The same checks pass on the new
RTL at six clock pairs (tests/test_regs.py).
