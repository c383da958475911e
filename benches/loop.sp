patap loop: the closed loop on transistors at 4 GHz, from preset codes and a preset vctl, until it has settled
* Every analog block of patap is transistors (spice/patap.spice -> patap_top -> the leaf cells of cells/), with
* patap's own ties: the samplers' reference input on the forwarded clock, the PFD's reference pref on phb0, so that
* the PFD compares phb0 with fb, the nodes whose spacing the static error is.
* No logic acts in this run: the band and pump-trim codes and the enables are DC levels (the codes that the band
* search and the trim of patap_ctrl would leave at this corner), and vctl starts at a preset level away from lock.
* Drive: the forwarded clock comes from two pulse sources with 15 ps edges, each through 100 ohm into a kit buffer
* (BUFx4_ASAP7_75t_R) on its own supply vddb, so that power is the macro's alone; iref is fed from vddb too.
* Loads: every lane phase ph0..ph7 / phb0..phb7 carries 20 fF (the lanes' load); clk_div carries 5 fF. The bench's own
* nets (the clock after its drivers, the lanes' phases, clk_div) carry {cwire} like every net of the IP.
* Figures: power_mw here (supply power of vdd over the last 40 cycles); locked, start_error_ps, static_error_ps,
* error_pp_ps and settle_ns from benches/loop_post.py, which reads loop.txt and loop.params written below.

.param period = 250p
* Preset codes by corner and wire load (cscale tells the process corner: 1.2 slow, 1.0 typical, 0.8 fast; the
* temperature then tells the two slow and the two fast corners apart; cwire the locked 0.15 fF from the doubled run's
* 0.3 fF): the band on which the model's band search (model.sequencer, as patap_ctrl searches: the largest code whose
* line delay at vmid is under one period) ends at 4 GHz on the corner's block measurements, and that band's pump
* code in the trim table rtl/icp_trim.memh at 4 GHz's rate code (2), as `python3 tools/loop_presets.py` prints them
* (tests/test_loop_presets.py holds these functions to it) on the parameter sets of the model bench's runs on commit
* 28468b0 (each file's source names its run), with the search's in-window verdict on t8 (model.sequencer as
* patap_ctrl now searches). At 0.15 fF, on tests/cases/params_CORNER.json: tt band 6 / code 8, ss 100 C 2 / 10,
* ss 0 C 4 / 8, ff 0 C 11 / 8, ff 100 C 9 / 7 (lock vctl in the model 0.38, 0.32, 0.39, 0.43, 0.37 V). At 0.3 fF, on
* tests/cases/wire2x/params_CORNER.json (the model bench at doubled loads): tt 6 / 8, ss 100 C 2 / 10, ss 0 C 2 / 10,
* ff 0 C 10 / 8, ff 100 C 9 / 7 (0.45, 0.42, 0.26, 0.38, 0.42 V): the slower line moves the search to a faster band,
* as the macro's own search would. The search's end is the model's at its seed 1: where a band's delay at vmid lies
* within the model's sampler aperture of the period (5 ps of line delay for t8), the search may end on either
* neighbour, and the bench runs seed 1's. The verdict on t4 before it (10 ps) ended on band 10 at ff 100 C with
* 0.15 fF (7.4 ps over the period at vmid), on 3 at ss 0 C and 11 at ff 0 C with 0.3 fF (9.0 and 2.7 ps over);
* the macro's own t8 decides 6.4 to 8.5 ps long of the detector's zero (tests/cases/sampler_thresholds.json), so
* its search may end one band higher than the model's where a band lies that close over the period (ff 100 C's
* band 10, 7.4 ps over against t8's 7.04 ps). At ff 0 C with 0.3 fF and the line
* before its follower was widened, band 11 locked at about 0.52 V in the model and did not lock on transistors
* (the pump's offset falls faster than the line's gain above 0.47 V): doc/failures/wire2x-ff0c-band11-pump-offset.md;
* the line's wider fine tune puts that lock point at 0.46 V. Here they are DC sources
* (B-sources, because the codes depend on the temperature).
.func bandcode(t) = {cwire > 0.2e-15 ? (cscale > 1.1 ? 2 : (cscale < 0.9 ? (t > 50 ? 9 : 10) : 6)) : (cscale > 1.1 ? (t > 50 ? 2 : 4) : (cscale < 0.9 ? (t > 50 ? 9 : 11) : 6))}
.func icpcode(t) = {cwire > 0.2e-15 ? (cscale > 1.1 ? 10 : (cscale < 0.9 ? (t > 50 ? 7 : 8) : 8)) : (cscale > 1.1 ? (t > 50 ? 10 : 8) : (cscale < 0.9 ? (t > 50 ? 7 : 8) : 8))}
* vctl preset, as `python3 tools/loop_presets.py` prints it (start_preset): 0.1 V, below the lock point, where the
* model's start error from there (the band's delay at 0.12 V, the level at the release, less the period) is 26 ps
* or more (the row lock_start's 25 ps with 10 % of margin, less the least by which the model under-read the
* transistors' start): every corner at 0.15 fF and all but ss 0 C at 0.3 fF; the line starts slow and the pump's source legs, which keep
* their headroom at low vctl, raise vctl to lock. Where a lock point lies so low that 0.1 V starts nearer than that
* (with an earlier line at 0.3 fF the slow corners' lock points lay at 0.24 and 0.30 V, where 0.1 V left 22.8 and
* 27.4 ps of start: doc/failures/wire2x-loop-start-near-lock.md; now ss 0 C at 0.3 fF, band 2 locking at 0.26 V),
* the run starts from whichever end of the supply gives the model's larger start (vdd at ss 0 C with 0.3 fF, a start
* of -33.9 ps in the model) (vdd lies above the lock point: the pump's sink legs, which keep their headroom
* near the supply, pull vctl down). No farther than that: at tt with 0.3 fF, an earlier line and trim table
* (code 6, loop gain 0.0245 a cycle) a start from 0 V (36.2 ps) did not lock within the run. A .param can't
* see the temperature: vctl0 holds the 0 C value, and the control section sets the 100 C one (.csparam vctl0_hot)
* by alterparam, then resets, where the temperature is over 50 C.
* The run skips the operating point (uic), so every node without an initial condition starts at 0 V and shares
* charge with vctl at the first time point: the pump's output nodes px and ny (the legs' and switches' junctions)
* and its dummy node dum, which the follower holds at vctl in the macro, start at the preset vctl too (below), as
* the follower and the steering would leave them; without that, a preset at vdd fell to about 0.35 V before the
* first cycle at tt with C1 = 120 fF (doc/failures/loop-bench-preset-sharing.md). The line's outputs, rising from
* 0 V, move vctl through the varactors before the first cycle (0.100 -> 0.124 V, 0 -> 0.056 V and 0.665 -> 0.538 V
* at the release at ss 100 C with 0.3 fF): the run starts with about 42 to 47 ps of error at 0.15 fF, well above
* the 25 ps that the row lock_start asks.
* Run length, 44 ns, from the slowest corners' lock: on earlier circuits and presets ss 0.665 V 0 C (code 10, loop
* gain 0.034 a cycle from 44 ps), cut earlier (loop_post.py --until), first passed the post script's four lock
* tests over the 40-cycle window at 43 ns (vctl drift 6.90 mV against 7 mV) and failed them at 42 ns (7.68 mV; the
* circuit of CI's run of 25c3749, doc/costs/loop.md), and ff 0.735 V 0 C (band 11, code 9) failed the drift test
* cut at 43 ns (7.12 mV) and kept 6.58 mV at 44 ns. With the line's follower at 8 fins and the presets above, the
* drift at 44 ns is 0.69 to 5.12 mV at 0.15 fF (ff 100 C the largest, from a 59.9 ps start; runs of `signoff sim
* signoff/patap.toml loop --corner C` on the tree of commit 986240d with these presets); shorter runs were not
* measured. settle_ns compares the error with the window's own mean, which
* still decays, so it reads early and does not set the length.
* Time step, 3 ps (83 points a cycle): against 2 ps at ss 0.665 V 0 C the static error moved by 0.08 ps (it moves
* by as much over the run's last nanosecond), settle_ns by one cycle and the drift by 0.09 mV, for 0.72 of the
* run time. 4 ps, on the circuit of CI's run of 25c3749: the drift +0.72 mV at ss 0 C (1 % of the lock test's bound
* left at 44 ns), and no lock at ff 0.735 V 0 C even at 45 ns (7.13 mV); clock sources without breakpoints
* (B-sources) took 0.87 of the points and added 0.14 ps to error_pp at ss 0 C. Neither taken (doc/costs/loop.md).
* Solver, KLU: the same figures as Sparse to four digits, in 0.78 of its run time. The run saves only the vectors
* that it writes and measures (the same figures, a seventh of the memory).
.func vctl0f(t) = {cwire > 0.2e-15 ? (cscale > 1.1 ? (t > 50 ? 0.1 : vdd) : 0.1) : 0.1}
.param vctl0 = {vctl0f(0)}
.csparam vctl0_hot = {vctl0f(100)}

.include spice/dl.spice
.include spice/patap_top.spice
.include spice/patap.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* forwarded clock, differential, real edges through kit buffers
vckp ckp_s 0 pulse(0 {vdd} 0 15p 15p {period/2-15p} {period})
vckn ckn_s 0 pulse({vdd} 0 0 15p 15p {period/2-15p} {period})
rckp ckp_s ckp_r 100
rckn ckn_s ckn_r 100
xdrvp 0 vddb ckp_r ck_p BUFx4_ASAP7_75t_R
xdrvn 0 vddb ckn_r ck_n BUFx4_ASAP7_75t_R

* control levels (no logic acts in this run)
* band and pump-code bits: DC levels of the corner's codes (B-sources only because the codes depend on the temperature)
bband0 band0 0 v = {vdd} * (bandcode(temper) - 2*floor(bandcode(temper)/2))
bband1 band1 0 v = {vdd} * (floor(bandcode(temper)/2) - 2*floor(bandcode(temper)/4))
bband2 band2 0 v = {vdd} * (floor(bandcode(temper)/4) - 2*floor(bandcode(temper)/8))
bband3 band3 0 v = {vdd} * (floor(bandcode(temper)/8) - 2*floor(bandcode(temper)/16))
bicp0 icp0 0 v = {vdd} * (icpcode(temper) - 2*floor(icpcode(temper)/2))
bicp1 icp1 0 v = {vdd} * (floor(icpcode(temper)/2) - 2*floor(icpcode(temper)/4))
bicp2 icp2 0 v = {vdd} * (floor(icpcode(temper)/4) - 2*floor(icpcode(temper)/8))
bicp3 icp3 0 v = {vdd} * (floor(icpcode(temper)/8) - 2*floor(icpcode(temper)/16))
* the pump is released at t_start = 2.3 ns, once the circuit has settled from the start of the run (uic, below:
* the line and the reference stage give regular edges from about 1.75 ns at ss_0p665v_0c, the slowest to start);
* until then vctl holds its preset on the filter capacitor.
vcpen cp_en 0 pwl(0 0 2.3n 0 2.315n {vdd})
vlfrst lf_rst 0 0
ven en 0 {vdd}
vrstb rstb 0 {vdd}
iref vddb iref dc 10u

xdut ck_p ck_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7
+ band0 band1 band2 band3 icp0 icp1 icp2 icp3 cp_en lf_rst en rstb smp0 smp1 smp2 smp3 clk_div iref vdd 0 patap

* the lanes' loads
cph0 ph0 0 20f
cph1 ph1 0 20f
cph2 ph2 0 20f
cph3 ph3 0 20f
cph4 ph4 0 20f
cph5 ph5 0 20f
cph6 ph6 0 20f
cph7 ph7 0 20f
cphb0 phb0 0 20f
cphb1 phb1 0 20f
cphb2 phb2 0 20f
cphb3 phb3 0 20f
cphb4 phb4 0 20f
cphb5 phb5 0 20f
cphb6 phb6 0 20f
cphb7 phb7 0 20f
cdiv clk_div 0 5f
* the wire load of the bench's own nets
cwckp ck_p 0 {cwire}
cwckn ck_n 0 {cwire}
cwph0 ph0 0 {cwire}
cwph1 ph1 0 {cwire}
cwph2 ph2 0 {cwire}
cwph3 ph3 0 {cwire}
cwph4 ph4 0 {cwire}
cwph5 ph5 0 {cwire}
cwph6 ph6 0 {cwire}
cwph7 ph7 0 {cwire}
cwphb0 phb0 0 {cwire}
cwphb1 phb1 0 {cwire}
cwphb2 phb2 0 {cwire}
cwphb3 phb3 0 {cwire}
cwphb4 phb4 0 {cwire}
cwphb5 phb5 0 {cwire}
cwphb6 phb6 0 {cwire}
cwphb7 phb7 0 {cwire}
cwdiv clk_div 0 {cwire}

* vctl starts away from lock (the preset of the run), and the pump's px, ny and dum with it. The run skips the
* operating point (uic): the kit buffers do not solve it (doc/failures/bench-kit-buffer-operating-point.md); every
* other node starts at 0 V and settles within the first nanosecond.
.ic v(xdut.xtop.vctl) = {vctl0} v(xdut.xtop.xcp.dum) = {vctl0} v(xdut.xtop.xcp.px) = {vctl0} v(xdut.xtop.xcp.ny) = {vctl0}

.options method=trap klu
.control
set num_threads=1
if $temp > 50
  alterparam vctl0 = $&vctl0_hot
  reset
end
save v(phb0) v(xdut.xtop.fb) v(xdut.xtop.vctl) v(smp0) v(smp1) v(smp2) v(smp3) v(vdd) vdd#branch
tran 3p 44n 0 3p uic
let tstop = 44e-9
let tend = time[length(time)-1]
if tend < tstop - 1e-12
  echo "the run stopped early, at $&tend s"
  quit 1
end
meas tran iavg avg i(vdd) from=34n to=44n
meas tran vddm avg v(vdd) from=34n to=44n
let power_mw = -iavg*vddm*1e3
echo "power_mw = $&power_mw"
echo "vdd = $&vddm" > loop.params
echo "period = 2.5e-10" >> loop.params
echo "window_cycles = 40" >> loop.params
echo "t_start = 2.3e-09" >> loop.params
echo "tstop = 4.4e-08" >> loop.params
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(phb0) v(xdut.xtop.fb) v(xdut.xtop.vctl) v(smp0) v(smp1) v(smp2) v(smp3)
.endc
.end
