# Random jitter at the last tap: an estimate from impulse sensitivities and .noise

The stretch row random_jitter (the specification's "Random jitter added by line and buffers at most 1 ps rms,
estimated from .noise and the simulated stage sensitivities") reads the model bench's figure rj_ps. ngspice has no
periodic noise analysis and its devices are silent in a transient, so rj_ps is an estimate: impulse sensitivities
measured with charge kicks in a transient, device noise from .noise at the cycle's frozen bias points, and the
loop's error transfer, combined. It is never the jitter of a noiseless transient. The code is meas/jitter.py; the
model bench (benches/model.py) runs it as its last step, prints rj_ps and its parts, and writes
jitter_sources.json into its run folder, which tools/jitter_plot.py draws.

## What is simulated

All at the corner's 4 GHz lock point: the band and pump code on which the model's cold start at 4 GHz ends (the
loop bench's presets, tools/loop_presets.py), the lock vctl of that band in the model, held by a source; the
schematic cells of the run (the corner's $SIGNOFF_NETLIST).

1. A kick-free transient of the open-loop line (meas.linesweep's line copy: the clock through 100 ohm and the kit's
   BUFx4 drivers, the input stage xin, the eight stages, the dummy ninth, rbias from 10 uA with its outputs clamped
   for the first two periods, a phase buffer with 20 fF, a sampler load and {cwire} on every tap side), 5 periods:
   each kicked node's crossing times, its transition windows and its voltages over the cycle.
2. One transient of the same line with about 40 charge kicks (a triangle 2 ps wide), two a period: one reaching
   the rising and one the falling edge of fbb = phase_buf(t8n), the lanes' last phase; every fifth edge of each kind
   reached by no kick. A kick's shift is its target edge against a quadratic fit through the free edges of the same
   kind; its sensitivity h is the shift over its charge. The largest step is 2 ps.
   - t4p, a middle stage's output: 5 kicks across each of its two transitions (from 4 ps before its 10 % point to
     the next stage's crossing), 0.1 fC each: the shape of a stage output's sensitivity.
   - eight other stage outputs of both sides (t2p, t6p, t7p, t8p, t4n, t6n, t7n, t8n): one 0.1 fC kick a
     transition, at the offset from their own crossing of t4p's point nearest its crossing: each one's
     gain against t4p.
   - the three nodes of fbb's buffer (its inverters' outputs y1, y2 and fbb): 4, 2 and 1 kicks a transition, of
     0.01, 0.05 and 0.2 fC (each node's own small charge: doc/failures/jitter-kick-size-and-step.md).
3. One .noise deck, with ngspice's default sparse solver (KLU breaks .noise): for each grid kick, a copy of the
   kicked node's cell (a dl_stage, or the phase buffer with its inner nodes brought out) frozen at the voltages that
   the kick-free run has at the kick's time: the cell's inputs and other nodes held by DC sources, the kicked node
   held at its level through a 1e9 H inductor (free at the analysis frequencies, so that the devices carry the
   currents of that point of the cycle). The input-referred noise of a 1 A ac source into the kicked node, 1 kHz to
   1 GHz at 2 points a decade, is the node's equivalent noise current; its square is fitted as W + F/f (every point
   within 25 % of the fit, else the bench fails).

## How it is combined

Per transition window (tau the kick times, spacing dtau; W and F one-sided):

    white     sigma_w^2 = sum h^2 W/2 dtau          each edge's own variance; the edges independent
    flicker   G = sum h sqrt(F) dtau                 an edge's slow shift G n(t), n of one-sided PSD 1/f

A line stage output's window is t4p's window of the same fbb edge times the output's squared gain. An output
leads straight to t8n (fbb's input) where its side is p and its stage odd, or n and even, otherwise to t8p, from
where only the stages' weak cross-coupled pairs carry a shift over to t8n
(doc/failures/jitter-stage-side-gains.md); the outputs not kicked take the gain of their class interpolated by the
distance to the line's end, flat beyond the last one measured. Then, with E = 1 - H the loop's error transfer at
the same lock point (model.loop.e_of, the detector's compare rate 4 GHz, integrated up to the edges' Nyquist
frequency 2 GHz; the flicker from 1 kHz, an observation of 1 ms):

| source (bench figure rj_NAME_ps) | block | what acts on it |
| --- | --- | --- |
| line_stages_white, line_stages_flicker | line | the eight stages, both sides: through E (the loop corrects the line's slow error) |
| input_stage_white, input_stage_flicker | line | xin, taken with the stage outputs' shape and the farthest gains: uncorrected (it moves both of the PFD's inputs) |
| last_tap_buffer_white, last_tap_buffer_flicker | buffer | fbb's buffer: outside the loop, uncorrected |
| pfd_buffers_white, pfd_buffers_flicker | buffer | the PFD's two buffers phb0 and fb, each taken as fbb's buffer (the same cell and load in the line copy): the loop follows their slow error, through H |

rj at each edge of fbb is the root sum of the squares; rj_ps is the larger of the two (rj_rise_ps, rj_fall_ps), and
the parts rj_line_white_ps, rj_line_flicker_ps, rj_buf_white_ps and rj_buf_flicker_ps are the root sums of their
sources at that edge. The bench also prints rj_reference_residual_fs (the rms of the free edges about their fit,
the larger of the two kinds) and rj_stage_ratio_min / max (the gains).

## What it assumes, and what it leaves out

- The device noise at a point of the cycle is that of the cell frozen at that point's voltages (the standard
  cyclostationary approximation; the cells' inner nodes, such as a stage's starving nodes, take their DC level).
- All of a cell's device noise on a kicked node is put on that node as its Norton current; inner nodes (a stage's
  header and footer nodes, its band capacitors' nodes) are not kicked themselves.
- A stage output's sensitivity has t4p's shape over each transition, scaled by its gain; nine of the sixteen
  outputs are measured (t4p and the eight others), the others interpolated. Outside the windows the sensitivity is taken as zero.
- Each window's variance is summed as independent: the correlation of one device's slow noise over its two
  transitions and between stages is left out, as is a kick's small effect on the next period's edge (the free edge
  after a kicked one lay up to 50 fs off the fit at tt for the rising edges, 5 fs for the falling ones).
- Left out as sources: rbias's noise on vbn / vbp (common to every stage), the loop's own blocks (pump, filter,
  detector), the clock's own jitter and its kit drivers, the dummy stage.
- One lock point a corner (4 GHz); the sensitivities scale with the stage's edge rate, so other bands and rates
  differ.

## Runs and figures

Development (meas/jitter.py driven directly on the run folder of CI's run of 0051b27 at tt_0p70v_25c, its header
and cells, which are the cells of this commit; band 6, code 8, vctl 0.3801 V, K 0.04349), one core:

| version | kicks | rj_ps | line white | buffer white | three decks |
| --- | --- | --- | --- | --- | --- |
| 0.2 fC into every node, t4p for every stage and side, 2 ps step | 24 | 0.276 | 0.201 | 0.172 | |
| per-node charges, t4p for every stage and side, 5 ps step | 44 | 0.346 | 0.257 | 0.208 | |
| per-node charges, t4p for every stage and side, 2 ps step | 44 | 0.271 | 0.192 | 0.173 | |
| per-node charges, gains of 9 outputs (t5p too), buffer 2 kicks a transition a node | 46 | 0.293 | 0.215 | 0.176 | 102 s |
| per-node charges, gains of 8 outputs, buffer 4 / 2 / 1 kicks (the settings now) | 40 | 0.297 | 0.221 | 0.174 | 84 s |

The first row's kick into the buffer's first node moved fbb by 6.4 ps: far outside the linear range, so its buffer
figure means nothing; the second row's 5 ps step read the kicks wrong (doc/failures/jitter-kick-size-and-step.md).
A gain read twice (the fourth and fifth rows, the same offsets, kicks at other places in the run) moved by up to
17 % on the rising edges (t2p 1.15 and 0.98, t7n 0.65 and 0.54) and 4 % on the falling ones; rj by 1.4 %.
(line white: rj_line_stages_white_ps; buffer white: rj_last_tap_buffer_white_ps; the flicker parts stay under
13 fs each: above the loop's bandwidth of about 28 MHz the stages' flicker is small, and below it the loop removes
it.)

The model bench through signoff, `PATH=build/venv/bin:$PATH signoff sim signoff/patap.toml model --corner C --out
build/signoff/model-C` on f117b94 (schematic, {cwire} 0.15 fF), two corners at once on a machine shared with other
runs; the whole bench took 10.1 to 12.1 minutes of wall and 10.1 to 12.1 minutes of user time a corner there.
Every other figure of the bench equals that of CI's run of 0051b27 at the same corner (the step runs after them). rj in ps, rms; the jitter step's wall time (one core, one ngspice at a time) from the bench's log:

| corner | lock point (band, code, vctl, K) | rj_ps | rise / fall | line white | line flicker | buf white | buf flicker | residual | step |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_0p70v_25c | 6, 8, 0.3801 V, 0.04349 | 0.2969 | 0.2576 / 0.2969 | 0.2369 | 0.0110 | 0.1778 | 0.0161 | 13.9 fs | 88 s |
| ss_0p665v_100c | 2, 10, 0.3176 V, 0.04718 | 0.3515 | 0.3366 / 0.3515 | 0.2523 | 0.0089 | 0.2437 | 0.0212 | 11.4 fs | 77 s |
| ss_0p665v_0c | 4, 8, 0.3857 V, 0.03546 | 0.3937 | 0.3176 / 0.3937 | 0.3419 | 0.0167 | 0.1934 | 0.0199 | 42.3 fs | 65 s |
| ff_0p735v_0c | 11, 8, 0.4286 V, 0.04696 | 0.2178 | 0.2073 / 0.2178 | 0.1643 | 0.0080 | 0.1422 | 0.0120 | 6.7 fs | 72 s |
| ff_0p735v_100c | 9, 7, 0.3733 V, 0.04602 | 0.3032 | 0.2473 / 0.3032 | 0.2423 | 0.0083 | 0.1818 | 0.0125 | 10.1 fs | 65 s |

(line: the line's stages and the input stage; buf: fbb's buffer and the PFD's two buffers; residual:
rj_reference_residual_fs.) At tt the sources at the falling edge: the line's stages 0.221 (white) and 0.009
(flicker), the input stage 0.086 / 0.006, fbb's buffer 0.174 / 0.010, the PFD's buffers 0.037 / 0.012. The stage
outputs' gains against t4p: 0.15 (t8p, falling) to 1.91 (t8n, falling) at tt, 0.14 to 1.97 at ss 100 C, 0.09 to
1.40 at ss 0 C, 0.17 to 1.94 at ff 0 C, 0.22 to 2.08 at ff 100 C. The white noise of the line's stage outputs
and of the last tap buffer's first inverter carries most of rj at every corner; the flicker parts stay at 0.02 ps
or less (the equivalent noise currents' flicker corners, F / W, lie at about 1 to 10 MHz at tt, so the white part
integrates over the edges' whole 2 GHz and the flicker part over a few decades; the loop removes the line's below
its bandwidth). ss 0 C gives the largest figure, 0.394 ps, against the specification's 1 ps (a stretch row).

The kicks' spacing. ss 0 C has the largest reference residual (42 fs: a kick moves the edges of the next periods
too, through some slow node of the line that was not identified here, and the free edges after kicked ones show
it). The same decks at that corner's lock point with every other edge free instead of every fifth (meas.jitter
driven directly on the header of CI's run of 0051b27 at ss_0p665v_0c and the same cells, FREE_EVERY = 2, 120 s of
one core): rj 0.3875 against 0.3937 ps (-1.6 %), line white 0.331 against 0.342, buffer white 0.200 against 0.193;
single gains moved by up to 33 % (t2p rising 1.25 against 0.94), their sum over the line by less. The settings keep
every fifth edge free: the estimate moves by a few % with the spacing, and twice the free edges would cost about
40 s more a corner.
