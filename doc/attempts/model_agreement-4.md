# model_agreement, attempt 4: the servoed pump with A3's zero, the model bench's detector read settled

What was changed (cells measured by the step bench: cells/cp; the block measurements that the model takes):
- cells/cp: A3's compensation capacitor behind an always-on pass gate (Cc3 500 fF x cscale behind a 4-fin slvt pass
  gate), which took A3 from no phase margin (a limit cycle at both fast corners) to 49.8 deg or more at every corner
  and seed (the servo bench); A1 keeps its integrator (a zero on it broke the pump's measured compliance: the note
  'Pump: A1's zero broke the pump's measured compliance at tt and at both fast corners; A1 went back to its
  integrator');
- the model bench's detector runs read from their own settle figure (up to 72 cycles; det_settle_cycles 13 to 55
  in make design-inputs on 46f8263) instead of after a fixed 8 cycles, so K_PD, the trim table and the presets are
  those of the settled pump (make design-inputs on 46f8263);
- the step bench itself as before (the loop-factor deck's plateaus 28 cycles after their ramps, the step 4 cycles
  after the release): a measured wait was tried and withdrawn (the note 'Model and step benches: the servoed pump
  read before its charge a cycle had settled', its last section).

Figures (model and schematic; the step bench in CI's run of 666b7dc, `bash .ci/run` on a clean clone, every figure
decided, agree_bound 0 at every corner):

| corner | agree_pct | before (attempt 6's cell without A3's zero, CI's run of 3dc75ed) |
|---|---|---|
| tt_0p70v_25c | 17.02 % (met) | 18.76 % |
| ss_0p665v_100c | 11.09 % (met) | 51.09 % |
| ss_0p665v_0c | 56.02 % | 89.02 % |
| ff_0p735v_0c | 29.55 % | 67.89 % |
| ff_0p735v_100c | 41.27 % | 41.21 % |

Better at four corners and the same at ff 100 C; met at two. What is left: A1 still rings after a move of vctl
(the servo bench: within 10 % after 12 to 38 cycles, its extra charge up to 0.75 to 1.49 times the loop's own
restoring charge), a second pole beside the loop's own that the model's first-order loop leaves out; at ss 0 C its
ring has a period of about 56 cycles at a held vctl (the failure note above). The model does not yet carry the
servo's pole in its equations: that is the next step of this row, with A1's margin (patap:spec:servo_phase_margin).
