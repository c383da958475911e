# wire2x: with doubled wire loads the ss 100 C loop no longer settles by 44 ns since the PFD's reference moved to phb0

Seen: `make wire2x WIRE2X_BENCHES=loop WIRE2X_JOBS=5 WIRE2X_OUT=build/wire2x-loop` on commit 75aa3de (the loop
bench at every corner with cwire 0.3 fF; the circuits of 3f2e654, schematic):

| corner | locked | static error ps (signed) | error p-p ps | vctl drift mV (the lock test's bound 7) | power mW |
|---|---|---|---|---|---|
| tt 0.70 V 25 C | 1 | 0.276 (+0.277) | 0.37 | 2.48 | 2.442 |
| ss 0.665 V 100 C | 0 | 3.364 (-3.361) | 1.11 | 8.97 | 1.936 |
| ss 0.665 V 0 C | 0 | 3.578 (-3.568) | 3.54 | 39.96 | 1.986 |
| ff 0.735 V 0 C | 1 | 1.760 (+1.762) | 0.59 | 3.54 | 3.150 |
| ff 0.735 V 100 C | 1 | 2.328 (+2.329) | 0.08 | 0.47 | 3.138 |

The doubled run of cae8cba's circuits (doc/wire2x.md) locked at ss 100 C (static error 0.64 ps) and failed at ss 0 C
only. vctl at ss 100 C: 0.386 V at 16 ns, 0.424 at 24, 0.439 at 32, 0.448 at 40 and 0.451 V at 44 ns, still rising
about 0.8 mV a ns with the error held near -3.36 ps; at ss 0 C 0.483 V at 32 ns and 0.531 V at 44 ns, rising faster
(1.7 mV a ns at the end): the loop runs away toward the pump's compliance.

Cause (from these runs and doc/failures/wire2x-ss0c-lock-near-follower-offset.md): both lock points now lie at
0.45 V and above with doubled loads, where the dum follower's offset rises and the detector's offset falls with
vctl, so the restoring force near lock is the line's gain less that slope. Since the PFD compares phb0 with fb, the
lanes' 20 fF on phb0 (not scaled) meet fb's replica of 20 fF x cscale (24 fF at ss), and the nominal static error
at ss is about -2 to -3 ps at either load (doc/failures/loop-static-error-corners-after-refpath.md); whether that
moved the ss 100 C lock point up the fine tune was not measured (the doubled run of cae8cba's circuits printed no
lock vctl), nor was the detector's offset against vctl at ss with doubled loads.

Fix: not made. The follower's offset against vctl is the pump's, whose redesign (doc/attempts/
static_phase_error_mismatch-1.md .. -3.md) is not in the cells. lock_corners at ss 100 C and ss 0 C with doubled
loads stands failing.

Again on commit 5aeb164 (the design inputs regenerated from the model bench's runs of 28468b0; the same bands, pump
codes and presets at every corner): `make wire2x WIRE2X_BENCHES='loop tuning model step logic' WIRE2X_JOBS=5` gave
the loop bench's figures of the table above at every corner to the printed digit (ss 100 C: drift 8.97 mV, -3.36
ps; ss 0 C: 39.96 mV, -3.58 ps), and the step bench with doubled loads model_agreement 89.19 % at ss 100 C, whose
loop has not settled (29.28, 16.89, 5.93 and 32.56 % at tt, ss 0 C, ff 0 C and ff 100 C). doc/wire2x.md is generated
from that run, the doubled mismatch run of 7e05ba0 and CI's whole run; lock_corners at ss 100 C and ss 0 C with
doubled loads stands failing there.
