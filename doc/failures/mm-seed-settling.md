# mm: a seed run had not settled after five periods

Seen: the first full run of the mismatch bench at tt (baseline phase buffers) stopped at its twelfth seed (127):
"a spacing moves by 0.92 ps over the periods measured (more than 0.50 ps): the run had not settled"; the
seeds ran 5 periods from the nominal state (schematic).

Cause: each seed's offsets move the bias block's output (its mirrors carry offsets too), and the bias lines
settle with a time constant of about 0.4 ns against the gates of the line's 22 headers and footers; the
spacings follow with a ratio of about 0.6 a period.

Fix: seed runs last 7 periods, and the last 2 are measured; the settle check (SETTLE_TOL 0.5 ps) stays, so a
run that has not settled fails instead of giving a figure.
