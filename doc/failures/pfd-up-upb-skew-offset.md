# pfd: up and upb 7 ps apart turned into a static offset by the pump

Seen: a trial cell whose upb was its set node itself and whose up came one inverter later (upb falling 7.2 ps before
up rose at tt, and rising 5.7 ps before up fell, behind the pump's input load) gave, with the pump cell of this tree at code 8 and vctl held
at 0.35 V (benches/pfd_detector.py's deck, run from build/ on an uncommitted netlist, tt): a detector offset of
-2.51 ps; the mismatch bench with the offsets on the PFD alone (signoff sim of make mismatch-diag's configuration
with --only pfd, the same netlist) gave a nominal static error of -1.22 ps and a mean over its 20 seeds of -1.00 ps.
The PFD's own pulse widths (mean of up's and upb's switching) were equal within 0.3 ps.

Cause: the pump steers its up current with two switches, one on up and one on upb (through its own inverters). With
upb early, the upb switch opens before the up switch closes at the start (the current source's node charges and then
dumps into vctl) and both are closed for a while at the end; the dn pair, nmos switches, sees the same skew with the
opposite effect. The charge then depends on the pump's node capacitances, not only on the pulse widths.

Fix: upb is the set node through an always-on transmission gate whose delay matches the up inverter's (up and upb
within 1 ps at every corner in the kept cell); with it the same deck gave +0.03 ps at tt on the next trial.
