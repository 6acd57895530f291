"""The model of yeltia: a two-pole loop with the feedback zero and its noise sources.

Three nodes carry the signal. At the input `in` the echo current meets the CMUT, the input device's
gate with the cascode's Miller term, and the feedback network. The input device turns the input
voltage into current at the gain node `gn`, delayed a little by the cascode node. The gain node's
admittance is its output conductance, its capacitance and two series RC branches: the RC that shapes
the loop, and the load's gate line, whose filter turns the swing that the load's gate-drain
capacitance puts on vbp back into load current. The follower copies the gain node to `out` through
its output resistance, into the bench load and the feedback network's output side, and the sink,
whose drive is coupled from the gain node through a high-pass, adds its own transconductance there.
Poles sit at the gain node and at the output; the feedback network Zf = Rf / (1 + s Rf Cf) brings
its zero.

Kirchhoff's current law at the three nodes, with currents I into in and Ig into gn:

    in:   (Yin + s Cgi + 1/Zf) v_in  - s Cgi v_gn                     - v_out / Zf           = I
    gn:   (Gm - s Cgi) v_in          + (Ygn + s Cgi + s Cgo) v_gn      - s Cgo v_out          = Ig
    out:  - v_in / Zf                - (Af/Rof + s Cgo + Yd) v_gn + (1/Rof + s Cgo + Yout + 1/Zf) v_out = 0

    Gm   = gm / (1 + s tx)                   (tx: the cascode node)
    Ygn  = 1/Ro + s Cg + s Cz / (1 + s Rz Cz) + s Cv / (1 + s Rv Cv)
    Yin  = Gin + s Cin                       (CMUT, gate with the Miller term, network's input side)
    Yout = s Cof + s Cfb + Yload             (follower, network's output side, bench load)
    Yd   = Gd s td / (1 + s td) (1 + s tp)   (the sink's drive, coupled from the gain node)

Cgi carries the gain node's swing back to the input through the cascode's finite gain, and Cgo is
the follower's gate-source capacitance. The transimpedance is v_out / I. The loop gain is the return
ratio of the input device. Each noise source is an injected current, referred to the input through
the same equations: the gain stage's devices and its bias lines at gn, and the feedback network's
thermal noise across Zf.

Every parameter is measured on the transistors at the corner (yeltia.blocks); none is fitted to the
closed loop.
"""

import math
from dataclasses import dataclass, field, fields

import numpy as np

K_BOLTZMANN = 1.380649e-23
F_MID = 15e6
F_REF = 1e6
BAND = (7.5e6, 22.5e6)
ECHO_MIN_APP = 18.7e-9
FREQ = np.logspace(5, 9, 801)
BAND_FREQ = np.linspace(*BAND, 121)

# the bench load of the specification: 200 ohm and 15 pF through 4.7 nF
R_LOAD, C_LOAD, C_COUPLING = 200.0, 15e-12, 4.7e-9


class ModelError(ValueError):
    pass


@dataclass
class Parameters:
    """One range at one corner. SI units throughout."""
    gm: float      # input device's transconductance into the shorted gain node
    tx: float      # cascode node's time constant, which delays that current
    ro: float      # gain node's resistance
    cg: float      # gain node's capacitance
    rz: float      # gain node's series RC, the faster branch: resistor
    cz: float      # and capacitor
    rv: float      # the load's gate line seen from the gain node, the slower branch: resistor
    cv: float      # and capacitor
    af: float      # follower's open-circuit gain
    rof: float     # follower's output resistance
    cof: float     # follower's output capacitance
    cgo: float     # follower's gate to output capacitance
    gd: float      # sink drive's transconductance from the gain node to the output, above its high-pass
    td: float      # and the high-pass's time constant
    tp: float      # and the time constant of the drive's own pole
    cgi: float     # gain node to input, through the cascode
    gin: float     # input conductance
    cin: float     # input capacitance: CMUT, gate with the cascode's Miller term, network's input side
    rf: float      # feedback resistance
    cf: float      # feedback capacitance
    cfb: float     # network's capacitance at its output side
    temp: float    # temperature, in kelvin
    # noise current densities at the gain node over BAND_FREQ, A^2/Hz, by source
    noise_gn: dict = field(default_factory=dict)
    # the feedback network's thermal noise split: resistance of the range switch, where it is on
    rswitch: float = 0.0

    def check(self):
        for f in fields(self):
            value = getattr(self, f.name)
            if value is None:
                raise ModelError(f"parameter {f.name} has no value")
            if f.name == "noise_gn":
                for source, density in value.items():
                    density = np.asarray(density, dtype=float)
                    if density.shape != BAND_FREQ.shape:
                        raise ModelError(f"noise density {source} has {density.size} points, "
                                         f"not {BAND_FREQ.size}")
                    if not np.all(np.isfinite(density)) or np.any(density < 0):
                        raise ModelError(f"noise density {source} is negative or not finite")
                continue
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {f.name} is not a finite number: {value!r}")
            if f.name in ("gm", "ro", "rof", "rf", "temp", "rz", "rv") and value <= 0:
                raise ModelError(f"parameter {f.name} must be positive: {value!r}")
            if f.name in ("cg", "cz", "cv", "cof", "cgo", "gd", "td", "tp", "cgi", "tx", "gin", "cin", "cf", "cfb",
                          "rswitch") and value < 0:
                raise ModelError(f"parameter {f.name} is negative: {value!r}")
        return self


def from_dict(values):
    """Parameters from a mapping; a missing or unknown name is an error."""
    names = {f.name for f in fields(Parameters)}
    required = {f.name for f in fields(Parameters) if f.name not in ("noise_gn", "rswitch")}
    missing = sorted(required - set(values))
    if missing:
        raise ModelError(f"parameter {missing[0]} is missing")
    unknown = sorted(set(values) - names)
    if unknown:
        raise ModelError(f"unknown parameter {unknown[0]}")
    return Parameters(**values).check()


# admittances

def y_load(s):
    return 1 / (1 / (s * C_COUPLING) + 1 / (1 / R_LOAD + s * C_LOAD))


def z_feedback(p, s):
    return p.rf / (1 + s * p.rf * p.cf)


def y_gain_node(p, s):
    return 1 / p.ro + s * p.cg + s * p.cz / (1 + s * p.rz * p.cz) + s * p.cv / (1 + s * p.rv * p.cv)


def y_input(p, s):
    return p.gin + s * p.cin


def y_output(p, s):
    return s * p.cof + s * p.cfb + y_load(s)


def y_drive(p, s):
    return p.gd * s * p.td / ((1 + s * p.td) * (1 + s * p.tp))


# the three node equations

def _nodes(p, s, gm):
    """The nodal matrix of the loop for each frequency, shape (n, 3, 3), nodes in, gn, out."""
    s = np.atleast_1d(s)
    yf = 1 / z_feedback(p, s)
    m = np.zeros((s.size, 3, 3), dtype=complex)
    m[:, 0, 0] = y_input(p, s) + s * p.cgi + yf
    m[:, 0, 1] = -s * p.cgi
    m[:, 0, 2] = -yf
    m[:, 1, 0] = gm / (1 + s * p.tx) - s * p.cgi
    m[:, 1, 1] = y_gain_node(p, s) + s * p.cgi + s * p.cgo
    m[:, 1, 2] = -s * p.cgo
    m[:, 2, 0] = -yf
    m[:, 2, 1] = -p.af / p.rof - s * p.cgo - y_drive(p, s)
    m[:, 2, 2] = 1 / p.rof + s * p.cgo + y_output(p, s) + yf
    return m


def _solve(p, s, injected, gm=None):
    """Node voltages for currents INJECTED into in, gn, out (shape 3 or (n, 3))."""
    m = _nodes(p, s, p.gm if gm is None else gm)
    rhs = np.broadcast_to(np.asarray(injected, dtype=complex), (m.shape[0], 3))
    return np.linalg.solve(m, rhs[..., None])[..., 0]


def transimpedance(p, freq):
    """v_out / I_in, complex, ohm."""
    return _solve(p, 2j * np.pi * np.asarray(freq, dtype=float), [1, 0, 0])[:, 2]


def loop_gain(p, freq):
    """Return ratio of the input device: with its control cut, its current for 1 V at the input,
    gm / (1 + s tx), comes back through the loop as -T volts at the input."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    current = -p.gm / (1 + s * p.tx)
    injected = np.stack([np.zeros_like(s), current, np.zeros_like(s)], axis=1)
    return -_solve(p, s, injected, gm=0.0)[:, 0]


def refer_to_input(p, freq, injected):
    """Input current that gives the same output as the currents INJECTED into in, gn, out."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return _solve(p, s, injected)[:, 2] / _solve(p, s, [1, 0, 0])[:, 2]


# figures

def db(x):
    return 20 * np.log10(np.abs(x))


def _interp_log(freq, values, f):
    return float(np.interp(np.log(f), np.log(freq), values))


def zt_db(p, f=F_MID):
    return float(db(transimpedance(p, [f])[0]))


def bandwidth(p, freq=FREQ):
    """Upper -3 dB frequency of the transimpedance, against its 1 MHz value."""
    mag = np.abs(transimpedance(p, freq))
    ref = _interp_log(freq, mag, F_REF)
    above = np.flatnonzero((freq > F_REF) & (mag < ref / np.sqrt(2)))
    if above.size == 0:
        raise ModelError("the model's transimpedance never falls 3 dB")
    i = above[0]
    y0, y1, target = db(mag[i - 1]), db(mag[i]), db(ref / np.sqrt(2))
    return float(np.exp(np.log(freq[i - 1]) + (target - y0) / (y1 - y0) * np.log(freq[i] / freq[i - 1])))


def peaking_db(p, freq=FREQ):
    mag = np.abs(transimpedance(p, freq))
    ref = _interp_log(freq, mag, F_REF)
    return float(max(0.0, db(np.max(mag[freq >= F_REF]) / ref)))


def phase_margin(p, freq=FREQ):
    t = loop_gain(p, freq)
    below = np.flatnonzero(np.abs(t) < 1)
    if below.size == 0 or below[0] == 0:
        raise ModelError("the model's loop gain does not cross unity in the sweep")
    i = below[0]
    x = (0 - db(t[i - 1])) / (db(t[i]) - db(t[i - 1]))
    phase = np.degrees(np.unwrap(np.angle(t[:i + 1])))
    return float(180 + phase[i - 1] + x * (phase[i] - phase[i - 1]))


def noise_parts(p, freq=BAND_FREQ):
    """Input-referred noise current density of each source, A^2/Hz, over FREQ."""
    kt4 = 4 * K_BOLTZMANN * p.temp
    s = 2j * np.pi * freq
    parts = {}
    # sources at the gain node: the gain stage's devices and the bias lines
    gn = np.abs(refer_to_input(p, freq, [0, 1, 0])) ** 2
    for source, density in p.noise_gn.items():
        parts[source] = gn * np.interp(freq, BAND_FREQ, density)
    # the feedback network's thermal noise, a current across Zf from in to out
    across = np.abs(refer_to_input(p, freq, [1, 0, -1])) ** 2
    network = kt4 * np.real(1 / z_feedback(p, s))
    # the range switch, where on, in series with the resistors: its share of Re(Zf)
    share = p.rswitch / p.rf
    parts["feedback"] = across * network * (1 - share)
    if p.rswitch > 0:
        parts["switch"] = across * network * share
    return parts


def integrated(density, freq=BAND_FREQ):
    """Square root of a density's integral over FREQ, by trapezoids."""
    return float(np.sqrt(np.sum(np.diff(freq) * (density[1:] + density[:-1]) / 2)))


def noise_arms(p):
    return integrated(sum(noise_parts(p).values()))


def snr_db(p, echo_app=ECHO_MIN_APP):
    """SNR of an echo of ECHO_APP peak to peak, a sine, against the integrated input noise."""
    return float(db(echo_app / (2 * np.sqrt(2)) / noise_arms(p)))


def figures(p):
    """The model's own figures for one range."""
    return {
        "zt15_dbohm": zt_db(p),
        "f3db_mhz": bandwidth(p) / 1e6,
        "peak_db": peaking_db(p),
        "pm_deg": phase_margin(p),
        "in_narms": noise_arms(p) * 1e9,
        "snr_min_db": snr_db(p),
    }
