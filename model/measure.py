"""The model's own block measurements (what no shared measurement module gives): C1 from the corner's netlist, and
rbias's vmid with the loop filter's preset time constant.

The other block measurements come from meas/linesweep.py (delay tables), meas/pump.py (pump currents, compliance,
detector offset) and meas/supply.py (supply sensitivity); benches/model.py calls them and this module, and
collects everything into one model.params.Params.

c1_from_netlist(netlist, cscale): the value of the capacitor C1 of subcircuit lf in the netlist ($SIGNOFF_NETLIST),
  written `C1 vctl vss {VALUE*cscale}` (the project's rule for every ideal capacitor), times cscale. VALUE is a
  number with an optional SPICE suffix (f, p, n, u, m); MeasError when lf, its C1, or a value of that form is
  missing.

preset(folder, ...): one transient of rbias (iref = 10 uA pushed in, en = 1) and lf with rst = 1, vctl starting at
  0 V (uic): vmid_v is v(vmid) at the end of the run, preset_tau_s the time at which vctl has covered 1 - 1/e of its
  way from 0 V to that level (the preset as the first-order settling that the plant uses), and settle_s the time
  to within 1 mV of it. The run is long enough for 10 time constants of the slowest corner's estimate (rbias's
  vmid output resistance, up to 61 kOhm, times C1 x cscale); MeasError when vctl has not settled within 1 mV by
  the end, or the deck fails.
"""
from __future__ import annotations

import os
import re

from meas.io import MeasError
from meas.spice import DONE_LINE, run_deck

MODEL_CELLS = ("rbias", "lf")
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_number(text):
    """A SPICE number with an optional one-letter scale suffix: 250e-15, 250f, 0.25p (MeasError otherwise)."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)\s*", text, re.I)
    if not m:
        raise MeasError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX[m.group(2).lower()]


def c1_from_netlist(netlist, cscale):
    """C1 of subcircuit lf (F), times cscale. See the module text."""
    if not os.path.isfile(netlist):
        raise MeasError(f"{netlist}: no such netlist")
    with open(netlist, encoding="utf-8", errors="replace") as fh:
        text = fh.read()
    m = re.search(r"^\s*\.subckt\s+lf\b.*?^\s*\.ends\b", text, re.I | re.M | re.S)
    if not m:
        raise MeasError(f"{netlist}: no subcircuit lf (the loop filter)")
    body = m.group(0)
    c = re.search(r"^\s*C1\s+\S+\s+\S+\s+(\S+)", body, re.I | re.M)
    if not c:
        raise MeasError(f"{netlist}: lf has no capacitor C1")
    val = c.group(1)
    v = re.fullmatch(r"\{\s*([^*{}]+?)\s*\*\s*cscale\s*\}", val, re.I)
    if not v:
        raise MeasError(f"{netlist}: lf's C1 is {val!r}, not {{VALUE*cscale}}")
    if not cscale > 0:
        raise MeasError(f"cscale {cscale!r} must be positive")
    c1 = spice_number(v.group(1)) * float(cscale)
    if not c1 > 0:
        raise MeasError(f"{netlist}: lf's C1 is not positive ({val})")
    return c1


def preset_body(tstop_s, tstep_s=10e-12):
    return f"""* rbias and lf: vmid, and the preset of vctl from 0 V (rst = 1)
vdd vdd 0 {{vdd}}
iref vdd iref dc 10u
ven en 0 {{vdd}}
vrst rst 0 {{vdd}}
xbias iref en vbn vbp vbcp vmid vdd 0 rbias
xlf vctl rst vmid vdd 0 lf
cw1 iref 0 {{cwire}}
cw2 vmid 0 {{cwire}}
.ic v(vctl) = 0
.options method=trap
.control
set num_threads=1
tran {tstep_s:.3e} {tstop_s:.6e} 0 {tstep_s:.3e} uic
let tend = time[length(time)-1]
if tend < {tstop_s * 0.999:.6e}
  echo "the run stopped early, at $&tend s"
  quit 1
end
let vm = v(vmid)[length(time)-1]
let vc_end = v(vctl)[length(time)-1]
let v63 = vm * 0.6321206
let vnear = vm - 1e-3
meas tran t63 when v(vctl)=$&v63 rise=1
meas tran tnear when v(vctl)=$&vnear rise=1
echo "vmid_v = $&vm"
echo "vctl_end_v = $&vc_end"
echo "preset_tau_s = $&t63"
echo "settle_s = $&tnear"
{DONE_LINE}
.endc
"""


def preset(folder, c1_f, header=None, netlist=None, r_out_ohm=61e3, name="preset"):
    """{"vmid_v", "preset_tau_s", "settle_s"} from rbias + lf (see the module text)."""
    tstop = max(10 * r_out_ohm * c1_f, 20e-9)
    vals, _ = run_deck(name, preset_body(tstop), folder=folder, levels=(), header=header, netlist=netlist,
                       need=("vmid_v", "vctl_end_v", "preset_tau_s", "settle_s"))
    if abs(vals["vctl_end_v"] - vals["vmid_v"]) > 1e-3:
        raise MeasError(f"preset: vctl ends at {vals['vctl_end_v']:.4f} V, not within 1 mV of vmid "
                        f"{vals['vmid_v']:.4f} V")
    if not 0 < vals["preset_tau_s"] < vals["settle_s"] < tstop:
        raise MeasError(f"preset: tau {vals['preset_tau_s']} s and settling {vals['settle_s']} s out of order")
    return {"vmid_v": vals["vmid_v"], "preset_tau_s": vals["preset_tau_s"], "settle_s": vals["settle_s"]}
