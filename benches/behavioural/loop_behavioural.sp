* patap loop_behavioural: DESIGN AID, NOT THE IP. An ideal behavioural model of the first-order DLL loop
* (B-source PFD, B-source charge pump, ideal capacitor filter, B-source variable delay line), used to choose
* I_CP and C1 and to see the first-order locking (lock time, static error). Nothing here stands in the IP;
* the transistor PFD, pump and filter are cells/pfd.spice, cells/cp.spice and cells/lf.spice.
*
* Numbers (typical corner, 4 GHz):
*   T     = 250 ps    reference period
*   ICP   = pump current seen by the loop (charge per second of phase error; the transistor pump at icp code 7
*           gives about 52 uA of effective gain at tt, see the figures in the comments of cells/cp.sch)
*   KDL   = 150 ps/V  delay-line gain |d(delay)/d(vctl)| (first-cut figure; vctl up = less delay)
*   C1    = loop filter capacitance; K = ICP*KDL/C1 = 0.047 per reference cycle (about 30 MHz). The transistor
*           filter (cells/lf) had 250 fF then (200 fF x cscale now): with the transistor pump of that time the
*           locking transient showed more charge per ps than the static figure (its dummy-matching loop), K = 0.056
*           measured against an ideal line at tt
*   the line is built so that it locks at vctl = VM; the run starts at VC0 (a phase error of KDL*(VM-VC0))
* Run: ngspice -b loop_behavioural.sp  (prints the phase error every 10 cycles, lock time and static error)
*
.param T=250p ICP=52u KDL=150p C1=166f VM=0.35 VC0=0.183 VDD=0.7 VH=0.35 REL=0.02
.param cscale=1.0
vref ref 0 pulse(0 {VDD} 100p 5p 5p {T/2-5p} {T})
* variable delay line: fb is ref delayed by D(vctl) = T - KDL*(vctl - VM), with 5 ps linear edges
* (x = phase of fb in periods; the line output is held low until 50 ps before its first edge)
Bx x 0 V = (time - 100p - {T} + {KDL}*(v(vctl) - {VM}))/{T} + 0.25
Bpp pp 0 V = v(x) - floor(v(x)) - 0.25
Bfb fb 0 V = (time < 50p + {T}) ? 0 : {VDD}*min(1, max(0, 0.5 + min(v(pp), 0.5 - v(pp))/{REL}))
* ideal PFD: rising-edge detectors, two set/reset latches held on 1 fF, reset when both are set (5 ps delay)
Rr ref rd 1k
Cr rd 0 4f
Rf fb fd 1k
Cf fd 0 4f
Bpr pr 0 V = (v(ref) > {VH} && v(rd) < {VH}) ? {VDD} : 0
Bpf pf 0 V = (v(fb) > {VH} && v(fd) < {VH}) ? {VDD} : 0
Cu u 0 1f
Cdn d 0 1f
Bu 0 u I = 1m*(((v(pr) > {VH}) ? {VDD} : ((v(rs) > {VH}) ? 0 : ((v(u) > {VH}) ? {VDD} : 0))) - v(u))
Bd 0 d I = 1m*(((v(pf) > {VH}) ? {VDD} : ((v(rs) > {VH}) ? 0 : ((v(d) > {VH}) ? {VDD} : 0))) - v(d))
Brs rs0 0 V = (v(u) > {VH} && v(d) > {VH}) ? {VDD} : 0
Rrs rs0 rs 1k
Crs rs 0 5f
* ideal pump into the filter capacitor
Bcp 0 vctl I = {ICP}*(v(u) - v(d))/{VDD}
C1 vctl 0 {C1*cscale}
.ic v(vctl)={VC0} v(u)=0 v(d)=0
.options method=trap
.control
set num_threads=1
tran 0.5p 40n 0 0.5p uic
let nc = 150
let k = 2
* phase error (ps) at each reference edge: the fb rising edge nearest to it minus the ref rising edge
* (positive: the line is too slow, the pump must raise vctl)
while k < nc
  meas tran tr when v(ref)=0.35 rise=$&k
  let tdv = tr - 125p
  meas tran tf when v(fb)=0.35 rise=1 td=$&tdv
  let e = (tf - tr)*1e12
  if k % 10 = 0
    echo cycle $&k error_ps $&e
  end
  let k = k + 1
end
meas tran vfin avg v(vctl) from=35n to=40n
.endc
.end
