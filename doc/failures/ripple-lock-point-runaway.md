# Ripple: a lock point near the compliance's top runs away to the pump's rail

Seen (`make ripple-point`, schematic, the cells of commit 5aeb164, doc/ripple.md): the closed loop of the loop bench
with the specification's 20 mVpp 5 MHz supply ripple, at two cold-start lock points that the model puts near the
top of the pump's compliance:
- tt 0.70 V 25 C, 3.2 GHz, band 9, code 9 (compliance 0.09 .. 0.51 V; the model's lock 0.492 V, 18 mV under the
  top, the ripple's vctl amplitude there 27 mV in the model): vctl held at 0.42 .. 0.43 V for 90 ns; as the supply
  fell vctl rose past 0.5 V and ran to 0.607 V, where it stayed after the supply came back, the detector's error
  at -18.6 ps (tap 21.5 ps pk-pk over the period, static error -8.05 ps over it).
- ss 0.665 V 100 C, 4.4 GHz, band 2, code 9 (compliance 0.09 .. 0.47 V; the model's lock 0.468 V): vctl left the
  compliance within 40 ns and sat at 0.563 .. 0.571 V, static error -9.58 ps, the loop no longer regulating.
At the loop bench's own lock points (4 GHz, 0.34 .. 0.46 V on transistors) every corner held its lock.

Cause: the detector's offset against vctl (the pump's dum follower, doc/failures/cp-follower-offset-against-vctl.md)
falls faster than the line's gain above about 0.5 V, so K_DL + d offset / d vctl, the loop's restoring slope, turns
negative there: a loop taken past that point by the ripple, or locking there, is pushed further up until the pump's
source legs run out of headroom. The band search ends on the largest band whose delay at vmid (3/5 vdd) is under
the period, and the samplers' aperture lets it end one band off, so a lock point may lie up to about 70 mV above
vmid: at tt and ss 100 C that reaches the compliance's top. The model's one offset at the middle of the compliance
sees neither the slope nor the runaway (its cold starts at those rates lock and hold), and its lock vctl differs
from the transistors' by 13 to 35 mV.

Fix: not made. What it needs: a restoring slope at every vctl a lock point can reach (the pump's follower, whose
redesign is the pump's under mismatch, three attempts recorded), and lock points kept inside the compliance with
room for the ripple and for temperature drift after the search (a vmid nearer the compliance's middle, finer bands,
or a window comparator on vctl that the logic reads to step the band). signoff/pending: lock_point_room.
