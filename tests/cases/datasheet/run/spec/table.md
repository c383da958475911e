| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| static error \| after lock | at most 5 | 4.1 | ps | ss_0p665v_100c | 2.5 | 4.1 | met on the schematic |
| least bandwidth | at least 15 | 16.2 | MHz | ss_0p665v_100c | 16.2 | 18 | met on the schematic |
| violations after routing | at most 0 | 0 |  | tt_0p70v_25c | 0 | 0 | met |
