# tests/cases/flow: inputs of tests/test_flow_bench.py

Synthetic, written by hand in the formats of the detailed router's DRC report (one marker per `violation type:`
line, with its `srcs:`, an optional `comment:` and its `bbox` line, tab-indented) and of its log (one
`Number of violations = N.` per iteration, then `Complete detail routing.`), with made-up net and cell names:

| file | what | known answer |
| --- | --- | --- |
| drc_3.rpt | three markers: one with a comment, one with no sources, escaped names | 3 |
| drc_empty.rpt | an empty report (the router's output at no violation) | 0 |
| drc_garbled.rpt | drc_3.rpt with the second marker's box line broken | fails |
| drc_cut.rpt | drc_3.rpt with its last marker cut before its box | fails |
| drc_no_srcs.rpt | drc_3.rpt with the first marker's sources line gone | fails |
| route_3.log | counts 45, 7, 3, then the end of routing | 3 (the last) |
| route_0.log | counts 45, 7, 0, then the end of routing | 0 |
| route_garbled.log | route_3.log with a count that is not a number | fails |
| route_unfinished.log | route_3.log without the end of routing | fails |
| route_no_count.log | route_3.log without any count | fails |

The timing inputs, also written by hand:

| file | what |
| --- | --- |
| tiny.v | a gate netlist of seven ASAP7 cells: two flip-flops with an inverter chain between them, an inverter ahead and a buffer after |
| tiny.sdc | its constraints: clock clk_div at 1000 ps, propagated, no derate (known answers: period_ns 1.0, derate 0) |
| tiny_derate10.sdc | the same with `set_timing_derate -early 0.90` and `-late 1.10` (known answer: derate 10 %) |
| tiny_ideal.sdc | the same with the clock left ideal (must fail) |
