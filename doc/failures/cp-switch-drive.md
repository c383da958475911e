# cp: steering-switch drive and the pump's static offset

Seen: with the switches driven straight from pfd's up/upb/dn/dnb the net charge at zero phase error was
-0.18 fC per cycle (about -3.5 ps of offset), and it moved from +0.14 to -0.15 fC across vctl 0.2 .. 0.5 V with
other switch types. The true and complement outputs of the detector differ by 2..4 ps under the switches' load,
and the switches break before they make: px and ny float and dip at every edge, and where that charge goes
depends on which edge comes first. Skewed (make-before-break) drivers made it worse: slow edges lengthen the
time in which the vctl-side and dummy-side switches share the current, and that share depends on vctl.
Fix: local balanced inverters (nfin 8 / 8) in the pump drive all four switch gates with fast, equal edges, and a
PMOS helper on each NMOS switch keeps the sink side conducting at high vctl: offset within about +-1 ps for
vctl 0.2 .. 0.5 V at tt (kickback from px/ny into the bias lines, and the tracking error of the matching
amplifier, remain).
