# Jitter: one stage output's sensitivity does not stand for every stage and both sides

Seen (tt_0p70v_25c, band 6, vctl 0.380 V, 4 GHz, schematic; meas/jitter.py in development): a first version took
the sensitivity of one middle stage's output (t4p) for all eight stages, and a side-n output's as the side-p output's
for the other edge of the last tap. A kick at the same offset from each output's own crossing moved fbb by 1.15 to
1.40 times t4p's shift at t2p and by 1.33 to 1.40 times at t7p; at t8n 1.59 to 1.84 times, at t8p 0.16 to 0.28.

Cause: fbb is the buffer of t8n. Each stage inverts and swaps the sides, so a wavefront kicked on one side of stage k
reaches t8n directly where that side is p and k is odd (or n and k even), and otherwise reaches t8p, from where only
the weak cross-coupled pairs of the stages carry it over to t8n. Near the end of the line the two classes differ by
up to ten times; far from it they approach one value.

Fix: the shape of the sensitivity over a transition still comes from t4p's grid of kicks, and eight other stage
outputs of both sides get one kick a transition each for their gain against t4p's (meas.jitter.GAIN_NODES); the
gains of the outputs not kicked are interpolated within their class by the distance to the line's end
(stage_gains). rj at tt went from 0.271 to 0.297 ps (doc/jitter.md, its development runs).
