"""Behavioural model of the ariboost biquad: its two difference equations, term by term.

Each side s of the differential circuit (p, n) has its own capacitors; x is the differential
input, v1 and y the integrators' differential outputs, and each side carries half of them.
Integrator 1 transfers in phase 2, integrator 2 in phase 1:

    (C_A + (C_A + C_1 + C_4) / A(v1)) v1(n) = C_A (1 + 1 / A(v1')) v1(n-1) + C_1 x(n) - C_4 y(n)
    (C_B + C_6 + (C_B + C_5 + C_6) / A(y)) y(n+1) = C_B (1 + 1 / A(y')) y(n) + C_5 v1(n)

A(v) is the secant gain v / e(v), where e(v) is the input that holds the output at v: the
integral of 1 / a(v) from the operating point, a(v) being the small-signal gain that the OTA
bench measures at the output levels.

(a side's C_1 and C_5 come from its own side, C_4 from the other side's output), plus on the
right the sampled kT/C charge of every switched branch and the OTA's input noise times the
capacitance on its virtual ground.  Each transfer then stops short of the value above by the
settling error of a single pole with a slew limit; once the switches open, the OTA pulls its
virtual ground back and the held value keeps (1 - beta) of that error.  With infinite gain, no
noise, no mismatch and full settling this is the ideal biquad of model/coefficients.py.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

K_BOLTZMANN = 1.380649e-23
FS = 10e6
ARRAYS = ("na", "n1", "n4", "nb", "n5", "n6")


@dataclass
class Ota:
    """The OTA as the model sees it; gains in V/V at the three measured output levels.

    tau, slew and t_transfer are integrator 1's; integrator 2 is given the same (its feedback
    factor is 0.72 against 0.71, its load alike).
    """
    a0: float = math.inf          # at the operating point
    a_pos: float = math.inf       # outputs at vcm + 0.2 V a side (v = +0.4 V differential)
    a_neg: float = math.inf       # outputs at vcm - 0.2 V a side (v = -0.4 V differential)
    v_swing: float = 0.4          # differential output of the swing points, V
    tau: float = 0.0              # closed-loop settling pole of a transfer, s
    slew: float = math.inf        # V/s, differential
    t_transfer: float = math.inf  # settling time a transfer has, s
    vn: float = 0.0               # input-referred noise density, white, V/rtHz


@dataclass
class Caps:
    """Each array's capacitance on each side, F: caps['n1'] = (C_1 of side p, C_1 of side n)."""
    c: dict = field(default_factory=dict)

    def __getitem__(self, key):
        return self.c[key]


def gain_at(ota, v):
    """A(v): the parabola through the gains at -v_swing, 0 and +v_swing, held at its ends."""
    if math.isinf(ota.a0):
        return math.inf
    u = max(-1.0, min(1.0, v / ota.v_swing))
    odd = 0.5 * (ota.a_pos - ota.a_neg)
    even = 0.5 * (ota.a_pos + ota.a_neg) - ota.a0
    return ota.a0 + odd * u + even * u * u


SECANT_GRID_V = 1.5        # e(v) tabulated over +-1.5 V differential, the held end gain beyond
SECANT_POINTS = 3001


def input_error(ota, v):
    """e(v): the OTA's differential input that holds its output at v, V.

    The integral of 1 / gain_at from 0 to v, tabulated once an Ota (trapezoids on a 1 mV grid,
    the gain held at its end value beyond the grid).
    """
    if math.isinf(ota.a0):
        return 0.0
    key = (ota.a0, ota.a_pos, ota.a_neg, ota.v_swing)
    table = _ERROR_TABLES.get(key)
    if table is None:
        grid = np.linspace(-SECANT_GRID_V, SECANT_GRID_V, SECANT_POINTS)
        inv = np.array([1.0 / gain_at(ota, g) for g in grid])
        cum = np.concatenate([[0.0], np.cumsum(0.5 * (inv[1:] + inv[:-1]) * np.diff(grid))])
        cum -= np.interp(0.0, grid, cum)
        table = (grid[0], grid[1] - grid[0], cum.tolist(), inv[0], inv[-1])
        _ERROR_TABLES[key] = table
    g0, dg, cum, inv_lo, inv_hi = table
    x = (v - g0) / dg
    if x >= len(cum) - 1:
        return cum[-1] + (x - (len(cum) - 1)) * dg * inv_hi
    if x <= 0:
        return cum[0] + x * dg * inv_lo
    i = int(x)
    return cum[i] + (x - i) * (cum[i + 1] - cum[i])


_ERROR_TABLES = {}


def secant_gain(ota, v):
    """A(v) = v / e(v): the gain that sets the charge a transfer leaves at output v."""
    if math.isinf(ota.a0):
        return math.inf
    if abs(v) < 1e-9:
        return gain_at(ota, 0.0)
    return v / input_error(ota, v)


def leak(c_fb, c_sum, a):
    """Charge an integrator with finite gain a needs to hold v on its feedback cap, per volt."""
    return c_fb + (0.0 if math.isinf(a) else c_sum / a)


def settling_error(step, ota):
    """What a transfer of size step (differential, V) has still to move when the phase ends.

    It slews at ota.slew while its error exceeds slew x tau, then settles exponentially.
    """
    if ota.tau <= 0 or math.isinf(ota.t_transfer):
        return 0.0
    mag, t = abs(step), ota.t_transfer
    knee = ota.slew * ota.tau
    if mag <= knee:
        return step * math.exp(-t / ota.tau)
    t_slew = (mag - knee) / ota.slew
    if t_slew >= t:
        return math.copysign(mag - ota.slew * t, step)
    return math.copysign(knee * math.exp(-(t - t_slew) / ota.tau), step)


def ktc_charge(rng, c, events, temp_k):
    """Sampled kT/C charge of a branch of capacitance c that is switched events times a period."""
    return math.sqrt(events * K_BOLTZMANN * temp_k * c) * rng.standard_normal()


def ota_noise_voltage(rng, ota):
    """The OTA's input noise held at the end of a transfer: vn over a noise bandwidth 1/(4 tau).

    An estimate: white at the 1 MHz density (flicker and the density's shape above 1 MHz are left
    out), the one-pole bandwidth of the transfer, nothing from the hold phase.
    """
    if ota.vn <= 0 or ota.tau <= 0:
        return 0.0
    return ota.vn * math.sqrt(1.0 / (4.0 * ota.tau)) * rng.standard_normal()


def unit_caps(counts, cu, sigma_unit=0.0, rng=None):
    """Each array's total on each side, every unit drawn with relative sigma sigma_unit."""
    c = {}
    for key in ARRAYS:
        n = counts[key]
        sides = []
        for _ in range(2):
            units = np.full(n, cu)
            if sigma_unit > 0:
                units = units * (1 + sigma_unit * rng.standard_normal(n))
            sides.append(float(units.sum()))
        c[key] = tuple(sides)
    return Caps(c)


class Biquad:
    """The two integrators, side p (index 0) and side n (index 1), stepped one period at a time."""

    def __init__(self, caps, ota=None, temp_k=300.15, noise=False, seed=1):
        self.c = caps
        self.ota = ota or Ota()
        self.temp_k = temp_k
        self.noise = noise
        self.rng = np.random.default_rng(seed)
        self.v1 = [0.0, 0.0]           # held after integrator 1's transfer
        self.y = [0.0, 0.0]            # held after integrator 2's transfer
        self.v1_open = [0.0, 0.0]      # at the end of integrator 1's transfer, as K5 samples it
        self.y_open = [0.0, 0.0]       # at the end of integrator 2's transfer, as K4 samples it

    def _noise(self, c_switched, c_in):
        """Each side's noise charge: kT/C of its switched branches (sampling and transfer), and
        the OTA's differential input noise, half a side, on its input branches."""
        if not self.noise:
            return [0.0, 0.0]
        e = ota_noise_voltage(self.rng, self.ota)
        return [sum(ktc_charge(self.rng, c, 2, self.temp_k) for c in c_switched[s])
                + (0.5 if s == 0 else -0.5) * c_in[s] * e for s in (0, 1)]

    def _transfer(self, held, c_fb, c_hold, c_sum, charge, beta):
        """Both sides' new outputs: the finite-gain solution, then the settling error."""
        a_prev = secant_gain(self.ota, held[0] - held[1])
        target = list(held)
        for _ in range(50):
            a = secant_gain(self.ota, target[0] - target[1])
            new = [(leak(c_hold[s], c_hold[s], a_prev) * held[s] + charge[s])
                   / leak(c_fb[s], c_sum[s], a) for s in (0, 1)]
            done = max(abs(new[s] - target[s]) for s in (0, 1)) < 1e-12
            target = new
            if done:
                break
        step = [target[s] - held[s] for s in (0, 1)]
        d = step[0] - step[1]
        frac = settling_error(d, self.ota) / d if d != 0 else 0.0
        opened = [target[s] - frac * step[s] for s in (0, 1)]
        kept = [target[s] - (1 - beta[s]) * frac * step[s] for s in (0, 1)]
        return opened, kept

    def integrator1(self, x):
        """v1(n) from v1(n-1), x(n) and y(n) as K4 sampled it."""
        c = self.c
        sign = (1, -1)
        c1 = [c["n1"][s] for s in (0, 1)]
        c4 = [c["n4"][1 - s] for s in (0, 1)]
        ca = [c["na"][s] for s in (0, 1)]
        csum = [ca[s] + c1[s] + c4[s] for s in (0, 1)]
        yd = self.y_open[0] - self.y_open[1]
        q = self._noise([(c1[s], c4[s]) for s in (0, 1)], [c1[s] + c4[s] for s in (0, 1)])
        charge = [sign[s] * (c1[s] * x - c4[s] * yd) / 2 + q[s] for s in (0, 1)]
        beta = [ca[s] / csum[s] for s in (0, 1)]
        self.v1_open, self.v1 = self._transfer(self.v1, ca, ca, csum, charge, beta)
        return self.v1[0] - self.v1[1]

    def integrator2(self):
        """y(n+1) from y(n) and v1(n) as K5 sampled it (at the end of integrator 1's transfer)."""
        c = self.c
        cb = [c["nb"][s] for s in (0, 1)]
        c5 = [c["n5"][s] for s in (0, 1)]
        c6 = [c["n6"][s] for s in (0, 1)]
        cfb = [cb[s] + c6[s] for s in (0, 1)]
        csum = [cb[s] + c5[s] + c6[s] for s in (0, 1)]
        q = self._noise([(c5[s], c6[s]) for s in (0, 1)], [c5[s] + c6[s] for s in (0, 1)])
        charge = [c5[s] * self.v1_open[s] + q[s] for s in (0, 1)]
        beta = [cfb[s] / csum[s] for s in (0, 1)]
        self.y_open, self.y = self._transfer(self.y, cfb, cb, csum, charge, beta)
        return self.y[0] - self.y[1]

    def run(self, x):
        """Outputs y(n) for inputs x(n), from the reset state: integrator 2 transfers first."""
        out = np.empty(len(x))
        for n, xn in enumerate(x):
            out[n] = self.integrator2()
            self.integrator1(float(xn))
        return out


def poles(counts):
    """The ideal biquad's pole pair (r, theta) from the unit counts."""
    k45 = counts["n4"] / counts["na"] * counts["n5"] / counts["nb"]
    k6 = counts["n6"] / counts["nb"]
    z = np.roots([1 + k6, k45 - k6 - 2, 1])
    p = z[np.argmax(z.imag)]
    return float(abs(p)), float(np.angle(p))


def cmim_sigma(pdk_root):
    """cap_cmim's matching: relative sigma of a 1 um2 capacitor, read from the kit's model file.

    The mismatch library scales each instance by 1 + (agauss(1, sigma, ...) - 1) / sqrt(area um2).
    """
    path = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"
    text = path.read_text(encoding="utf-8")
    block = re.search(r"\.subckt\s+cap_cmim\b(.*?)\.ends\s+cap_cmim", text, re.S | re.I)
    if not block:
        raise ValueError(f"{path}: no cap_cmim subcircuit")
    m = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", block.group(1))
    if not m or "/sqrt(l*w*1e12)" not in block.group(1).replace(" ", ""):
        raise ValueError(f"{path}: cap_cmim's mismatch is not agauss(1, sigma, ..)/sqrt(area)")
    return float(m.group(1))


def cmim_unit(pdk_root, cap_corner, w_um):
    """A square cap_cmim of side w_um (um) at the corner's cap section (typ, wcs or bcs), F.

    Area density cap_carea (F/um2) from cornerCAP.lib, fringe CJSW (F/um) from the cmim model.
    """
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
    text = (models / "cornerCAP.lib").read_text(encoding="utf-8")
    sec = re.search(rf"^\.LIB\s+cap_{re.escape(cap_corner)}\s*$(.*?)^\.ENDL", text,
                    re.S | re.M | re.I)
    if not sec:
        raise ValueError(f"cornerCAP.lib: no section cap_{cap_corner}")
    m = re.search(r"\.param\s+cap_carea\s*=\s*([0-9.eE+-]+(?:\s*\*\s*[0-9.eE+-]+)*)", sec.group(1))
    if not m:
        raise ValueError(f"cornerCAP.lib: no cap_carea in cap_{cap_corner}")
    area = math.prod(float(f) for f in m.group(1).split("*"))
    mod = (models / "capacitors_mod.lib").read_text(encoding="utf-8")
    j = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", mod, re.I)
    k = re.search(r"CJSW\s*=\s*([0-9.eE+-]+)", j.group(1)) if j else None
    if not k:
        raise ValueError("capacitors_mod.lib: no cmim_core model with CJSW")
    return area * w_um * w_um + float(k.group(1)) * 4 * w_um
