* patap_top: the whole analog macro of patap, hand-written SPICE (the level above the leaf cells).
*
* Ports (order of doc/blocks.md):
*   ck_p ck_n   forwarded clock, differential, into the line's input stage
*   ref_p ref_n the reference input of the samplers' clock, differential, through the matched stage xrin (patap
*               ties it to ck_p/ck_n)
*   pref        the PFD's reference input, single-ended: patap ties it to phb0, the buffered input tap, so that the
*               PFD compares the very edges whose spacing the row static_phase_error measures (phb0 against fb);
*               a bench may drive it from its own source and phase_buf to step it against the line's input
*   ph0..ph7 phb0..phb7   the eight loaded phases, each side (ph_k in phase with tap k's p side)
*   band0..band3 icp0..icp3 cp_en lf_rst en rstb   control inputs from patap_ctrl
*   smp0..smp3  the false-lock samplers' outputs (taps t2 t4 t6 t8 read at the reference's rising edge)
*   clk_div     the input clock divided by 8, which clocks patap_ctrl
*   iref        10 uA from the macro's bias block
*
* Topology (doc/blocks.md):
*   xin: a dl_stage between the clock input and the line, so that the input tap t0 has the edges of every other tap
*   (a stage's output, not the clock buffers'); xdl: 8 x dl_stage, taps t1..t8; xdummy: a ninth dl_stage on t8, so
*   that t8 carries the same load as t0..t7 (next stage + two phase buffers).
*   The PFD's reference: pref, which patap ties to phb0 = phase_buf(t0p). The PFD compares it with
*   fb = phase_buf(t8p): the same kind of path (a tap of the line through a phase_buf) at both inputs, and the
*   very nodes that the row static_phase_error measures, so at lock the eight stages t0 -> t8 span one period and
*   no device outside the loop stands between the PFD's zero and the row's (a separate reference stage and buffer
*   put their own mismatch into the static error: doc/static-error-budget.md). phb0 carries the PFD's reference
*   input besides its lane load and sampler_load, as fb carries the PFD's other input besides its replica and
*   sampler_load, so the two compared buffers see one load.
*   Samplers' clock, from the reference input: xrin, a dl_stage from ref_p/ref_n to r0p/r0n (same band, vctl and
*   biases as the line), loaded by a dummy dl_stage xrdum as t0 is loaded by the line's first stage;
*   refs = phase_buf(r0n) matches ph0 = phase_buf(t0n) in its path. The samplers need only a coarse edge, so r0p
*   carries the dummy's input alone (no buffer on it).
*   Phase buffers: ph_k = phase_buf(t_kn), phb_k = phase_buf(t_kp) for k = 0..7 (the lanes load each with 20 fF);
*   fb = phase_buf(t8p), fbb = phase_buf(t8n); refs as above.
*   Samplers on the even taps, clocked by refs (the rising edge of the reference, through the matched path):
*   smp0..smp3 read ph2, ph4, ph6 and fbb (t8, in phase with t8p). At lock (line delay D = T) t4 and t8 sit on
*   the sampling edge: they are the band search's bang-bang detector of D against T (t8 reads 1 for
*   T/2 < D < T, 0 for T < D < 3T/2; t4 the opposite), while t2 reads 0 and t6 reads 1 for any D within
*   2T/3 .. 4T/3: the one-period lock. (doc/blocks.md has the whole table.)
*   Every other buffered output carries a sampler_load (a sampler's d-input stage alone): ph0 ph1 ph3 ph5 ph7,
*   phb0..phb7 and fb, so every buffer drives one sampler d input; fb and fbb also carry a 20 fF replica of the
*   lanes' load (cl_fb, cl_fbb), so that the fb buffer sees the load of phb0 (20 fF, a sampler d input and a PFD
*   input). The replicas are capacitors of the IP, so they take the corners' spread of ideal capacitors,
*   20 fF * cscale; the lanes' own 20 fF lie outside the IP and are not scaled (the specification's corners).
*   phb0 carries the PFD's input (16 fins of gate) that phb1..phb7 do not, so the spacing phb0 -> phb1 is the
*   shorter by that load's delay on phb0 (and phb7 -> fb the longer). refs drives the four samplers' clock inputs.
*   pfd (pref, fb) -> cp (current trim icp, enable cp_en) -> vctl on lf (C1, preset to vmid while lf_rst = 1) ->
*   the fine tune of every stage. rbias: vbn/vbp (stage starving), vbcp (pump), vmid (preset) from iref.
*   tspc_div8: ck_p / 8 -> clk_div, held by rstb. Its clock-input gate loads ck_p (4 fins of gate beside the input
*   stage's 12, and the reference stage's 12 in patap); xckn_load, a div_load (that gate alone, as the divider
*   runs), gives ck_n the same load, so the differential clock into xin is loaded alike on both sides (patap
*   blocks and ports, Clock input).
.subckt patap_top ck_p ck_n ref_p ref_n pref
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7
+ band0 band1 band2 band3 icp0 icp1 icp2 icp3 cp_en lf_rst en rstb smp0 smp1 smp2 smp3 clk_div iref vdd vss
* the line: input stage, eight stages, a dummy ninth
xin ck_p ck_n t0p t0n vctl band0 band1 band2 band3 vbn vbp vdd vss dl_stage
xdl t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vctl band0 band1 band2 band3 vbn vbp vdd vss dl
xdummy t8p t8n d9p d9n vctl band0 band1 band2 band3 vbn vbp vdd vss dl_stage
* the samplers' clock: the reference input's matched stage and its dummy load
xrin ref_p ref_n r0p r0n vctl band0 band1 band2 band3 vbn vbp vdd vss dl_stage
xrdum r0p r0n r1p r1n vctl band0 band1 band2 band3 vbn vbp vdd vss dl_stage
* phase buffers
xbp0 t0n ph0 vdd vss phase_buf
xbn0 t0p phb0 vdd vss phase_buf
xbp1 t1n ph1 vdd vss phase_buf
xbn1 t1p phb1 vdd vss phase_buf
xbp2 t2n ph2 vdd vss phase_buf
xbn2 t2p phb2 vdd vss phase_buf
xbp3 t3n ph3 vdd vss phase_buf
xbn3 t3p phb3 vdd vss phase_buf
xbp4 t4n ph4 vdd vss phase_buf
xbn4 t4p phb4 vdd vss phase_buf
xbp5 t5n ph5 vdd vss phase_buf
xbn5 t5p phb5 vdd vss phase_buf
xbp6 t6n ph6 vdd vss phase_buf
xbn6 t6p phb6 vdd vss phase_buf
xbp7 t7n ph7 vdd vss phase_buf
xbn7 t7p phb7 vdd vss phase_buf
xbfb t8p fb vdd vss phase_buf
xbfbb t8n fbb vdd vss phase_buf
xbrefs r0n refs vdd vss phase_buf
* replicas of the lanes' 20 fF load on the internal buffered nodes
cl_fb fb vss {20e-15*cscale}
cl_fbb fbb vss {20e-15*cscale}
* false-lock and band-search samplers on the even taps, clocked by refs
xs0 ph2 refs smp0 vdd vss tspc_sampler
xs1 ph4 refs smp1 vdd vss tspc_sampler
xs2 ph6 refs smp2 vdd vss tspc_sampler
xs3 fbb refs smp3 vdd vss tspc_sampler
* a sampler's d load on every other buffered output
xsl_ph0 ph0 vdd vss sampler_load
xsl_ph1 ph1 vdd vss sampler_load
xsl_ph3 ph3 vdd vss sampler_load
xsl_ph5 ph5 vdd vss sampler_load
xsl_ph7 ph7 vdd vss sampler_load
xsl_phb0 phb0 vdd vss sampler_load
xsl_phb1 phb1 vdd vss sampler_load
xsl_phb2 phb2 vdd vss sampler_load
xsl_phb3 phb3 vdd vss sampler_load
xsl_phb4 phb4 vdd vss sampler_load
xsl_phb5 phb5 vdd vss sampler_load
xsl_phb6 phb6 vdd vss sampler_load
xsl_phb7 phb7 vdd vss sampler_load
xsl_fb fb vdd vss sampler_load
* phase detector, pump, filter, bias, divider
xpfd pref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb cp_en icp0 icp1 icp2 icp3 vbcp vctl vdd vss cp
xlf vctl lf_rst vmid vdd vss lf
xbias iref en vbn vbp vbcp vmid vdd vss rbias
xdiv ck_p rstb clk_div vdd vss tspc_div8
* the divider's clock-input load on ck_n, matching xdiv's on ck_p
xckn_load ck_n vdd vss div_load
* Wire load: every net of this level is the output of a leaf cell, which carries its own {cwire} on it.
.ends patap_top
