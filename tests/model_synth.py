"""A synthetic corner for the model's tests: a capacitor-tuned line D = 8 ln2 R_eff C_total(band, vctl)."""
import math

import numpy as np

from model.params import Params

VCTL = [0.10, 0.18, 0.26, 0.34, 0.42, 0.50, 0.58]


def c_total(band, vctl, c0=20e-15, c_band=1.6e-15, c_fine=6e-15):
    # band caps binary-weighted in sum; fine tune falls linearly with vctl (vctl up = less delay)
    return c0 + band * c_band + c_fine * (0.6 - vctl)


def synthetic(r_eff=1.6e3, c1=250e-15, icp_unit=5e-6, offset=0.0, corner="synthetic", c_fine=6e-15, **kw):
    delay = [[8 * math.log(2) * r_eff * c_total(b, v, c_fine=c_fine) for v in VCTL] for b in range(16)]
    fields = dict(corner=corner, vdd=0.7, temp=25.0, cscale=1.0, c1_f=c1, vctl_v=list(VCTL), delay_s=delay,
                  vctl_lo_v=0.15, vctl_hi_v=0.55, vmid_v=0.34, icp_a=[icp_unit * (1 + c) for c in range(16)],
                  offset_s=offset, line_s_per_v=-200e-12, buf_s_per_v=-20e-12, source={"test": "tests/model_synth.py"})
    fields.update(kw)
    return Params(**fields)


def kdl_analytic(r_eff=1.6e3, c_fine=6e-15):
    return 8 * math.log(2) * r_eff * c_fine
