"""Block runs for the model: the loop opened at fb, the blocks measured at ports and labelled nets.

Every run simulates the netlist that signoff gives ($SIGNOFF_NETLIST, the extracted cell where it is
drawn) under signoff's header for the corner ($SIGNOFF_HEADER). The extracted cell is flat and its
devices are renamed, so nothing here names a device: the top cell's labelled nets gn, vbp, vbb and
vcas are made ports of a copy of the cell, and each block is driven and read at those nets.

The loop is opened at fb for AC: an inductor of 1 MH carries the operating point from out to fb, and
a port of 1 F on each net either grounds it, drives it, or floats it. With rclose shorted the loop is
closed again, as the user joins fb to out.
"""

import re
import subprocess
from pathlib import Path

import numpy as np

from yeltia import model
from yeltia.measure import MeasureError, read_parts, read_table, value_at

CELL = "yeltia"
PROBED = ("gn", "vbp", "vbb", "vcas", "vbn")
VOLTAGE_PORTS = ("in", "fb", "gn", "vbp", "vbb", "vcas")
PORTS = "vdd vddo vss vsso in out fb gain"
CURRENT_PORTS = ("in", "gn", "out")
BIAS_LINES = ("vbp", "vbb", "vcas")
OPEN, SHORT = 1e12, 1e-3
RANGES = {"hg": "highgain=1", "lg": "highgain=0"}
AC_SWEEP = "dec 20 100k 1g"
NOISE_SWEEP = "dec 20 1meg 100meg"
CLOSED_SWEEP = "dec 50 100k 1g"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class BlockError(RuntimeError):
    pass


def probe_netlist(text):
    """The cell with its labelled nets as extra ports, as subcircuit yeltia_probe."""
    ports = r"\s+".join(PORTS.split())
    pattern = re.compile(rf"^\.subckt\s+{CELL}\s+{ports}\s*$", re.M | re.I)
    if len(pattern.findall(text)) != 1:
        raise BlockError(f"the netlist has no single '.subckt {CELL} {PORTS}' line")
    body = text[pattern.search(text).end():]
    body = body[:re.search(r"^\.ends", body, re.M | re.I).start()]
    for net in PROBED:
        if not re.search(rf"\s{net}(\s|$)", body, re.M):
            raise BlockError(f"net {net} is not in the cell: it must be labelled in the top cell")
    return pattern.sub(f".subckt {CELL}_probe {PORTS} {' '.join(PROBED)}", text)


def mismatch_header(text, seed):
    """Signoff's header for the corner with the kit's mismatch switched on and seed SEED."""
    for old in (".param MC_MM_SWITCH=0", ".option seed=1"):
        if len(re.findall(rf"^{re.escape(old)}\s*$", text, re.M)) != 1:
            raise BlockError(f"the header has no single line '{old}'")
    text = re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    return re.sub(r"^\.option seed=1\s*$", f".option seed={seed}", text, flags=re.M)


# the deck: the bench of every other deck, and a port on each net that the model reads

def _fixture():
    lines = [
        "vsup vdd 0 {vdd}",
        "vgain gsrc 0 dc {highgain*vdd}",
        "rgain gsrc gain 1k",
        f"xdut vdd vdd 0 0 in out fb gain {' '.join(PROBED)} {CELL}_probe",
        "ccmut in 0 20.7p",
        "cc out ol 4.7n",
        "vsense ol ol2 0",
        "rload ol2 0 200",
        "cload ol2 0 15p",
        "* the loop opened at fb for AC, and closed again by rclose",
        "lbrk out fb 1e6",
        f"rclose out fb {OPEN:g}",
    ]
    for net in VOLTAGE_PORTS:
        lines += [f"cp_{net} {net} pp_{net} 1", f"vs_{net} pp_{net} ps_{net} 0",
                  f"rp_{net} ps_{net} pd_{net} {OPEN:g}", f"vd_{net} pd_{net} 0 dc 0 ac 0"]
    lines += [f"ii_{net} 0 {net} dc 0 ac 0" for net in CURRENT_PORTS]
    return lines


def _state(grounded=(), driven=None, current=None, closed=False):
    """alter lines: ports in GROUNDED held at AC ground, DRIVEN driven by 1 V, CURRENT fed 1 A."""
    lines = [f"alter rclose = {SHORT if closed else OPEN:g}"]
    for net in VOLTAGE_PORTS:
        lines.append(f"alter rp_{net} = {SHORT if net in grounded or net == driven else OPEN:g}")
        lines.append(f"alter vd_{net} ac = {1 if net == driven else 0}")
    for net in CURRENT_PORTS:
        lines.append(f"alter ii_{net} ac = {1 if net == current else 0}")
    return lines


def _write(name, vectors):
    """let and wrdata lines for the real and imaginary parts of VECTORS."""
    lines, columns = [], []
    for key, expr in vectors.items():
        lines += [f"let {key}_re = real({expr})", f"let {key}_im = imag({expr})"]
        columns += [f"{key}_re", f"{key}_im"]
    return lines + [f"wrdata {name}.txt {' '.join(columns)}"]


# each open-loop run: (what it measures, port state, vectors)
OPEN_RUNS = {
    # admittance at in with fb at AC ground; the gain node and output follow
    "input": (dict(grounded=("fb",), current="in"), {"vin": "v(in)", "vgn": "v(gn)", "vout": "v(out)"}),
    # feedback network: fb driven, in at AC ground, current out of in and out of fb
    "network": (dict(grounded=("in",), driven="fb"), {"iin": "i(vs_in)", "ifb": "i(vs_fb)"}),
    # gain node impedance and follower gain, the input at AC ground
    "gainnode": (dict(grounded=("in", "fb"), current="gn"), {"vgn": "v(gn)", "vout": "v(out)", "iin": "i(vs_in)"}),
    # output impedance of the follower, the gain node at AC ground
    "output": (dict(grounded=("in", "fb", "gn"), current="out"), {"vout": "v(out)", "ign": "i(vs_gn)"}),
    # transconductances into the shorted gain node, from in and from each bias line
    "gm_in": (dict(grounded=("fb", "gn"), driven="in"), {"ign": "i(vs_gn)"}),
    **{f"gm_{line}": (dict(grounded=("in", "fb", "gn"), driven=line), {"ign": "i(vs_gn)"})
       for line in BIAS_LINES},
}


def deck(header, netlist, with_noise=True, with_closed=True):
    """One ngspice deck that makes every block run in both ranges."""
    lines = ["yeltia model block runs", f".include {header}", f".include {netlist}", ".param highgain=1"]
    lines += _fixture()
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for r, param in RANGES.items():
        lines += [f"* range {r}", f"alterparam {param}", "reset"]
        lines += _state() + ["op", f"print v(in) v(gn) v(out) i(vsup) > op_{r}.txt"]
        for name, (state, vectors) in OPEN_RUNS.items():
            lines += [f"* {name}"] + _state(**state) + [f"ac {AC_SWEEP}"] + _write(f"{name}_{r}", vectors)
        if with_noise:
            # noise at the gain node and on the bias lines, with the input and fb at AC ground
            lines += ["* noise"] + _state(grounded=("in", "fb"))
            for net in ("gn",) + BIAS_LINES:
                lines += [f"noise v({net}) ii_gn {NOISE_SWEEP}", "setplot previous",
                          f"wrdata noise_{net}_{r}.txt onoise_spectrum"]
        if with_closed:
            # the transistors' own closed loop, as in the ac and noise benches
            lines += ["* closed loop"] + _state(closed=True, current="in")
            lines += [f"ac {CLOSED_SWEEP}", "let zt = mag(v(out))", f"wrdata closed_{r}.txt zt"]
            if with_noise:
                lines += [f"noise v(out) ii_in {NOISE_SWEEP}", "setplot previous",
                          f"wrdata closed_noise_{r}.txt inoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(directory, name, text, timeout=600):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(SPICEINIT)
    (directory / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{directory / name}.sp: ngspice ran past {timeout} s") from None
    except FileNotFoundError:
        raise BlockError("ngspice is not on the PATH") from None
    log = done.stdout + done.stderr
    (directory / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if re.search(r"\berror\b|singular|timestep too small|no convergence", line, re.I)]
    if done.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit status {done.returncode}"
        raise BlockError(f"{directory / name}.sp: simulation failed: {detail}")


# reading the runs

def _complex(directory, name, keys):
    columns = ["frequency"] + [f"{k}_{part}" for k in keys for part in ("re", "im")]
    data = read_table(Path(directory) / f"{name}.txt", columns)
    freq = data[0]
    return freq, {k: data[1 + 2 * i] + 1j * data[2 + 2 * i] for i, k in enumerate(keys)}


def _density(directory, name, column):
    return read_table(Path(directory) / f"{name}.txt", ["frequency", column])


def read_runs(directory, with_noise=True, with_closed=True):
    """Every table of one deck, by range: {range: {run: (freq, {vector: complex array})}}."""
    runs = {}
    for r in RANGES:
        table = {}
        op = read_parts(Path(directory) / f"op_{r}.txt")
        table["op"] = op
        for name, (_, vectors) in OPEN_RUNS.items():
            table[name] = _complex(directory, f"{name}_{r}", list(vectors))
        if with_noise:
            for name in ("gn",) + BIAS_LINES:
                table[f"noise_{name}"] = _density(directory, f"noise_{name}_{r}", "onoise_spectrum")
        if with_closed:
            table["closed"] = read_table(Path(directory) / f"closed_{r}.txt", ["frequency", "zt"])
            if with_noise:
                table["closed_noise"] = _density(directory, f"closed_noise_{r}", "inoise_spectrum")
        runs[r] = table
    return runs


def at(freq, values, f):
    """A complex response at frequency F, interpolated in log f."""
    return value_at(freq, values.real, f) + 1j * value_at(freq, values.imag, f)


# parameters of the model, from the runs of one range

F_MID, F_LOW = model.F_MID, model.F_REF
FIT_BAND = (1e5, 1e8)
SK_ITERATIONS = 8
FIT_WORST = 0.05
DRIVE_HIGHPASS = np.logspace(-10, -7, 121)
DRIVE_POLE = np.logspace(-10.5, -8, 61)
# the feedback network's units: segments on the input side (shorted by the range switch) and on
# the output side, all of one size
SEGMENTS_IN, SEGMENTS_OUT = 20, 22


def fit_branches(freq, y, what):
    """G0, C0 and two series RC branches of Y = G0 + s C0 + sum of s Ck / (1 + s Rk Ck).

    First the time constants: Y (1 + s t1)(1 + s t2) = a0 + a1 s + a2 s^2 + a3 s^3 is linear in
    a0 to a3 and in b1 = t1 + t2, b2 = t1 t2 (Levy's method, reweighted by the last denominator
    as Sanathanan and Koerner do). Then, with t1 and t2 fixed, Y is linear in G0, C0 and the
    branches' conductances. Returns G0, C0, [(R1, C1), (R2, C2)] with the faster branch first, and
    the worst relative error of the fit over FIT_BAND."""
    keep = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
    # s in units of 1/us keeps the columns of the least squares near one another
    unit = 1e6
    s, y = 2j * np.pi * freq[keep] / unit, y[keep]
    weight = 1 / np.abs(y)

    def solve(basis, target):
        a, b = basis * weight[:, None], target * weight
        x, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.r_[b.real, b.imag], rcond=None)
        return x

    denominator = np.ones_like(s)
    for _ in range(SK_ITERATIONS):
        basis = np.stack([np.ones_like(s), s, s**2, s**3, -s * y, -s**2 * y], axis=1)
        b1, b2 = solve(basis / denominator[:, None], y / denominator)[4:]
        denominator = 1 + b1 * s + b2 * s**2
    taus = np.roots([1, -b1, b2])
    if not (np.all(np.isreal(taus)) and np.all(taus.real > 0)):
        raise BlockError(f"the {what}'s admittance has no two real time constants ({taus / unit} s)")
    taus = sorted(taus.real)
    branches = [s * tau / (1 + s * tau) for tau in taus]
    g0, c0, g1, g2 = solve(np.stack([np.ones_like(s), s] + branches, axis=1), y)
    if not (g0 >= 0 and min(c0, g1, g2) > 0):
        raise BlockError(f"the {what}'s fit has a negative element ({g0:g}, {c0:g}, {g1:g}, {g2:g})")
    fitted = g0 + s * c0 + g1 * branches[0] + g2 * branches[1]
    worst = float(np.max(np.abs(fitted - y) / np.abs(y)))
    if worst > FIT_WORST:
        raise BlockError(f"the {what}'s admittance is {worst:.1%} off its fit, more than {FIT_WORST:.0%}")
    return g0, c0 / unit, [(1 / g, g * tau / unit) for g, tau in zip((g1, g2), taus)], worst


def fit_drive(freq, y):
    """Fit Y = Gf + Gd s td / (1 + s td) (1 + s tp) over FIT_BAND: the follower's flat
    transconductance and the sink's drive behind its high-pass and its own pole. td and tp are
    searched on a grid and Gf and Gd solved for each pair by least squares. Returns Gf, Gd, td, tp
    and the worst relative error of the fit."""
    keep = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
    s, y = 2j * np.pi * freq[keep], y[keep]
    weight = 1 / np.abs(y)
    best = None
    for td in DRIVE_HIGHPASS:
        # the high-pass is the slower of the two, or they could swap
        for tp in DRIVE_POLE[DRIVE_POLE < td]:
            shape = s * td / ((1 + s * td) * (1 + s * tp))
            basis = np.stack([np.ones_like(s), shape], axis=1) * weight[:, None]
            target = y * weight
            x, *_ = np.linalg.lstsq(np.vstack([basis.real, basis.imag]), np.r_[target.real, target.imag],
                                    rcond=None)
            worst = float(np.max(np.abs(x[0] + x[1] * shape - y) / np.abs(y)))
            if best is None or worst < best[4]:
                best = (float(x[0]), float(x[1]), float(td), float(tp), worst)
    gf, gd, td, tp, worst = best
    if not (gf > 0 and gd >= 0):
        raise BlockError(f"the output's drive fit has a negative element ({gf:g}, {gd:g})")
    if worst > FIT_WORST:
        raise BlockError(f"the output's drive is {worst:.1%} off its fit, more than {FIT_WORST:.0%}")
    return gf, gd, td, tp, worst


def parameters(t, temp_c):
    """The model's parameters of one range from its runs T, as a dict for model.from_dict."""
    w = 2 * np.pi * F_MID
    s_mid, s_low = 1j * w, 2j * np.pi * F_LOW
    f, v = t["network"]
    yf_mid, yf_low = at(f, v["iin"], F_MID), at(f, v["iin"], F_LOW)
    y22_mid = -at(f, v["ifb"], F_MID)
    f, v = t["gm_in"]
    gm = -at(f, v["ign"], F_LOW).real
    # the cascode node delays the input device's current: gm / (1 + s tx), tx from its phase
    gm_mid = -at(f, v["ign"], F_MID)
    tx = -(gm_mid.imag / gm_mid.real) / w
    f, v = t["output"]
    cgo = (at(f, v["ign"], F_MID) / at(f, v["vout"], F_MID)).imag / w
    yo_low = 1 / at(f, v["vout"], F_LOW) - model.y_load(s_low)
    yo_mid = 1 / at(f, v["vout"], F_MID) - model.y_load(s_mid)
    rof, cof = 1 / yo_low.real, yo_mid.imag / w - cgo
    f, v = t["gainnode"]
    af_loaded = v["vout"] / v["vgn"]
    # the gain node reaches the input through the cascode: cgi
    cgi = (at(f, v["iin"], F_MID) / at(f, v["vgn"], F_MID)).imag / w
    # the gain node's own admittance: less the currents through cgi and the follower's cgo
    y_own = 1 / v["vgn"] - 2j * np.pi * f * (cgi + cgo * (1 - af_loaded))
    g0, cg, ((rz, cz), (rv, cv)), worst_gn = fit_branches(f, y_own, "gain node")
    # what reaches out from the gain node: the follower's af / rof and the sink's drive
    s = 2j * np.pi * f
    forward = af_loaded * (1 / rof + s * (cgo + cof) + model.y_load(s)) - s * cgo
    gf, gd, td, tp, worst_drive = fit_drive(f, forward)
    af = gf * rof
    f, v = t["input"]
    f_net, v_net = t["network"]
    if not np.array_equal(f, f_net):
        raise BlockError("the input and network runs have different frequencies")
    # the input's own admittance: less the network's transfer admittance and the current through cgi
    y_own = at(f, 1 / v["vin"] - v_net["iin"] - 2j * np.pi * f * cgi * (1 - v["vgn"] / v["vin"]), F_MID)
    values = {"gm": gm, "tx": tx, "ro": 1 / g0, "cg": cg, "rz": rz, "cz": cz, "rv": rv, "cv": cv,
              "af": af, "rof": rof, "cof": cof, "cgo": cgo, "gd": gd, "td": td, "tp": tp, "cgi": cgi,
              "gin": y_own.real, "cin": y_own.imag / w,
              "rf": 1 / yf_low.real, "cf": yf_mid.imag / w, "cfb": (y22_mid - yf_mid).imag / w,
              "temp": temp_c + 273.15}
    return values, max(worst_gn, worst_drive)


def transconductances(t, freq):
    """Current into the shorted gain node per volt on in and on each bias line, over FREQ."""
    result = {}
    for net in ("in",) + BIAS_LINES:
        f, v = t[f"gm_{net}"]
        result[net] = np.array([abs(at(f, v["ign"], x)) for x in freq])
    return result


def noise_at_gain_node(t, freq=model.BAND_FREQ):
    """Noise current densities at the gain node over FREQ, A^2/Hz, by source.

    The total is the gain node's noise voltage over its impedance. Each bias line's share is its
    noise voltage times its transconductance into the gain node. The rest is the gain stage's own
    devices, shared among the input device, the load and the bleed in proportion to their
    transconductances, as for channel thermal noise with one excess factor."""
    def density(name):
        f, d = t[f"noise_{name}"]
        return np.interp(np.log(freq), np.log(f), d) ** 2
    fz, v = t["gainnode"]
    zgn = np.array([abs(at(fz, v["vgn"], x)) for x in freq])
    total = density("gn") / zgn**2
    gms = transconductances(t, freq)
    lines = {line: gms[line] ** 2 * density(line) for line in BIAS_LINES}
    devices = total - sum(lines.values())
    if np.any(devices <= 0):
        raise BlockError("the bias lines' noise exceeds the gain node's: the noise runs disagree")
    weights = {"input_device": gms["in"], "load": gms["vbp"], "bleed": gms["vbb"]}
    share = sum(weights.values())
    parts = {name: devices * weight / share for name, weight in weights.items()}
    parts.update({f"line_{line}": value for line, value in lines.items()})
    return parts


def switch_resistance(params):
    """The range switch's on-resistance: the low-gain resistance less the output-side unit, which
    holds SEGMENTS_OUT of the high gain's segments."""
    out_side = params["hg"]["rf"] * SEGMENTS_OUT / (SEGMENTS_IN + SEGMENTS_OUT)
    return params["lg"]["rf"] - out_side


# the bench: block runs, the model, its error against the closed-loop transistors, its yield

MISMATCH_SAMPLES = 20
YIELD_SAMPLES = 1000
YIELD_SEED = 1
YIELD_VDD = 1.62
LIMITS = "signoff/yeltia.limits.toml"
ECHO_MIN_APP = model.ECHO_MIN_APP


def _figure(figs, nominal, row):
    """The model's figure for a row of the specification, from the figures of both ranges."""
    by_row = {
        "zt15_hg": lambda: figs["hg"]["zt15_dbohm"],
        "zt15_lg": lambda: figs["lg"]["zt15_dbohm"],
        "gain_step": lambda: figs["hg"]["zt15_dbohm"] - figs["lg"]["zt15_dbohm"],
        "bw_hg": lambda: figs["hg"]["f3db_mhz"],
        "bw_lg": lambda: figs["lg"]["f3db_mhz"],
        "peaking_hg": lambda: figs["hg"]["peak_db"],
        "peaking_lg": lambda: figs["lg"]["peak_db"],
        "pm_hg": lambda: figs["hg"]["pm_deg"],
        "pm_lg": lambda: figs["lg"]["pm_deg"],
        "noise_hg": lambda: figs["hg"]["in_narms"],
        "mc_zt_hg": lambda: abs(figs["hg"]["zt15_dbohm"] - nominal["hg"]["zt15_dbohm"]),
        "mc_zt_lg": lambda: abs(figs["lg"]["zt15_dbohm"] - nominal["lg"]["zt15_dbohm"]),
    }
    return by_row[row]()


YIELD_ROWS = ("zt15_hg", "zt15_lg", "gain_step", "bw_hg", "bw_lg", "peaking_hg", "peaking_lg",
              "pm_hg", "pm_lg", "noise_hg", "mc_zt_hg", "mc_zt_lg")


def binding_rows(path, names=YIELD_ROWS):
    """(name, min, max) of each binding row of the specification that the model computes."""
    import tomllib
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise BlockError(f"{path}: {e}") from None
    result = []
    for name in names:
        if name not in rows:
            raise BlockError(f"{path}: no row {name}")
        if rows[name].get("stretch"):
            raise BlockError(f"{path}: row {name} is a stretch row, not a binding one")
        result.append((name, rows[name].get("min"), rows[name].get("max")))
    return result


def corner_parameters(directory, temp_c, with_noise=True):
    """Parameters by range from one deck's runs, and the worst fit error."""
    runs = read_runs(directory, with_noise=with_noise, with_closed=with_noise)
    params, worst = {}, 0.0
    for r in RANGES:
        params[r], fit = parameters(runs[r], temp_c)
        worst = max(worst, fit)
        if with_noise:
            params[r]["noise_gn"] = noise_at_gain_node(runs[r])
    if with_noise:
        # only the noise needs the switch; in a mismatch sample the difference of the two ranges'
        # resistances carries the segments' mismatch, as large as the switch itself
        rswitch = switch_resistance(params)
        if not rswitch > 0:
            raise BlockError(f"the range switch's resistance reads {rswitch:g} ohm")
        params["lg"]["rswitch"] = rswitch
    return runs, params, worst


def transistor_figures(runs):
    """The closed-loop transistors' own figures, read as the ac and noise benches read them."""
    from yeltia.measure import f3db, integrated_noise, peaking_db
    figs = {}
    for r in RANGES:
        freq, zt = runs[r]["closed"]
        nf, density = runs[r]["closed_noise"]
        figs[r] = {"zt15_dbohm": float(model.db(value_at(freq, zt, F_MID))),
                   "f3db_mhz": f3db(freq, zt) / 1e6, "peak_db": peaking_db(freq, zt),
                   "in_narms": integrated_noise(nf, density) * 1e9}
    return figs


def mismatch_deviations(directory, header_text, temp_c, nominal):
    """Deviations of each mismatch sample's parameters from the samples' mean, by range."""
    samples = []
    for seed in range(1, MISMATCH_SAMPLES + 1):
        folder = Path(directory) / f"mismatch_{seed}"
        folder.mkdir(exist_ok=True)
        (folder / "header.spice").write_text(mismatch_header(header_text, seed))
        run_ngspice(folder, "blocks", deck("header.spice", "../probe.spice", with_noise=False,
                                          with_closed=False))
        _, params, _ = corner_parameters(folder, temp_c, with_noise=False)
        samples.append(params)
    names = [n for n in nominal["hg"] if isinstance(nominal["hg"][n], float) and n != "temp"]
    deviations = []
    for k in range(MISMATCH_SAMPLES):
        deviations.append({r: {n: samples[k][r][n] - np.mean([s[r][n] for s in samples]) for n in names}
                           for r in RANGES})
    return deviations


def model_yield(nominal, deviations, rows, n=YIELD_SAMPLES, seed=YIELD_SEED):
    """Share in percent of N model samples that meet every row.

    A sample is the nominal parameters plus a random mix of the mismatch samples' deviations,
    sum of z_k d_k / sqrt(K - 1) with z_k standard normal: its parameters have the measured
    sigmas and keep their correlations, within a range and between the ranges."""
    rng = np.random.default_rng(seed)
    base = {r: model.from_dict(nominal[r]) for r in RANGES}
    nominal_figs = {r: model.figures(base[r]) for r in RANGES}
    k = len(deviations)
    passed = 0
    for _ in range(n):
        z = rng.standard_normal(k) / np.sqrt(k - 1)
        figs = {}
        try:
            for r in RANGES:
                values = dict(nominal[r])
                for name in deviations[0][r]:
                    values[name] = nominal[r][name] + sum(z[j] * deviations[j][r][name] for j in range(k))
                figs[r] = model.figures(model.from_dict(values))
        except model.ModelError:
            continue
        if all((low is None or _figure(figs, nominal_figs, row) >= low) and
               (high is None or _figure(figs, nominal_figs, row) <= high) for row, low, high in rows):
            passed += 1
    return 100.0 * passed / n


def bench(directory, header, netlist, temp_c, vdd, limits=LIMITS):
    """Every figure of the model bench, as (name, value) pairs; writes model.json beside."""
    import json
    directory = Path(directory)
    header_text = Path(header).read_text()
    (directory / "probe.spice").write_text(probe_netlist(Path(netlist).read_text()))
    (directory / "header.spice").write_text(header_text)
    run_ngspice(directory, "blocks", deck("header.spice", "probe.spice"))
    runs, params, worst = corner_parameters(directory, temp_c)
    transistors = transistor_figures(runs)
    figs = {r: model.figures(model.from_dict(params[r])) for r in RANGES}
    parts = {r: {k: model.integrated(v) * 1e9 for k, v in model.noise_parts(model.from_dict(params[r])).items()}
             for r in RANGES}
    out = []
    errors = {r: figs[r]["zt15_dbohm"] - transistors[r]["zt15_dbohm"] for r in RANGES}
    out.append(("zt15_error_db", max(abs(e) for e in errors.values())))
    out += [(f"zt15_error_{r}_db", errors[r]) for r in RANGES]
    out += [(f"snr_min_{r}_db", figs[r]["snr_min_db"]) for r in RANGES]
    for r in RANGES:
        for name in ("zt15_dbohm", "f3db_mhz", "peak_db", "pm_deg", "in_narms"):
            out.append((f"model_{name.replace('_', f'_{r}_', 1)}", figs[r][name]))
        for name in ("zt15_dbohm", "f3db_mhz", "peak_db", "in_narms"):
            out.append((f"transistor_{name.replace('_', f'_{r}_', 1)}", transistors[r][name]))
    for r in RANGES:
        out += [(f"noise_{r}_{k}_narms", v) for k, v in parts[r].items()]
    p = params["hg"]
    out += [("gm_ms", p["gm"] * 1e3), ("ro_kohm", p["ro"] / 1e3), ("cin_pf", p["cin"] * 1e12),
            ("cg_pf", p["cg"] * 1e12), ("af", p["af"]), ("rof_ohm", p["rof"]),
            ("gd_ms", p["gd"] * 1e3), ("td_ns", p["td"] * 1e9), ("tp_ns", p["tp"] * 1e9),
            ("rf_hg_kohm", p["rf"] / 1e3), ("rf_lg_kohm", params["lg"]["rf"] / 1e3),
            ("cf_hg_ff", p["cf"] * 1e15), ("cf_lg_ff", params["lg"]["cf"] * 1e15),
            ("rswitch_ohm", params["lg"]["rswitch"]), ("fit_worst_pct", worst * 100)]
    record = {"params": {r: {k: (v.tolist() if k != "noise_gn" else {s: d.tolist() for s, d in v.items()})
                             if not isinstance(v, float) else v for k, v in params[r].items()} for r in RANGES},
              "model": figs, "transistors": transistors}
    if abs(vdd - YIELD_VDD) < 1e-6:
        deviations = mismatch_deviations(directory, header_text, temp_c, params)
        out.append(("yield_pct", model_yield(params, deviations, binding_rows(limits))))
        record["sigmas"] = {r: {n: float(np.std([d[r][n] for d in deviations], ddof=1))
                                for n in deviations[0][r]} for r in RANGES}
    record["figures"] = dict(out)
    (directory / "model.json").write_text(json.dumps(record, indent=1, default=float))
    return out


def main(argv=None):
    import argparse
    import os
    import sys
    parser = argparse.ArgumentParser(prog="python3 -m yeltia.blocks",
                                     description="the model bench: block runs, model, error, yield")
    parser.add_argument("--limits", default=LIMITS)
    args = parser.parse_args(argv)
    try:
        env = {k: os.environ.get(f"SIGNOFF_{k}") for k in ("DIR", "HEADER", "NETLIST", "TEMP", "VDD")}
        missing = [k for k, v in env.items() if not v]
        if missing:
            raise BlockError(f"SIGNOFF_{missing[0]} is not set")
        result = bench(env["DIR"], env["HEADER"], env["NETLIST"], float(env["TEMP"]), float(env["VDD"]),
                       args.limits)
    except (BlockError, MeasureError, model.ModelError, ValueError, np.linalg.LinAlgError) as e:
        print(f"model bench: error: {e}", file=sys.stderr)
        return 1
    for name, value in result:
        if not np.isfinite(value):
            print(f"model bench: error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
