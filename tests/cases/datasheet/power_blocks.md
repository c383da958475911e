# Power by block

Run: test power run.

| block group | power (mW) | share |
|---|---|---|
| delay line | 1.5 | 75.0 % |
| charge pump | 0.5 | 25.0 % |
| sum | 2 | 100 % |

The loop bench's power_mw at tt_0p70v_25c (the row power) in test run A: 2.1 mW; the groups' sum differs from it by -0.1 mW (-4.76 %).
