# A temperature change after the band search: the static error is not held at the fast corner

Seen: on transistors (patap on the schematic netlists, closed loop from the loop bench's preset at ff 0.735 V
0 C), with the band and the pump code that the search and the trim give at 0 C held while the die heats to 100 C,
the static error settles above the specification's 5 ps, with vctl above its pump code's compliance. At 4 GHz the
samplers still read balanced, so the pair test holds STATUS.locked set while the error is out of its limit; at
3.2 GHz the error lies beyond the pair test's straddle and the logic would search again, which moves every phase.
The model agrees: on the ff 100 C parameter set, the band held from 0 C has no lock point within its code's
compliance. At the slow corner, ss 0 C at 4 GHz on the preset's band and code held at 100 C, the static error
stays within the limit. These runs were not made with a project bench, and no figure of theirs is typed here.

Cause: the band and the pump code are chosen once, at start-up, and the loop then holds them. The room that a
lock point keeps to its code's compliance (model bench, vctl_room_after_ripple_mv) was sized for the ripple only;
at the fast corner the delay's drift from 0 to 100 C moves the lock point past the end of the compliance, where
the pump no longer holds the phase error near zero. The pair test reads only the samplers, whose straddle is
wider than the specification's 5 ps, and the logic sees no vctl, so it cannot tell a loop at its compliance's end
from a locked one.

Fix: not made. The datasheet's operating conditions now say that 0 to 100 C holds at the temperature of the last
band search, and signoff/pending (lock_point_room) states the failure. What a repair needs: a lock point that
stays inside its code's compliance over the whole temperature range after the search (more room at the search,
finer bands or a pump code that the logic re-trims while locked), or a window comparator on vctl that the logic
reads to step the band before the error leaves its limit, with the logic's drift cases asking for it.
