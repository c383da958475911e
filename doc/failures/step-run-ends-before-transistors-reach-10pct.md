# Step bench: the transistors' response had not reached 10 % at the run's end, at four corners

Seen: CI's run of commit 25c3749 (`bash .ci/run` on a clean clone, 8 cores). Bench step exited 1 at ss 0.665 V
100 C, ss 0.665 V 0 C, ff 0.735 V 0 C and ff 0.735 V 100 C, so model_agreement had no figure at any corner (signoff
leaves a row out whole when one of its runs fails). Each run's command.log: "the transistors' response to the
+10 ps step (at ff 0 C: -10 ps) gives no 90-10 time within the run: the figure is undecided", the response standing
at 0.110 to 0.127 of the step at the run's last cycle against the model's 0.062 to 0.093. At tt the run decided:
agree_pct 64.7 % (+10 ps; -10 ps 9.9 %).

Cause: the bench sizes its transistor runs from the model's slowest 10 % crossing plus 2 cycles, with no margin,
and the transistors' worse sign falls more slowly than the model (the static error moving with vctl:
doc/failures/step-response-not-first-order.md). A run that ends before the transistors reach 10 % can't give the
figure, and the bench rightly fails rather than print a bound as the figure.

Fix (commit 43a89d9; tests in tests/test_step.py): each stepped run is sized to decide the row rather than to
reach the model's 10 % time. After the step it lasts its sign's cycle-plant 90 % crossing plus 1.25 times the
plant's 90-10 time for that sign (1 / (1 - 0.20), the row's max), rounded up, plus 4 cycles (the cycle that a 10 %
crossing interpolates to, the fb edge that the pairing drops at a run's end, and up to 2 cycles by which the
transistors' 90 % crossing may come after the model's: 0.9 and 0.3 cycles at tt); the twin runs as long as the
longer stepped run. A transistor response still above 10 % at such a run's end has a 90-10 time of at least the
run's last cycle less its own 90 % crossing, over 1.25 times the model's, which alone puts that sign's figure over
20 %: the bench then prints that lower bound as the sign's figure (agree_up_pct or agree_dn_pct, with
agree_up_bound / agree_dn_bound = 1 and t90_10_tran_up_min_ns / _dn_min_ns) and as agree_pct where it is the
worse sign, with agree_bound = 1 and a comment line "agree_pct_is_lower_bound" (agree_bound = 0 for an exact
figure). The row's verdict is then decided at every corner: a figure, or a bound that misses it. The bench still
fails where the cycle plant gives a sign no 90-10 time (before any transistor deck runs), where a run is missing,
short or garbled or its response can't be read, and where a run's end bounds a sign only to 20 % or less.

At tt the runs grew from 94 cycles after the step to 124 / 124 / 121 (twin / +10 ps / -10 ps), 137 / 137 / 134
cycles in all, and the bench from 28.4 to 37.7 minutes of one core ("What bench step costs, and what it gives",
section "Cost, before and after"). After the fix the bench gave agree_pct at all five corners (`signoff sim
signoff/patap.toml step --corner C` on commits 43a89d9, e982634 and 1f8d962, one bench code; schematic and model):
64.71 % at tt, at least 22.84 % at ss 100 C, 37.36 % (a lower bound) at ss 0 C, 4.42 % at ff 0 C, at least
22.59 % at ff 100 C; at the three bounded corners the +10 ps response stood at 0.100 to 0.105 of the step at its
run's end. Every figure and the runs' cost: the same document, section "The five corners".
