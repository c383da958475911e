# cp: matching amplifier input range at 0.7 V

Seen: a tailed 5-transistor amplifier (NMOS or PMOS pair) could not compare dum with vctl over 0.15 .. 0.55 V;
two complementary tailed amplifiers sharing one output could not both stay in saturation (the NMOS pair needs
its output above ~0.4 V at high vctl, the PMOS pair below ~0.3 V at low vctl), and a dead amplifier left its
output floating.
Fix: complementary pseudo-differential pairs (sources on the rails through en switches, no tail current source)
into one output node, which can sit anywhere between ~0.1 and vdd - 0.1 V; the output drives a bidirectional,
current-limited trim of the PMOS reference current. Its gain is low (a few) at l = 21n: l = 42n, nfin 2 and a
nfin 4 trim were needed for a few mV of tracking error at mid range (15..25 mV at vctl 0.5 V remains).
