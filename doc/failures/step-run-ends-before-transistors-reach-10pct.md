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

Fix: not made yet. A run long enough to decide the row (to 1.2 times the model's 10 % time, where a transistor
response still over 10 % already puts the figure above the row's 20 %), printed as a figure that signoff judges,
costs about a fifth more of the bench's three runs; the bench is already the costliest of the sign-off.
