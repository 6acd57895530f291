"""Bench measurements."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

F_MID = 15e6
F_REF = 1e6
BAND = (7.5e6, 22.5e6)
RANGES = ("hg", "lg")
MIN_ROWS = 4
MIN_POINTS_PER_PERIOD = 20
NOISE_PARTS_LISTED = 6


class MeasureError(ValueError):
    pass


# read ngspice tables (wrdata with wr_singlescale and wr_vecnames)

def read_table(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")
    try:
        text = path.read_bytes().decode("ascii")
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"{path}: unreadable: {e}") from None
    lines = [(n, line.split()) for n, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line has no line end (truncated file?)")
    (_, header), body = lines[0], lines[1:]
    if header[0] != names[0]:
        raise MeasureError(f"{path}: first column is {header[0]!r}, expected {names[0]!r}")
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name!r} in header {' '.join(header)!r}")
        if header.count(name) > 1:
            raise MeasureError(f"{path}: repeated column {name!r} (complex vector?)")
    rows = []
    for n, fields in body:
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {n}: {len(fields)} of {len(header)} fields (truncated?)")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            bad = next(x for x in fields if not _is_float(x))
            raise MeasureError(f"{path}: line {n}: not a number: {bad!r}") from None
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}: line {n}: non-finite value")
        rows.append(row)
    data = np.array(rows).reshape(-1, len(header))
    lineno = np.array([n for n, _ in body], dtype=int)
    # drop a breakpoint's repeated row; any other repeat is an error
    step = np.diff(data[:, 0])
    for i in np.flatnonzero(step <= 0):
        if step[i] < 0 or not np.array_equal(data[i], data[i + 1]):
            raise MeasureError(f"{path}: line {lineno[i + 1]}: {names[0]} not strictly increasing")
    data = data[np.r_[True, step > 0]]
    if len(data) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(data)} rows, need at least {MIN_ROWS}")
    return [data[:, header.index(name)] for name in names]


def read_parts(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")
    parts = {}
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] != "=" or not _is_float(fields[2]):
            raise MeasureError(f"{path}: line {n}: not 'name = number': {line.strip()!r}")
        value = float(fields[2])
        if not np.isfinite(value):
            raise MeasureError(f"{path}: line {n}: non-finite value")
        parts[fields[0]] = value
    if not parts:
        raise MeasureError(f"{path}: empty file")
    return parts


def _is_float(x):
    try:
        float(x)
        return True
    except ValueError:
        return False


# measure

def db(x):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(x)


def value_at(freq, values, f):
    if freq[0] <= 0:
        raise MeasureError("frequency must be positive for log interpolation")
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f:g} Hz outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(np.interp(np.log(f), np.log(freq), values))


def integrated_noise(freq, density, f_lo=BAND[0], f_hi=BAND[1]):
    if not freq[0] <= f_lo < f_hi <= freq[-1]:
        raise MeasureError(f"data {freq[0]:g} to {freq[-1]:g} Hz does not span {f_lo:g} to {f_hi:g} Hz")
    inside = (freq > f_lo) & (freq < f_hi)
    f = np.r_[f_lo, freq[inside], f_hi]
    psd = np.r_[value_at(freq, density, f_lo), density[inside], value_at(freq, density, f_hi)] ** 2
    # integrate the power density by trapezoids
    return float(np.sqrt(np.sum(np.diff(f) * (psd[1:] + psd[:-1]) / 2)))


# a device's own total, such as inoise_total.m.xdut.xgain.xm1.msky130_fd_pr__nfet_01v8_lvt
# or inoise_total_r.xdut.xfeedback.xri[3].rbody; its sub-parts (.id, _thermal) are skipped
PART = re.compile(r"inoise_total(?:\.m|_r)\.xdut\.x(\w+)\.x([a-z]+\d*)(?:\[\d+\])?\.(?:msky130\w+|rbody|rhead)")

# the same in the flat extracted cell, such as inoise_total.m.xdut.x12.msky130_fd_pr__nfet_01v8_lvt
# or inoise_total_r.xdut.x971.x0.rbody, grouped by the instance's model
FLAT_PART = re.compile(r"inoise_total(?:\.m|_r)\.xdut\.(x\d+)\.(?:x\d+\.)?(?:msky130\w+|rbody|rhead)")

# the feedback segments: by device in the schematic, by model in the extracted cell, where only
# the segments use 5.73 um poly
FEEDBACK_PARTS = ("feedback_ri", "feedback_ro", "res_high_po_5p73")


def instance_models(directory, cell="yeltia"):
    """Model of each instance of CELL, read from the run's deck and the files it includes beside it."""
    directory = Path(directory)
    deck = directory / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: missing file")
    lines = []
    for path in [deck] + [directory / Path(line.split()[1]).name
                          for line in deck.read_text(errors="replace").splitlines()
                          if line.lower().startswith(".include") and len(line.split()) > 1
                          and (directory / Path(line.split()[1]).name).is_file()]:
        for line in path.read_text(errors="replace").splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    models, inside = {}, False
    for line in lines:
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("x"):
            model = next((f for f in fields[1:] if f.startswith("sky130_fd_pr__")), None)
            if model:
                models[fields[0]] = model.removeprefix("sky130_fd_pr__")
    if not models:
        raise MeasureError(f"{deck}: no instance of {cell} in the run's netlist")
    return models


def noise_parts(parts, models=None):
    groups = {}
    flat = {}
    for name, value in parts.items():
        match = PART.fullmatch(name)
        if match:
            key = f"{match[1]}_{match[2]}"
            groups[key] = groups.get(key, 0.0) + value**2
        elif FLAT_PART.fullmatch(name):
            instance = FLAT_PART.fullmatch(name)[1]
            flat[instance] = flat.get(instance, 0.0) + value**2
    if not groups and flat:
        if models is None:
            raise MeasureError("the noise list names flat instances, and no netlist gives their models")
        table = models()
        for instance, power in flat.items():
            if instance not in table:
                raise MeasureError(f"instance {instance} of the noise list is not in the netlist")
            groups[table[instance]] = groups.get(table[instance], 0.0) + power
    if not groups:
        raise MeasureError("no noise part of the amplifier in the list")
    return {key: float(np.sqrt(power)) for key, power in groups.items()}


def f3db(freq, mag, f_ref=F_REF):
    m_ref = value_at(freq, mag, f_ref)
    above = freq > f_ref
    f = np.r_[f_ref, freq[above]]
    m = np.r_[m_ref, mag[above]]
    low = np.flatnonzero(m < m_ref / np.sqrt(2))
    if len(low) == 0:
        raise MeasureError(f"response never falls 3 dB below its {f_ref:g} Hz value")
    i = low[0]
    # interpolate the crossing in dB against log f
    y0, y1, target = db(m[i - 1]), db(m[i]), db(m_ref) - db(np.sqrt(2))
    x = np.log(f[i - 1]) + (target - y0) / (y1 - y0) * np.log(f[i] / f[i - 1])
    return float(np.exp(x))


def peaking_db(freq, mag, f_ref=F_REF):
    m_ref = value_at(freq, mag, f_ref)
    m_max = np.max(mag[freq >= f_ref], initial=m_ref)
    return float(db(m_max / m_ref))


def ztdev_db(sample_db, nominal_db):
    return abs(sample_db - nominal_db)


def _resample(time, signal, t):
    # cubic Hermite, slopes from second-order differences on the uneven grid
    i = np.clip(np.searchsorted(time, t, side="right") - 1, 0, len(time) - 2)
    h = time[i + 1] - time[i]
    s = (t - time[i]) / h
    slope = np.gradient(signal, time)
    return ((2 * s**3 - 3 * s**2 + 1) * signal[i] + (s**3 - 2 * s**2 + s) * h * slope[i]
            + (-2 * s**3 + 3 * s**2) * signal[i + 1] + (s**3 - s**2) * h * slope[i + 1])


def _window(time, f0, cycles):
    period = 1 / f0
    t_start = time[-1] - cycles * period
    if t_start < time[0] - 1e-6 * period:
        raise MeasureError(f"record of {time[-1] - time[0]:g} s is shorter than {cycles} periods of {f0:g} Hz")
    return max(t_start, time[0]), time[-1]


def thd_db(time, signal, f0, cycles, points_per_period=128):
    t_start, t_stop = _window(time, f0, cycles)
    inside = np.count_nonzero((time >= t_start) & (time <= t_stop))
    if inside < MIN_POINTS_PER_PERIOD * cycles:
        raise MeasureError(f"{inside} points in {cycles} periods, need {MIN_POINTS_PER_PERIOD} a period")
    n = cycles * points_per_period
    y = _resample(time, signal, t_start + np.arange(n) * (t_stop - t_start) / n)
    power = np.abs(np.fft.rfft(y - np.mean(y))) ** 2
    fund = power[cycles]
    harmonics = sum(power[k * cycles] for k in range(2, 11) if k * cycles < n / 2)
    if not 2 * np.sqrt(fund) / n > 1e-6 * np.max(np.abs(y)):
        raise MeasureError(f"no fundamental at {f0:g} Hz")
    return float(10 * np.log10(harmonics / fund))


def tone_amplitude(time, signal, f0, t_start, cycles, points_per_period=128):
    """Amplitude of the F0 component over CYCLES whole periods from T_START."""
    t_stop = t_start + cycles / f0
    if not time[0] <= t_start < t_stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s outside the record ({time[0]:g} to {time[-1]:g} s)")
    inside = np.count_nonzero((time >= t_start) & (time <= t_stop))
    if inside < MIN_POINTS_PER_PERIOD * cycles:
        raise MeasureError(f"{inside} points in {cycles} periods, need {MIN_POINTS_PER_PERIOD} a period")
    n = cycles * points_per_period
    t = t_start + np.arange(n) / (n * f0 / cycles)
    y = _resample(time, signal, t)

    # fit the tone together with a level and a slow drift, since a ramp has a share at every
    # harmonic of the window and would leak into the tone
    phase = 2 * np.pi * f0 * (t - t_start)
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(n), (t - t_start) * f0])
    cosine, sine = np.linalg.lstsq(basis, y, rcond=None)[0][:2]
    return float(np.hypot(cosine, sine))


def recovery_time(time, signal, t_end, tolerance, t_quiet):
    """Time after T_END until SIGNAL stays within TOLERANCE of its level over the T_QUIET before
    the overload; an output that has not recovered by the end of the record fails."""
    before = (time >= t_quiet[0]) & (time <= t_quiet[1])
    if np.count_nonzero(before) < MIN_ROWS:
        raise MeasureError(f"{np.count_nonzero(before)} points before the overload")
    if not time[0] <= t_end < time[-1]:
        raise MeasureError(f"overload end {t_end:g} s outside the record")
    level = float(np.mean(signal[before]))
    after = time >= t_end
    outside = np.flatnonzero(np.abs(signal[after] - level) > tolerance)
    if outside.size and outside[-1] == np.count_nonzero(after) - 1:
        raise MeasureError(f"the output is still {abs(signal[-1] - level):g} off its level at the end")
    return float(time[after][outside[-1] + 1] - t_end) if outside.size else 0.0


def amplitude_pp(time, signal, t_start, t_stop):
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s outside the record ({time[0]:g} to {time[-1]:g} s)")
    y = signal[(time >= t_start) & (time <= t_stop)]
    if len(y) < MIN_ROWS:
        raise MeasureError(f"{len(y)} points in window {t_start:g} to {t_stop:g} s")
    return float(np.max(y) - np.min(y))


# command line

def _ac(on, args):
    zt = {r: db(on(f"ac_{r}", value_at, F_MID)) for r in RANGES}
    nom = {r: db(on(f"ac_{r}_nom", value_at, F_MID)) for r in RANGES}
    return ([(f"zt15_{r}_dbohm", zt[r]) for r in RANGES]
            + [("step_db", zt["hg"] - zt["lg"])]
            + [(f"f3db_{r}_mhz", on(f"ac_{r}", f3db) / 1e6) for r in RANGES]
            + [(f"peak_{r}_db", on(f"ac_{r}", peaking_db)) for r in RANGES]
            + [(f"ztdev_{r}_db", ztdev_db(zt[r], nom[r])) for r in RANGES])


def _noise(on, args):
    parts = on("noise_parts_hg", noise_parts, lambda: instance_models(args.dir))
    poly = np.sqrt(sum(parts.get(key, 0.0) ** 2 for key in FEEDBACK_PARTS))
    largest = sorted(parts.items(), key=lambda item: -item[1])[:NOISE_PARTS_LISTED]
    return ([(f"in_{r}_narms", on(f"noise_{r}", integrated_noise) * 1e9) for r in RANGES]
            + [(f"in15_{r}_pa_rthz", on(f"noise_{r}", value_at, F_MID) * 1e12) for r in RANGES]
            + [("rfb_hg_narms", poly * 1e9)]
            + [(f"part_{key}_narms", value * 1e9) for key, value in largest])


def _thd(on, args):
    def vpp(time, vout):
        return amplitude_pp(time, vout, *_window(time, args.f0, args.cycles))
    return ([(f"thd_{r}_db", on(f"thd_{r}", thd_db, args.f0, args.cycles)) for r in RANGES]
            + [(f"vout_{r}_mvpp", on(f"thd_{r}", vpp) * 1e3) for r in RANGES])


# overload bench: ten cycles from 0.2 us, recovered within 1 percent of the 390 mVpp full scale
OVERLOAD_END = 0.2e-6 + 10 / F_MID
OVERLOAD_TOLERANCE = 3.9e-3
OVERLOAD_QUIET = (0.1e-6, 0.2e-6)


def _overload(on, args):
    return [(f"recovery_{r}_ns", on(f"overload_{r}", recovery_time, OVERLOAD_END, OVERLOAD_TOLERANCE,
                                    OVERLOAD_QUIET) * 1e9) for r in RANGES]


# neighbour bench: ten cycles from 0.1 us on one channel, the last eight analysed
BURST_START = 0.1e-6
BURST_SKIP = 2
BURST_ANALYSED = 8


def _neighbour(on, args):
    start = BURST_START + BURST_SKIP / args.f0
    stop = start + BURST_ANALYSED / args.f0

    def pickup(time, driven, silent, vss, vsso):
        return db(tone_amplitude(time, silent, args.f0, start, BURST_ANALYSED)
                  / tone_amplitude(time, driven, args.f0, start, BURST_ANALYSED))

    def swing(column):
        def pp(time, *columns):
            return amplitude_pp(time, columns[column], start, stop) * 1e6
        return pp

    figures = []
    for r in RANGES:
        figures += [(f"xtalk_{r}_db", on(f"neighbour_{r}_board", pickup)),
                    (f"xtalk_chip_{r}_db", on(f"neighbour_{r}_chip", pickup)),
                    (f"vss_{r}_uvpp", on(f"neighbour_{r}_board", swing(2))),
                    (f"vsso_{r}_uvpp", on(f"neighbour_{r}_board", swing(3)))]
    return figures


# tables and their columns, 'name = number' lists, figures
COMMANDS = {
    "ac": (("ac_hg", "ac_lg", "ac_hg_nom", "ac_lg_nom"), ("frequency", "zt"), (), _ac),
    "noise": (("noise_hg", "noise_lg"), ("frequency", "inoise_spectrum"), ("noise_parts_hg",), _noise),
    "thd": (("thd_hg", "thd_lg"), ("time", "vout"), (), _thd),
    "overload": (("overload_hg", "overload_lg"), ("time", "vout"), (), _overload),
    "neighbour": (tuple(f"neighbour_{r}_{place}" for r in RANGES for place in ("board", "chip")),
                  ("time", "driven", "silent", "vss_silent", "vsso_silent"), (), _neighbour),
}


def measure(command, directory, args):
    files, columns, lists, figures = COMMANDS[command]
    paths = {name: Path(directory) / f"{name}.txt" for name in files + lists}
    tables = {name: read_table(paths[name], columns) for name in files}
    tables.update({name: (read_parts(paths[name]),) for name in lists})

    def on(name, fn, *extra):
        try:
            return fn(*tables[name], *extra)
        except MeasureError as e:
            raise MeasureError(f"{paths[name]}: {e}") from None

    result = figures(on, args)
    for name, value in result:
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite ({value})")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yeltia.measure")
    parser.add_argument("command", choices=COMMANDS)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--f0", type=float, default=F_MID)
    parser.add_argument("--cycles", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise MeasureError("no --dir given and SIGNOFF_DIR not set")
        if not args.f0 > 0 or args.cycles < 1:
            raise MeasureError("--f0 and --cycles must be positive")
        result = measure(args.command, args.dir, args)
    except MeasureError as e:
        print(f"measure: error: {e}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
