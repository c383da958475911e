# dl: with doubled wire loads the line's fast end kept 7.5 % of margin at ss 100 C

Seen (bench tuning, schematic, `signoff sim signoff/patap.toml tuning --corner ss_0p665v_100c --at cwire=0.3e-15`
on commit 8f6bb50): band 0 at the fast end of the pump's compliance (vctl 0.450 V) took 193.8 ps, range_high
5.161 GHz against 4.8 GHz: 7.5 % of margin where the design keeps 10 % (5.712 GHz, 19.0 %, at 0.15 fF in CI's run of
commit 7e23abb). The doubled wire load adds 0.15 fF on every net of the stage, four of them (the band branches'
lower nodes) in series with the band capacitors and the rest straight on the outputs or the sources of the input
devices, so band 0 is the band that it slows the most in share.

Cause: at the fast end the shifted half of the fine tune still loads the outputs. Its MOS capacitors (NwP/NwN,
nmos_slvt 18 fins l=84n) have source and drain on vs, a follower of vctl; with the follower Nfo at 2 fins, vs sat
0.27 V below vctl at the sink's current (0.177 V at vctl 0.450 V, ss 100 C; an .op of the follower alone), so
their channel inverted over the top 0.2 V or so of the output's swing even at the fast end (an nmos_slvt
channel inverts from about 0.3 V above its source, as the failure note 'dl: the rvt MOS capacitor barely tuned the
line' measured): a capacitance that
the fine tune can't remove there. The fine tune's range over the compliance was 47.2 ps for band 0 at ss 100 C with
doubled loads.

Fix: the follower at 8 fins (vs 0.254 V at 0.450 V, 0.013 V at the slow end's 0.110 V), so that the shifted
capacitors invert over less of the swing at the fast end and about as much at the slow end; bit 3's band capacitor
at 11.6 fF x cscale (was 11.3) to give back the 1 to 2 ps that the slow end of band 15 lost at ff 0 C, where
range_low has the least margin. Bench tuning on the changed stage (schematic, the runs named in the attempt
record, range_high with doubled wire loads, attempt 3): band 0 at 0.450 V 185.8 ps at ss 100 C with doubled loads,
range_high 5.382 GHz (12.1 %); the fine range of band 0 there 54.2 ps; range_low at ff 0 C 2.8425 GHz at 0.15 fF and
2.8223 GHz at 0.3 fF (11.2 % and 11.8 %). The attempts tried first are recorded beside it (attempts 1 and 2).
