"""The block measurements of one corner that the loop model runs on (one JSON file per corner).

The sampled loop of 'A 4-GHz SiGe HBT DLL, Configurable for Skew Cancellation, Multiphase Clocking and Frequency
Synthesizing Applications', section 3.2 (discrete-time model), needs per corner: the delay line's gain K_DL (here
from its delay table, D(band, vctl)), the pump current I_CP (per trim code), the loop filter's C1 and the
detector's static offset. The model bench (benches/model.py) measures them on transistors at its corner and writes
them with Params.save; every other user reads them with Params.load.

Fields (SI units: s, V, A, F):
  corner, vdd, temp, cscale          the corner
  c1_f                                loop filter capacitance (lf's C1 x cscale, from the corner's netlist)
  vctl_v                              vctl points of the delay table, strictly increasing
  delay_s                             [band][vctl] line delay, buffered input tap to buffered last tap, 16 bands,
                                      code 0 = fastest; vctl up = less delay
  vctl_lo_v, vctl_hi_v                the pump's compliance (the vctl range it holds at every trim code in use: the
                                      overlap of the per-code ranges)
  vmid_v                              the preset level (rbias's vmid)
  icp_a                               [code] pump current, codes 0..15, mean of up and down, middle of compliance
  offset_s                            detector + pump static offset: the error D - T at which the net charge is 0
Optional:
  icp_vctl_v, icp_up_a, icp_dn_a      [code][vctl] up and down currents at the vctl points icp_vctl_v
  offset_vctl_v, offset_s_table       the offset's dependence on vctl
  kpd_c_per_s, kpd_code               detector + pump charge per second of phase error, if measured, and the pump
                                      code it was measured at (compare with icp(kpd_code): the same in a pump whose
                                      charge is I_CP x e)
  line_s_per_v, buf_s_per_v, tap_s_per_v
                                      supply sensitivities (s of delay per V of vdd) of the line, of the phase
                                      buffers, and of the last tap as a whole (worst band and vctl)
  supply_table                        [{band, vctl_v, line_s_per_v, buf_s_per_v, tap_s_per_v}] where measured
  compliance_v                        {"code": [lo, hi]}: the compliance at each code measured (a code's own range
                                      is used where it is given, vctl_lo_v..vctl_hi_v elsewhere)
  preset_tau_s                        time constant of the preset (lf's switch from vmid), if measured
  pfd_reset_s                         the PFD's reset time (its range is |e| < T - pfd_reset_s), if measured
  c_line_vctl_v, c_line_f_table       the line's capacitance on vctl (F) at these vctl points (strictly increasing),
                                      a table because it moves with vctl (MOS-capacitor fine tune): the fine-tune
                                      capacitors of patap_top's 12 dl_stages on vctl (the line's 8, the input
                                      stage, its dummy, the reference stage and its dummy) and one {cwire}, at
                                      the line's steady switching; the pump's and the filter's own capacitance on
                                      vctl are not in it. c_vctl(vctl) = C1 + the table (linear, held at its end
                                      values outside it); C1 alone where the table is absent
  delay_bands                         the band codes whose delay rows were measured (a subset run); the rows of
                                      the other bands are null, and delay() / kdl() refuse those bands. Absent:
                                      every band measured
  icp_codes                           the pump codes whose currents were measured (a subset run); icp_a is null at
                                      the others, and icp() refuses them. Absent: every code measured
  delay_filled                        {"band": [j, ...]}: delay points (indices into vctl_v) not simulated but
                                      filled by linear interpolation in vctl between the band's measured points
                                      (bands that no input rate 3.2..4.8 GHz locks within the table's range, whose
                                      table only tells the band search which side of a period they are on)
  source                              {name: "command and run folder that measured it"}

A missing, garbled or inconsistent file raises ParamsError (a ValueError); nothing is given a default in its place.
"""
from __future__ import annotations

import dataclasses
import json
import math
import os
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

N_BANDS = 16
N_CODES = 16


class ParamsError(ValueError):
    """A parameter file that is missing, garbled or inconsistent."""


def _num(name, val, positive=False):
    if isinstance(val, bool) or not isinstance(val, (int, float)):
        raise ParamsError(f"{name}: not a number: {val!r}")
    val = float(val)
    if not math.isfinite(val):
        raise ParamsError(f"{name}: not finite: {val!r}")
    if positive and val <= 0:
        raise ParamsError(f"{name}: must be positive, is {val!r}")
    return val


def _vec(name, val, n=None, positive=False):
    if not isinstance(val, (list, tuple)):
        raise ParamsError(f"{name}: not a list: {val!r:.80}")
    if n is not None and len(val) != n:
        raise ParamsError(f"{name}: {len(val)} entries, {n} expected")
    return [_num(f"{name}[{i}]", v, positive) for i, v in enumerate(val)]


def _table(name, val, rows, cols, positive=False):
    if not isinstance(val, (list, tuple)) or len(val) != rows:
        raise ParamsError(f"{name}: {rows} rows expected")
    return [_vec(f"{name}[{i}]", r, cols, positive) for i, r in enumerate(val)]


def _none(name, val, why):
    if val is not None:
        raise ParamsError(f"{name}: not in {why}, must be null")
    return None


def _increasing(name, vec):
    if len(vec) < 2 or any(b <= a for a, b in zip(vec, vec[1:])):
        raise ParamsError(f"{name}: at least two strictly increasing points expected, got {vec}")


def _eval_one(poly, v):
    """A piecewise polynomial (scipy PPoly, here a PCHIP or its derivative) at one point: the evaluation that its
    __call__ makes (the same compiled routine on a one-element array; the coefficients made C-contiguous once, at
    construction), without its per-call array handling, which dominated the model's loops (the trim generator's
    110 000 delay look-ups: 33 s against 9 s for one corner)."""
    x = np.array([v], dtype=np.float64)
    out = np.empty((1, 1), dtype=poly.c.dtype)
    poly._evaluate(x, 0, poly.extrapolate, out)
    return float(out[0, 0])


@dataclass
class Params:
    corner: str
    vdd: float
    temp: float
    cscale: float
    c1_f: float
    vctl_v: list
    delay_s: list
    vctl_lo_v: float
    vctl_hi_v: float
    vmid_v: float
    icp_a: list
    offset_s: float
    icp_vctl_v: list | None = None
    icp_up_a: list | None = None
    icp_dn_a: list | None = None
    offset_vctl_v: list | None = None
    offset_s_table: list | None = None
    kpd_c_per_s: float | None = None
    kpd_code: int | None = None
    line_s_per_v: float | None = None
    buf_s_per_v: float | None = None
    tap_s_per_v: float | None = None
    supply_table: list | None = None
    compliance_v: dict | None = None
    preset_tau_s: float | None = None
    pfd_reset_s: float | None = None
    source: dict = field(default_factory=dict)
    c_line_vctl_v: list | None = None
    c_line_f_table: list | None = None
    delay_bands: list | None = None
    delay_filled: dict | None = None
    icp_codes: list | None = None

    def __post_init__(self):
        self.validate()
        self._interp = [None if row is None else PchipInterpolator(self.vctl_v, row, extrapolate=False)
                        for row in self.delay_s]
        self._slope = [None if f is None else f.derivative() for f in self._interp]
        for f in self._interp + self._slope:      # _eval_one calls their compiled evaluation directly
            if f is not None:
                f._ensure_c_contiguous()

    # ---- checks -------------------------------------------------------------------------------------------
    def validate(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParamsError(f"corner: a name expected, got {self.corner!r}")
        self.vdd = _num("vdd", self.vdd, positive=True)
        self.temp = _num("temp", self.temp)
        self.cscale = _num("cscale", self.cscale, positive=True)
        self.c1_f = _num("c1_f", self.c1_f, positive=True)
        self.vctl_v = _vec("vctl_v", self.vctl_v)
        _increasing("vctl_v", self.vctl_v)
        if self.delay_bands is not None:
            if not isinstance(self.delay_bands, list) or not self.delay_bands or any(
                    isinstance(b, bool) or not isinstance(b, int) or not 0 <= b < N_BANDS for b in self.delay_bands) \
                    or len(set(self.delay_bands)) != len(self.delay_bands):
                raise ParamsError(f"delay_bands: distinct band codes 0..{N_BANDS - 1} expected, got "
                                  f"{self.delay_bands!r:.80}")
            if not isinstance(self.delay_s, (list, tuple)) or len(self.delay_s) != N_BANDS:
                raise ParamsError(f"delay_s: {N_BANDS} rows expected")
            rows = []
            for b, row in enumerate(self.delay_s):
                if b in self.delay_bands:
                    rows.append(_vec(f"delay_s[{b}]", row, len(self.vctl_v), positive=True))
                elif row is not None:
                    raise ParamsError(f"delay_s[{b}]: band {b} is not in delay_bands, its row must be null")
                else:
                    rows.append(None)
            self.delay_s = rows
        else:
            self.delay_s = _table("delay_s", self.delay_s, N_BANDS, len(self.vctl_v), positive=True)
        if self.delay_filled is not None:
            if not isinstance(self.delay_filled, dict):
                raise ParamsError("delay_filled: a mapping of band to filled vctl indices expected")
            filled = {}
            for key, idx in self.delay_filled.items():
                if not str(key).isdigit() or not 0 <= int(key) < N_BANDS or self.delay_s[int(key)] is None:
                    raise ParamsError(f"delay_filled: {key!r} is not a measured band")
                if not isinstance(idx, list) or any(isinstance(j, bool) or not isinstance(j, int) for j in idx) \
                        or len(set(idx)) != len(idx) or any(not 0 < j < len(self.vctl_v) - 1 for j in idx):
                    raise ParamsError(f"delay_filled[{key}]: inner vctl indices (not the ends) expected, got {idx!r}")
                filled[str(int(key))] = sorted(idx)
            self.delay_filled = filled
        if (self.c_line_vctl_v is None) != (self.c_line_f_table is None):
            raise ParamsError("c_line_vctl_v and c_line_f_table come together")
        if self.c_line_vctl_v is not None:
            self.c_line_vctl_v = _vec("c_line_vctl_v", self.c_line_vctl_v)
            if len(self.c_line_vctl_v) > 1:
                _increasing("c_line_vctl_v", self.c_line_vctl_v)
            elif not self.c_line_vctl_v:
                raise ParamsError("c_line_vctl_v: at least one point expected")
            self.c_line_f_table = _vec("c_line_f_table", self.c_line_f_table, len(self.c_line_vctl_v), positive=True)
        self.vctl_lo_v = _num("vctl_lo_v", self.vctl_lo_v)
        self.vctl_hi_v = _num("vctl_hi_v", self.vctl_hi_v)
        if not self.vctl_lo_v < self.vctl_hi_v:
            raise ParamsError(f"compliance: vctl_lo_v {self.vctl_lo_v} is not below vctl_hi_v {self.vctl_hi_v}")
        self.vmid_v = _num("vmid_v", self.vmid_v)
        if not self.vctl_v[0] <= self.vmid_v <= self.vctl_v[-1]:
            raise ParamsError(f"vmid_v {self.vmid_v} lies outside the delay table's vctl range")
        if self.icp_codes is not None:
            if not isinstance(self.icp_codes, list) or not self.icp_codes or any(
                    isinstance(c, bool) or not isinstance(c, int) or not 0 <= c < N_CODES for c in self.icp_codes) \
                    or len(set(self.icp_codes)) != len(self.icp_codes):
                raise ParamsError(f"icp_codes: distinct pump codes 0..{N_CODES - 1} expected, got "
                                  f"{self.icp_codes!r:.80}")
            if not isinstance(self.icp_a, (list, tuple)) or len(self.icp_a) != N_CODES:
                raise ParamsError(f"icp_a: {N_CODES} entries expected")
            self.icp_a = [_num(f"icp_a[{c}]", v, positive=True) if c in self.icp_codes else
                          _none(f"icp_a[{c}]", v, "icp_codes") for c, v in enumerate(self.icp_a)]
        else:
            self.icp_a = _vec("icp_a", self.icp_a, N_CODES, positive=True)
        self.offset_s = _num("offset_s", self.offset_s)
        if self.icp_up_a is not None or self.icp_dn_a is not None or self.icp_vctl_v is not None:
            if self.icp_up_a is None or self.icp_dn_a is None or self.icp_vctl_v is None:
                raise ParamsError("icp_vctl_v, icp_up_a and icp_dn_a come together")
            self.icp_vctl_v = _vec("icp_vctl_v", self.icp_vctl_v)
            _increasing("icp_vctl_v", self.icp_vctl_v)
            n = len(self.icp_vctl_v)
            self.icp_up_a = _table("icp_up_a", self.icp_up_a, N_CODES, n, positive=True)
            self.icp_dn_a = _table("icp_dn_a", self.icp_dn_a, N_CODES, n, positive=True)
        if (self.offset_vctl_v is None) != (self.offset_s_table is None):
            raise ParamsError("offset_vctl_v and offset_s_table come together")
        if self.offset_vctl_v is not None:
            self.offset_vctl_v = _vec("offset_vctl_v", self.offset_vctl_v)
            _increasing("offset_vctl_v", self.offset_vctl_v)
            self.offset_s_table = _vec("offset_s_table", self.offset_s_table, len(self.offset_vctl_v))
        if self.kpd_code is not None:
            if isinstance(self.kpd_code, bool) or not isinstance(self.kpd_code, int) or not 0 <= self.kpd_code < 16:
                raise ParamsError(f"kpd_code: a pump code 0..15 expected, got {self.kpd_code!r}")
        for name in ("kpd_c_per_s", "preset_tau_s", "pfd_reset_s"):
            if getattr(self, name) is not None:
                setattr(self, name, _num(name, getattr(self, name), positive=True))
        for name in ("line_s_per_v", "buf_s_per_v", "tap_s_per_v"):
            if getattr(self, name) is not None:
                setattr(self, name, _num(name, getattr(self, name)))
        if self.supply_table is not None:
            if not isinstance(self.supply_table, list):
                raise ParamsError("supply_table: a list of rows expected")
            for i, row in enumerate(self.supply_table):
                if not isinstance(row, dict) or not {"band", "vctl_v", "line_s_per_v", "buf_s_per_v"} <= set(row):
                    raise ParamsError(f"supply_table[{i}]: band, vctl_v, line_s_per_v, buf_s_per_v expected")
                for k, v in row.items():
                    row[k] = _num(f"supply_table[{i}].{k}", v)
        if self.compliance_v is not None:
            if not isinstance(self.compliance_v, dict):
                raise ParamsError("compliance_v: a mapping of pump code to [lo, hi] expected")
            comp = {}
            for key, val in self.compliance_v.items():
                if not str(key).isdigit() or not 0 <= int(key) < N_CODES:
                    raise ParamsError(f"compliance_v: {key!r} is not a pump code 0..15")
                lo_hi = _vec(f"compliance_v[{key}]", val, 2)
                if not lo_hi[0] < lo_hi[1]:
                    raise ParamsError(f"compliance_v[{key}]: {lo_hi[0]} is not below {lo_hi[1]}")
                comp[str(int(key))] = lo_hi
            self.compliance_v = comp
        if not isinstance(self.source, dict):
            raise ParamsError("source: a mapping of name to how it was measured expected")
        for band, row in enumerate(self.delay_s):
            if row is not None and any(b >= a for a, b in zip(row, row[1:])):
                raise ParamsError(f"delay_s[{band}]: the delay must fall as vctl rises (vctl up = less delay)")

    # ---- file ---------------------------------------------------------------------------------------------
    @classmethod
    def load(cls, path):
        """Read one corner's parameters; ParamsError on a missing or garbled file, a missing or unknown field."""
        if not os.path.isfile(path):
            raise ParamsError(f"{path}: no such parameter file")
        try:
            with open(path, encoding="utf-8") as fh:
                data = json.load(fh)
        except (json.JSONDecodeError, UnicodeDecodeError) as exc:
            raise ParamsError(f"{path}: not a JSON parameter file ({exc})") from None
        if not isinstance(data, dict):
            raise ParamsError(f"{path}: a JSON object expected")
        names = {f.name for f in dataclasses.fields(cls)}
        required = {f.name for f in dataclasses.fields(cls)
                    if f.default is dataclasses.MISSING and f.default_factory is dataclasses.MISSING}
        unknown = sorted(set(data) - names)
        if unknown:
            raise ParamsError(f"{path}: unknown fields {unknown}")
        missing = sorted(required - set(data))
        if missing:
            raise ParamsError(f"{path}: missing fields {missing}")
        try:
            return cls(**data)
        except ParamsError as exc:
            raise ParamsError(f"{path}: {exc}") from None

    def to_dict(self):
        return {f.name: getattr(self, f.name) for f in dataclasses.fields(self)}

    def save(self, path):
        self.validate()
        tmp = f"{path}.tmp"
        with open(tmp, "w", encoding="utf-8") as fh:
            json.dump(self.to_dict(), fh, indent=1)
            fh.write("\n")
        os.replace(tmp, path)

    # ---- lookups ------------------------------------------------------------------------------------------
    def _band(self, band):
        if isinstance(band, bool) or int(band) != band or not 0 <= int(band) < N_BANDS:
            raise ParamsError(f"band {band!r}: a code 0..{N_BANDS - 1} expected")
        if self.delay_s[int(band)] is None:
            raise ParamsError(f"band {int(band)} was not measured (delay_bands {self.delay_bands})")
        return int(band)

    def measured_bands(self):
        """The band codes with a delay row (every band unless delay_bands names a subset)."""
        return [b for b in range(N_BANDS) if self.delay_s[b] is not None]

    def c_line(self, vctl):
        """The line's capacitance on vctl (F) at vctl: c_line_f_table, linear in vctl, held at its end values
        outside its points; 0 where it was not measured."""
        if self.c_line_vctl_v is None:
            return 0.0
        v = float(vctl)
        if not math.isfinite(v):
            raise ParamsError(f"vctl {vctl!r} is not finite")
        return float(np.interp(v, self.c_line_vctl_v, self.c_line_f_table))

    def c_vctl(self, vctl):
        """The capacitance that the pump charges at vctl (F): C1 plus the line's part (c_line); C1 alone where the
        line's part was not measured (an older parameter file)."""
        return self.c1_f + self.c_line(vctl)

    def _in_table(self, vctl):
        if isinstance(vctl, float) or (isinstance(vctl, int) and not isinstance(vctl, bool)):
            # one value (the model's loops): the same check and clip without numpy's array calls
            v = float(vctl)
            lo, hi = self.vctl_v[0], self.vctl_v[-1]
            if not lo - 1e-6 <= v <= hi + 1e-6:          # a NaN fails here too
                raise ParamsError(f"vctl {vctl} lies outside the delay table ({lo} .. {hi} V)")
            return min(max(v, lo), hi)
        v = np.asarray(vctl, dtype=float)
        tol = 1e-6
        if np.any(v < self.vctl_v[0] - tol) or np.any(v > self.vctl_v[-1] + tol) or np.any(~np.isfinite(v)):
            raise ParamsError(f"vctl {vctl} lies outside the delay table ({self.vctl_v[0]} .. {self.vctl_v[-1]} V)")
        return np.clip(v, self.vctl_v[0], self.vctl_v[-1])

    def delay(self, band, vctl):
        """The line's delay D(band, vctl) in s (monotone cubic interpolation of the measured table)."""
        v = self._in_table(vctl)
        if isinstance(v, float):
            return _eval_one(self._interp[self._band(band)], v)
        out = self._interp[self._band(band)](v)
        return float(out) if np.ndim(out) == 0 else out

    def kdl(self, band, vctl):
        """K_DL = |dD/dvctl| in s/V at (band, vctl)."""
        v = self._in_table(vctl)
        if isinstance(v, float):
            return abs(_eval_one(self._slope[self._band(band)], v))
        out = np.abs(self._slope[self._band(band)](v))
        return float(out) if np.ndim(out) == 0 else out

    def icp(self, code, vctl=None):
        """The pump current of a trim code (A): icp_a, or the mean of up and down at vctl where tabulated."""
        if isinstance(code, bool) or int(code) != code or not 0 <= int(code) < N_CODES:
            raise ParamsError(f"pump code {code!r}: 0..{N_CODES - 1} expected")
        code = int(code)
        if self.icp_a[code] is None:
            raise ParamsError(f"pump code {code} was not measured (icp_codes {self.icp_codes})")
        if vctl is None or self.icp_up_a is None:
            return self.icp_a[code]
        up = np.interp(vctl, self.icp_vctl_v, self.icp_up_a[code])
        dn = np.interp(vctl, self.icp_vctl_v, self.icp_dn_a[code])
        return float(0.5 * (up + dn))

    def icp_up_dn(self, code, vctl):
        """(I_up, I_dn) of a code at vctl (A); both icp(code) where no up/down table was measured."""
        if self.icp_up_a is None:
            i = self.icp(code)
            return i, i
        code = int(code)
        return (float(np.interp(vctl, self.icp_vctl_v, self.icp_up_a[code])),
                float(np.interp(vctl, self.icp_vctl_v, self.icp_dn_a[code])))

    def offset(self, vctl=None):
        """The static offset (s) at vctl: offset_s, or the table's value where measured."""
        if vctl is None or self.offset_vctl_v is None:
            return self.offset_s
        return float(np.interp(vctl, self.offset_vctl_v, self.offset_s_table))

    def vctl_range(self, code=None):
        """The vctl range the loop can use: the pump's compliance (at `code` where its own range was measured, else
        the overlap over the codes in use) within the delay table."""
        lo, hi = self.vctl_lo_v, self.vctl_hi_v
        if code is not None and self.compliance_v and str(int(code)) in self.compliance_v:
            lo, hi = self.compliance_v[str(int(code))]
        return max(lo, self.vctl_v[0]), min(hi, self.vctl_v[-1])

    def band_range_s(self, band, code=None):
        """(least, greatest) delay of a band over the usable vctl range."""
        lo, hi = self.vctl_range(code)
        return self.delay(band, hi), self.delay(band, lo)

    def lock_vctl(self, band, delay_s, code=None):
        """The vctl at which the band's delay equals delay_s within the usable range (at pump code `code`), or
        None."""
        lo, hi = self.vctl_range(code)
        dmin, dmax = self.delay(band, hi), self.delay(band, lo)
        if not dmin <= delay_s <= dmax:
            return None
        if delay_s == dmin:
            return hi
        if delay_s == dmax:
            return lo
        # the delay falls monotonically with vctl (checked on load; the interpolation keeps it monotone)
        return float(brentq(lambda v: self.delay(band, v) - delay_s, lo, hi, xtol=1e-9))
