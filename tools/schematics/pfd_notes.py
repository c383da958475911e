"""The code_shown comment of cells/pfd.sch (braces escaped for xschem); FIGURES is filled from the runs."""
from notes import JUNCTIONS

FIGURES = r"""* Figures (schematic; bench model (meas/pump.py detector_offset), run here on pfd + cp at pump code 7, vctl
*   0.3 V held by a source, ref and fb from kit buffers through 100 ohm, phase errors -20, -5, 0, +5, +20 ps):
*   up/dn overlap at zero error / offset (zero crossing of the net charge) / gain (charge per second of error);
*   the charge rose monotonically through zero over -20 .. +20 ps in every run below (no dead zone).
*   4.0 GHz: tt 34.6 ps / -0.18 ps / 42.6 uA; ss 100 C 47.1 / -0.33 / 42.3; ss 0 C 43.5 / -0.78 / 40.6;
*     ff 0 C 27.1 / -0.02 / 44.3; ff 100 C 29.6 / -0.22 / 46.2.
*   4.8 GHz: tt 34.6 / -0.36 / 42.5; ss 100 C 47.1 / -0.45 / 42.3; ss 0 C 43.5 / -0.37 / 40.1;
*     ff 0 C 27.1 / -0.03 / 43.8; ff 100 C 29.6 / -0.22 / 46.0; ss 100 C with cwire doubled (0.3 fF)
*     50.5 / -0.15 / 43.2.
*   3.2 GHz: tt 34.6 / -0.22 / 42.8; ss 100 C 47.1 / -0.40 / 42.3; ss 0 C 43.5 / -0.02 / 40.6; ff 0 C 27.1 / -0.02 / 38.3;
*     ff 100 C 29.6 / -0.20 / 44.4."""

def text():
    return r"""* pfd: static-CMOS phase-frequency detector with a self-timed reset (patap).
* Topology: two resettable D = 1 master-slave flip-flops, one clocked by ref (gives up), one by fb (gives dn);
*   both flip-flops and both output stages are the same circuit, so the up and dn paths are symmetric.
*   Flip-flop: master node a is precharged to 1 by a PMOS while the clock is low (D = 1); ab = NAND(a, r0);
*   a keeper (inverter + pass gate closed while the clock is high) holds the master; the slave pass gate (open while
*   the clock is high) passes ab to s; q = NOT s (one inverter); a keeper closed while the clock is low holds s.
*   A rising clock edge pulls s low through the pass gate and sets q.
*   Reset: r0 = NAND(q_up, q_dn), active low, drives the set PMOS of each slave node s (s -> 1, so q -> 0, whatever
*   the clock's phase) and the master NANDs (ab -> 1; while the clock is high the master keeper then clears a, so
*   that the flip-flop waits for the next rising edge). The reset is self-timed: it ends when q falls, three gate
*   delays (NAND, set PMOS, inverter) after q rose; that loop delay is the up/dn overlap at zero phase error (no
*   dead zone), and it tracks the corner as the pump's switches do.
*   The slave keeper inverter has a weak long NMOS (nfin=1 l=42n) and a nfin=2 PMOS: its high switching threshold
*   gives the cell a digital DC operating point (q = 0) instead of an analog midpoint of the reset loop.
*   Outputs: true output = two inverters (q -> i1 -> up, nfin 2 then 4); complement = an always-on pass gate
*   (nfin 1 / 1) and one inverter (nfin 4), so that up/upb (and dn/dnb) switch at nearly the same time.
* Sizes (l=21n, lvt throughout): the slave inverter q = NOT s is pmos 6 / nmos 4, the set PMOS nfin 4, the reset
*   NAND nfin 4, the slave pass gate nfin 4, the master NAND nmos nfin 4 and its reset pmos nfin 4, the master
*   keeper nfin 4 and the slave keeper's pass gate nfin 2: with the junction areas of the per-fin rule on every
*   device these nodes carry large junction loads, and the clock-to-up delay, the reset loop and the master's clearing must
*   all fit in the time before the next edge at 4.8 GHz at ss 0.665 V 100 C. lvt because it is faster than rvt at
*   the slow corner (an rvt version of this cell left too little of 4.8 GHz's period there); the leakage of these
*   60 small devices is small against the macro's supply current. The clock inverter, the precharge PMOS, the
*   master NAND's PMOS on a and i1 are nfin 2.
* Reset length: the overlap must outlast the pump's steering switches' change of state at the fastest corner;
*   it is not longer because the overlap multiplies any up/down current mismatch into static
*   offset (offset = mismatch x overlap) and because at 4.8 GHz the PFD must be free again (clock-to-up delay
*   plus overlap, and the master's recovery) before the next edge.
""" + FIGURES + r"""
* """ + JUNCTIONS + r"""; the \{cwire\} load on every net stands in for the wiring
*   and the fringe capacitance that the model cards set to zero.
* Known weaknesses: the master is cleared through its keeper while the clock is high, which finishes only about
*   when r0 rises (a longer reset would lengthen the overlap); the up/upb and dn/dnb complements are matched by
*   a pass gate against an inverter, which tracks only roughly over corners; the pump therefore re-buffers all
*   four signals with its own balanced drivers, and the detector's offset is measured together with the pump."""
