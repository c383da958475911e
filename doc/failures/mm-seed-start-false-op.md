# mm: a seed's start from the saved state solved to a state that is not the circuit's

Seen: CI's whole run (schematic) stopped the mismatch bench at tt_0p70v_25c at its third seed (37): 'ph0: no rising
edge between 0.925 and 1.425 ns'. Run again at tt with the same seeds (`signoff sim signoff/patap.toml mismatch
--corner tt_0p70v_25c`, schematic, the bench as of the whole run), it stopped at the same seed. That run's operating
point (the start from the nominal state at the lock point, bias nets as first guesses) had iref at -4224 V, vbcp at
20 V, vbp at 1.90 V (above the supply) and vbn at 0.076 V, with 4 MA drawn from vdd; ngspice reported nothing, the
transient ran, vbp above the supply held the line's headers off, and ph0 stayed low. The seeds before it (11, 23)
started with iref at 0.42 to 0.45 V and about 3 mA from vdd.

Cause: the bench took iref for a net that a source holds (a current source feeds it), so a start gave the operating
point no value for it, neither held nor guessed: Newton started it at 0 V, direct iteration failed, and gmin
stepping ended on a false solution for that draw of offsets. The 230 internal nodes of the two kit clock buffers
had no guess either, which is why every start went through gmin stepping (about 10 s of each 30 s seed run: a
seed's deck of the bench run again outside it with its transient cut to one step; the record does not name which
seed's deck, its folder or the command; the bench of 9b5e88f wrote each seed's deck as seedS.sp in its run folder
and ran it there with `ngspice -b seedS.sp`, meas/spice.py's run_deck).

Fix: iref is a state net with a first guess like the bias block's own nets (with that alone, seed 37 at tt started
with iref at 0.454 V and gave 4.27 ps). The kit buffers' internal nodes get an earlier run's operating point as
first guesses, so the operating point solves by direct iteration; a start with these guesses is solved by direct
iteration alone (gmin and source stepping off), first with KLU, then with Sparse, then from 0 V. Every start is
checked before its run is measured (each bias net within the supply and, but for the first nominal run after the
unmeasured run from 0 V, within 0.15 V of its saved value; the supply current under 50 mA); a start that does not solve or fails the check is run again that way, each retry
printed and counted in the figure retries (at most four in the bench), and a run that still fails fails the bench.

Why both solvers: from the guesses, the start of seed 53 at ss_0p665v_0c did not solve with KLU (gmin and source
stepping failed after 65 s, 'Transient op failed, timestep too small'), and Sparse solved it directly; the start
of seed 163 at ss_0p665v_100c went through Sparse's gmin and source stepping (100 s), and KLU solved it directly
(schematic: those seeds' decks of the bench, seed53.sp and seed163.sp in the bench's naming of 9b5e88f, run again
outside it with each solver on their .options line; the record names neither the run folders nor the command). With direct iteration alone, each of these fails in 3 to 7 s.
