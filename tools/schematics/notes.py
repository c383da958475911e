"""The code_shown comments of the drawn cells (braces escaped for xschem)."""

JUNCTIONS = "Junction areas come from the symbols' per-fin rule (sym/nfet.sym, sym/pfet.sym)"


def notes_line(text, x, y):
    assert '"' not in text
    return 'C {code_shown.sym} %d %d 0 0 {name=notes only_toplevel=false value="%s"}' % (x, y, text)


NOTES = {}

NOTES["lf"] = r"""* lf: capacitor loop filter with a preset switch (patap).
* Topology: C1 = 250 fF x cscale from vctl to vss (the whole filter: a first-order DLL loop). Preset: a
*   transmission gate (N3 nmos_slvt / N4 pmos_slvt nfin=2 l=21n) from vmid to vctl, closed while rst = 1; the
*   cell makes rstb with its own inverter (N2 / N1, rvt nfin=1).
* Sizes: C1 = 250 fF x cscale sets the loop's gain per reference cycle, K = I_CP x K_DL / C1 (I_CP the pump
*   current, K_DL the delay line's gain; K measured by the model bench). A larger C1 also makes the pump's
*   switching charge per cycle a smaller step on vctl. The pass gate is slvt because vmid sits near
*   mid-supply, where rvt devices would barely conduct; nfin=2 keeps its on-resistance low enough to preset vctl
*   while its off-leakage stays small against the pump current. The rstb inverter drives only the pmos gate.
* Figures: the loop bench (benches/loop.sp) simulates this cell in the closed loop with rst = 0 (schematic; that
*   run presets vctl by its initial condition, so no bench of the project exercises the preset switch yet);
*   the model bench will measure K.
* """ + JUNCTIONS + r"""; \{cwire\} on rstb and vctl.
* Known weaknesses: the preset switch cannot hold vctl against the full pump current (rst assumes cp en = 0, or a
*   balanced pump); its off-leakage adds to the pump's mismatch as a static error."""

NOTES["tspc_sampler"] = r"""* tspc_sampler: true-single-phase-clock flip-flop of patap (ASAP7, BSIM-CMG through OSDI). It samples a tap
* (d) on the rising edge of the reference's buffered clock (clk) and holds q, rail to rail and static.
* Ports: d clk q vdd vss. A phase that carries no sampler gets a dummy load (sampler_load, this cell's input stage).
* Topology: two-inverter internal clock buffer (clk -> ckb -> ck), then the nine-transistor positive-edge TSPC
* flip-flop (p-latch x = not d while ck is low; precharged node y, evaluated while ck is high; n-latch
* qb = not y while ck is high), an output inverter qb -> q and a weak feedback inverter q -> qb (keeper).
* Sizes and reasons (all l=21n unless said):
*   Np10/Nn10 nfin=2/2, Np11/Nn11 nfin=3/3 (clock buffer): the reference's buffer sees one 2/2 inverter (4 fins)
*     instead of ten clocked fins; the buffer's delay moves the internal sampling instant later, onto the clk
*     pin's edge (the bare TSPC samples d before its clock edge).
*   Np1 (d) nfin=4, Np2 (ck) nfin=4, Nn1 (d) nfin=2: x is pulled up through a two-pmos stack, so the pmos get
*     twice the fins of Nn1 to bring x's rise and fall (the falling-d and rising-d decisions) close together.
*     d carries 6 fins of gate, small against the lanes' load on the phase.
*   Np3 (ck) nfin=1: precharges y in the low half of the clock; small for little clock load. Nn2 (x) and
*     Nn3 (ck) nfin=3: discharge y fast when x = 1, so the race at the rising edge (y still high while Nn5 turns
*     on) is short and qb barely dips.
*   Np4 (y) nfin=2, Nn4 (y) and Nn5 (ck) nfin=2: the output latch; drives the output inverter and keeper.
*   Np6/Nn6 nfin=1: output inverter; q drives one logic input (a synchroniser's flip-flop).
*   Keeper Np7+Np8 (two in series) nfin=1 l=42n, Nn7 nfin=1 l=42n: weak, so stage 3 overrides it in every
*     evaluation (the pmos are stacked because stage 3 pulls qb down through two nmos). It makes qb static:
*     with clk held low qb would float from power-up, and at the falling clock edge (y's precharge turns Nn4 on
*     while node c sits at 0 V) charge sharing would pull a high qb part-way down; leakage moves a floating qb
*     and y over held cycles.
* With clk held low every gate is driven: x = not d (Np1/Np2 or Nn1), y by Np3, qb and q by the keeper latch,
* ck/ckb by the buffer. The diffusion node b between Nn2 and Nn3 floats while x = 0; no gate is on it.
* Figures: the loop bench (benches/loop.sp) simulates the four samplers in the closed loop (schematic); no bench
* of the project measures this cell's setup, hold, aperture or power yet.
* Every local net carries \{cwire\} to vss. """ + JUNCTIONS + r"""; the kit's model cards
* set zero fringe capacitance."""

NOTES["tspc_div8"] = r"""* tspc_div8: divide-by-8 of the input clock for patap's control logic (ASAP7, BSIM-CMG through OSDI).
* Ports: clk rstb q vdd vss. rstb = 0 holds q low and every stage's state defined; q is clk / 8, rail to rail.
* Topology: a clock gate ck1 = clk and rstb (nand2 ckn + inverter), then three ripple TSPC divide-by-2 stages
* (nine-transistor positive-edge TSPC flip-flop with d = its own qb); stage k is clocked by ck_k and gives
* qi_k = not qb_k, which clocks stage k+1 (s1qi, s2qi); q = qi_3 through two inverters.
* Reset: with rstb = 0 the gate holds ck1 low, so no stage is clocked; in each stage a pmos (Ns*pr, gate rstb)
* sets qb = 1, so qi = 0 holds the next stage's clock low, y is precharged, x = not qb = 0 and q = 0. Every node
* is driven and no device fights another. After release the first rising edge of clk toggles all three stages
* (q rises), then q toggles every 4 input cycles.
* Sizes and reasons (all l=21n unless said):
*   Ngp1/Ngp2 nfin=2 (parallel pmos), Ngn1 (clk, at the output)/Ngn2 (rstb) nfin=2 in series: clk sees 4 fins;
*     inverter Nbp/Nbn nfin=3/3 drives stage 1's four clocked devices (8 fins).
*   Each stage (the same three times): Ns*p1 (qb) and Ns*p2 (clock) nfin=2 in series, Ns*n1 (qb) nfin=1: the
*     input latch x = not qb while the clock is low. Ns*p3 (clock) nfin=2 precharges y; Ns*n2 (x) and Ns*n3
*     (clock) nfin=2 evaluate it. Ns*p4 (y) nfin=2, Ns*n4 (y)/Ns*n5 (clock) nfin=2: the n-latch, qb = not y
*     while the clock is high. Ns*p6/Ns*n6 nfin=2/2: qi, the next stage's clock (eight clocked fins).
*     Ns*pr nfin=1: the reset pmos (it only acts while the clock is held low, against nothing).
*     qb keeper Ns*p7+Ns*p8 (in series) nfin=1 l=42n and Ns*n7 nfin=1 l=42n: makes qb static; without it a
*     stage's qb drifts from its rail by leakage over a held half period, worst in the slow last stage at the
*     fast hot corner. Weak, so the stage overrides it in every evaluation.
*     y keeper Ns*p9 nfin=1 l=42n, gate qb: when y stays high and qb falls, the gate-drain coupling of Ns*p4 and
*     Ns*n4 pulls y down for the whole high half of the stage's clock, leaving Ns*p4 slightly on; the keeper
*     restores y to vdd.
*   Output inverters Nop1/Non1 nfin=2/2 and Nop2/Non2 nfin=4/4: q drives a small clock tree.
* The release is not synchronised: a release while clk is high opens the gate at once and counts as the first
*   edge, so the first q period after a release can be shorter than 8 input periods.
* Figures: the loop bench (benches/loop.sp) simulates this cell in the closed loop (schematic, rstb held high);
* no bench of the project measures its division, reset or power alone yet.
* Every local net carries \{cwire\} to vss. """ + JUNCTIONS + r"""; the kit's model cards
* set zero fringe capacitance."""

NOTES["pfd"] = r"""* pfd: static-CMOS phase-frequency detector with a lengthened reset (patap).
* Topology: two resettable D = 1 master-slave flip-flops, one clocked by ref (gives up), one by fb (gives dn);
*   both flip-flops and both output stages are the same circuit, so the up and dn paths are symmetric.
*   Flip-flop: master node a is precharged to 1 by a PMOS while the clock is low (D = 1); ab = NAND(a, rstb);
*   a keeper (inverter + pass gate closed while the clock is high) holds the master; the slave pass gate (open while
*   the clock is high) passes ab to s; q = NOR(s, rst); a keeper closed while the clock is low holds the slave.
*   A rising clock edge sets q; r3 clears q and ab; after reset the flip-flop waits for the next rising edge.
*   The slave keeper inverter has a weak long NMOS (nfin=1 l=42n) and a nfin=2 PMOS: its high switching threshold
*   gives the cell a digital DC operating point (q = 0) instead of an analog midpoint of the reset loop.
*   Reset: r0 = NAND(q_up, q_dn), then a chain of four inverters r1..r4; r3 (active high) goes to the NORs,
*   r4 (active low, the rstb above) to the master NANDs. The chain lengthens the reset so that up and dn are
*   both fully high (overlap) for a time at zero phase error: no dead zone.
*   Outputs: true output = two inverters (q -> i1 -> up, nfin 2 then 4); complement = an always-on pass gate
*   (nfin 1 / 1) and one inverter (nfin 4), so that up/upb (and dn/dnb) switch at nearly the same time.
* Sizes: logic at l=21n rvt for speed, nfin 2 (keepers nfin 1, weak); outputs nfin 4 to drive the pump's input
*   inverters; the rvt devices keep the leakage low.
* Reset length: the overlap of up and dn must outlast the pump's steering switches' change of state and the
*   settling of its output current at the fastest corner; it is not longer because the overlap multiplies any
*   up/down current mismatch into static offset (offset = mismatch x overlap) and because at the highest input
*   rate the PFD must be free again (clock-to-up delay plus overlap) before the next edge.
* Figures: the loop bench (benches/loop.sp) simulates this cell in the closed loop (schematic); the model bench
*   will measure the detector's offset and gain together with the pump (pfd with cp). No bench of the project
*   measures the reset pulse or the clock-to-up delay alone yet.
* """ + JUNCTIONS + r"""; the \{cwire\} load on every net stands in for the wiring
*   and the fringe capacitance that the model cards set to zero.
* Known weaknesses: the up/upb and dn/dnb complements are matched by a pass gate against an inverter, which
*   tracks only roughly over corners (the complement is skewed at the rising edge); the pump therefore
*   re-buffers all four signals with its own balanced drivers, and the detector's offset is measured together
*   with the pump."""
