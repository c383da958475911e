* patap_top: the whole analog macro of patap, hand-written SPICE (the level above the leaf cells).
*
* Ports (order of doc/blocks.md):
*   ck_p ck_n   forwarded clock, differential, into the line (t0)
*   refin       the PFD's reference input (patap ties it to ck_p; a bench may step it against the line's input)
*   ph0..ph7 phb0..phb7   the eight loaded phases, each side (ph_k in phase with tap k's p side)
*   band0..band3 icp0..icp3 cp_en lf_rst en rstb   control inputs from patap_ctrl
*   smp0..smp3  the false-lock samplers' outputs (taps t1 t3 t5 t7 read at the reference's edge)
*   clk_div     the input clock divided by 8, which clocks patap_ctrl
*   iref        10 uA from the macro's bias block
*
* Topology (doc/blocks.md):
*   xdl: 8 x dl_stage, taps t1..t8; t0 = (ck_p, ck_n). xdummy: a ninth dl_stage on t8, so that t8 carries the
*   same load as t1..t7 (next stage + two phase buffers).
*   Phase buffers: ph_k = phase_buf(t_kn), phb_k = phase_buf(t_kp) for k = 0..7 (the lanes load each with 20 fF);
*   fb = phase_buf(t8p), fbb = phase_buf(t8n); ref = phase_buf(refin) and refs = phase_buf(refin) (the samplers' clock).
*   Every buffer output carries one tspc_sampler d input: the four real samplers on ph1 ph3 ph5 ph7, clocked by refs,
*   and dummies (clk tied to vss, q open) on the other phases, on fb, fbb and ref. ref, fb and fbb also carry a
*   20 fF replica of the lanes' load, unscaled like the lanes' own 20 fF (the locked corners scale the IP's
*   capacitors by cscale, not the lanes' loads): with it the ref and fb buffers see the load of phb0, so the PFD's
*   zero is the lanes' zero.
*   pfd (ref, fb) -> cp (current trim icp, enable cp_en) -> vctl on lf (C1, preset to vmid while lf_rst = 1) ->
*   the fine tune of every stage. rbias: vbn/vbp (stage starving), vbcp (pump), vmid (preset) from iref.
*   tspc_div8: ck_p / 8 -> clk_div, held by rstb.
* Known first-cut weakness: t0 is driven by the macro's clock buffers, so ph0/phb0 see sharper input edges than the
* phases of t1..t7; the tap-spacing row (mismatch bench) will show what that costs.
.subckt patap_top ck_p ck_n refin
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7
+ band0 band1 band2 band3 icp0 icp1 icp2 icp3 cp_en lf_rst en rstb smp0 smp1 smp2 smp3 clk_div iref vdd vss
xdl ck_p ck_n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n vctl band0 band1 band2 band3 vbn vbp vdd vss dl
xdummy t8p t8n d9p d9n vctl band0 band1 band2 band3 vbn vbp vdd vss dl_stage
* phase buffers
xbp0 ck_n ph0 vdd vss phase_buf
xbn0 ck_p phb0 vdd vss phase_buf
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
xbref refin ref vdd vss phase_buf
xbrefs refin refs vdd vss phase_buf
* replicas of the lanes' 20 fF load on the internal buffered nodes
cl_ref ref vss 20f
cl_fb fb vss 20f
cl_fbb fbb vss 20f
* false-lock samplers on ph1 ph3 ph5 ph7, clocked by refs
xs0 ph1 refs smp0 vdd vss tspc_sampler
xs1 ph3 refs smp1 vdd vss tspc_sampler
xs2 ph5 refs smp2 vdd vss tspc_sampler
xs3 ph7 refs smp3 vdd vss tspc_sampler
* dummy samplers: the same d load on every other buffered phase (clk held low, q open)
xsd_ph0 ph0 vss sd_ph0 vdd vss tspc_sampler
xsd_ph2 ph2 vss sd_ph2 vdd vss tspc_sampler
xsd_ph4 ph4 vss sd_ph4 vdd vss tspc_sampler
xsd_ph6 ph6 vss sd_ph6 vdd vss tspc_sampler
xsd_phb0 phb0 vss sd_phb0 vdd vss tspc_sampler
xsd_phb1 phb1 vss sd_phb1 vdd vss tspc_sampler
xsd_phb2 phb2 vss sd_phb2 vdd vss tspc_sampler
xsd_phb3 phb3 vss sd_phb3 vdd vss tspc_sampler
xsd_phb4 phb4 vss sd_phb4 vdd vss tspc_sampler
xsd_phb5 phb5 vss sd_phb5 vdd vss tspc_sampler
xsd_phb6 phb6 vss sd_phb6 vdd vss tspc_sampler
xsd_phb7 phb7 vss sd_phb7 vdd vss tspc_sampler
xsd_fb fb vss sd_fb vdd vss tspc_sampler
xsd_fbb fbb vss sd_fbb vdd vss tspc_sampler
xsd_ref ref vss sd_ref vdd vss tspc_sampler
* phase detector, pump, filter, bias, divider
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb cp_en icp0 icp1 icp2 icp3 vbcp vctl vdd vss cp
xlf vctl lf_rst vmid vdd vss lf
xbias iref en vbn vbp vbcp vmid vdd vss rbias
xdiv ck_p rstb clk_div vdd vss tspc_div8
* Wire load: every net of this level is the output of a leaf cell, which carries its own {cwire} on it.
.ends patap_top
