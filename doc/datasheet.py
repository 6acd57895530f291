"""The datasheet's generated parts: the table of characteristics, the plots and the THD sweep.

    python3 doc/datasheet.py thd-sweep   THD against the echo's amplitude at three corners, by
                                         signoff sim on the extracted cell; writes doc/thd_sweep.csv
    python3 doc/datasheet.py tables      the characteristics over the five corners, from the last
                                         signoff run of signoff/yeltia.toml; writes
                                         doc/characteristics.rst
    python3 doc/datasheet.py plots       doc/plots/*.png from the same run and the sweep

Run from the project's root, after `make signoff` (or `signoff run signoff/yeltia.toml`). Every
file written says that it is generated, by what, and from which run. A figure that a run did not
print is written as missing, never as a number.
"""

import csv
import hashlib
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from yeltia import model  # noqa: E402
from yeltia.measure import read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/yeltia.toml"
RUN_DIR = ROOT / "build/signoff/yeltia"
SWEEP_DIR = ROOT / "build/signoff/yeltia.sim.thd/spec/thd"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SWEEP_CORNERS = ("tt", "ss_cold", "ff_hot")
SWEEP_SCALES = (0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0)
FULL_SCALE_UAPP = {"hg": 25.0, "lg": 50.0}
ECHO_MIN_APP = model.ECHO_MIN_APP
# a measure of a least or greatest value also prints where it fell, as at= time
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s+at=\s*\S+)?\s*$")


class DatasheetError(RuntimeError):
    pass


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def commit():
    """The last commit that changed the product, outside the documents: the commit of a run made
    since. The tree must be clean for a figure to name it."""
    if git("status", "--porcelain", "--untracked-files=no", "--", ".", *DOCUMENTS):
        raise DatasheetError("the tree has changes that are not committed: a run of it names no commit")
    return git("log", "-1", "--format=%h", "--", ".", *DOCUMENTS)


DOCUMENTS = (":(exclude)doc", ":(exclude)README.md", ":(exclude)signoff/pending")


def run_matches_tree():
    """The last run's inputs are the files of this tree."""
    report = RUN_DIR / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report} is missing: run `signoff run {CONFIG}` first")
    data = json.loads(report.read_text())
    if data.get("verdict") not in ("PASS", "OPEN"):
        raise DatasheetError(f"the last run's verdict is {data.get('verdict')}")
    for path, digest in data.get("inputs", {}).items():
        file = ROOT / path
        if not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"{path} has changed since the last run")
    return data["verdict"]


def printed(folder):
    """Every 'name = number' that a run printed, from its logs."""
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    figures[match[1]] = float(match[2])
    return figures


def corner_figures(bench, figure, at=""):
    """FIGURE of BENCH at each corner that printed it: {corner: value}."""
    values = {}
    for corner in CORNERS:
        folder = RUN_DIR / "spec" / bench / f"{corner}{at}"
        value = printed(folder).get(figure) if folder.is_dir() else None
        if value is not None:
            values[corner] = value
    return values


def worst_sample(row):
    """The largest value of a mismatch row over its samples, from the run's values.csv."""
    path = RUN_DIR / "spec/values.csv"
    values = [float(r["value"]) for r in csv.DictReader(path.open()) if r["row"] == row and "sample" in r["where"]]
    if not values:
        raise DatasheetError(f"{path}: no samples of row {row}")
    return max(values), len(values)


# the table: label, condition, bench, figure, unit, source, digits
ROWS = [
    ("Transimpedance at 15 MHz", "high gain", "ac", "zt15_hg_dbohm", "dBohm", "extracted", 2),
    ("Transimpedance at 15 MHz", "low gain", "ac", "zt15_lg_dbohm", "dBohm", "extracted", 2),
    ("Gain step", "high less low", "ac", "step_db", "dB", "extracted", 2),
    ("Upper -3 dB frequency", "high gain", "ac", "f3db_hg_mhz", "MHz", "extracted", 1),
    ("Upper -3 dB frequency", "low gain", "ac", "f3db_lg_mhz", "MHz", "extracted", 1),
    ("Peaking", "high gain", "ac", "peak_hg_db", "dB", "extracted", 2),
    ("Peaking", "low gain", "ac", "peak_lg_db", "dB", "extracted", 2),
    ("Phase margin", "high gain, Tian's probe", "loop", "pm_hg_deg", "deg", "extracted", 1),
    ("Phase margin", "low gain, Tian's probe", "loop", "pm_lg_deg", "deg", "extracted", 1),
    ("Input noise, 7.5 to 22.5 MHz", "high gain", "noise", "in_hg_narms", "nArms", "extracted", 2),
    ("Input noise, 7.5 to 22.5 MHz", "low gain", "noise", "in_lg_narms", "nArms", "extracted", 2),
    ("Input noise density at 15 MHz", "high gain", "noise", "in15_hg_pa_rthz", "pA/rtHz", "extracted", 3),
    ("Input noise density at 15 MHz", "low gain", "noise", "in15_lg_pa_rthz", "pA/rtHz", "extracted", 3),
    ("Feedback resistors' noise", "high gain", "noise", "rfb_hg_narms", "nArms", "extracted", 2),
    ("THD at full scale, 15 MHz", "25 uApp, high gain", "thd", "thd_hg_db", "dB", "extracted", 1),
    ("THD at full scale, 15 MHz", "50 uApp, low gain", "thd", "thd_lg_db", "dB", "extracted", 1),
    ("Least follower current over a full-scale cycle", "25 uApp, high gain", "thd", "ifollow_min_hg_ma", "mA",
     "extracted", 2),
    ("Least sink current over a full-scale cycle", "25 uApp, high gain", "thd", "isink_min_hg_ma", "mA",
     "extracted", 2),
    ("Output swing in the echo burst", "25 uApp, high gain", "function", "vout_hg_mvpp", "mVpp", "extracted", 0),
    ("Output swing in the echo burst", "50 uApp, low gain", "function", "vout_lg_mvpp", "mVpp", "extracted", 0),
    ("Output DC level", "either range", "op", "vout_hg_v", "V", "extracted", 3),
    ("Supply current", "high gain", "op", "idd_hg_ma", "mA", "extracted", 2),
    ("Supply current", "low gain", "op", "idd_lg_ma", "mA", "extracted", 2),
    ("Power, idle, from the transient", "high gain", "function", "power_hg_mw", "mW", "extracted", 2),
    ("Power, idle, from the transient", "low gain", "function", "power_lg_mw", "mW", "extracted", 2),
    ("Ripple on vdd to output at 15 MHz", "high gain", "psrr", "psr_vdd_hg_db", "dB", "extracted", 1),
    ("Ripple on vdd to output at 15 MHz", "low gain", "psrr", "psr_vdd_lg_db", "dB", "extracted", 1),
    ("Ripple on vddo to output at 15 MHz", "high gain", "psrr", "psr_vddo_hg_db", "dB", "extracted", 1),
    ("Ripple on vddo to output at 15 MHz", "low gain", "psrr", "psr_vddo_lg_db", "dB", "extracted", 1),
    ("Ripple on vsso to output at 15 MHz", "high gain", "psrr", "psr_vsso_hg_db", "dB", "extracted", 1),
    ("Ripple on vsso to output at 15 MHz", "low gain", "psrr", "psr_vsso_lg_db", "dB", "extracted", 1),
    ("Pickup from a neighbour on one feed", "high gain, transducers on the board's ground", "neighbour",
     "xtalk_hg_db", "dB", "extracted", 1),
    ("Pickup from a neighbour on one feed", "low gain, transducers on the board's ground", "neighbour",
     "xtalk_lg_db", "dB", "extracted", 1),
    ("Pickup from a neighbour on one feed", "high gain, transducers on the chip's vss", "neighbour",
     "xtalk_chip_hg_db", "dB", "extracted", 1),
    ("Pickup from a neighbour on one feed", "low gain, transducers on the chip's vss", "neighbour",
     "xtalk_chip_lg_db", "dB", "extracted", 1),
    ("Silent channel's vss in the neighbour's burst", "high gain", "neighbour", "vss_hg_uvpp", "uVpp",
     "extracted", 0),
    ("Silent channel's vsso in the neighbour's burst", "high gain", "neighbour", "vsso_hg_uvpp", "uVpp",
     "extracted", 0),
    ("THD through the rails and supply feeds, 15 MHz", "25 uApp, high gain", "rails", "thd_hg_db", "dB",
     "extracted", 1),
    ("THD through the rails and supply feeds, 15 MHz", "50 uApp, low gain", "rails", "thd_lg_db", "dB",
     "extracted", 1),
    ("Supply ripple at 15 MHz, referred to the input", "high gain", "psrr", "psr_in_hg_na_per_mv",
     "nA/mV", "extracted", 2),
    ("Supply ripple at 15 MHz, referred to the input", "low gain", "psrr", "psr_in_lg_na_per_mv",
     "nA/mV", "extracted", 2),
    ("Recovery from 4 x full scale, to 1 % of full scale", "high gain, 100 uApp, 10 cycles", "overload",
     "recovery_hg_ns", "ns", "extracted", 0),
    ("Recovery from 4 x full scale, to 1 % of full scale", "low gain, 200 uApp, 10 cycles", "overload",
     "recovery_lg_ns", "ns", "extracted", 0),
    ("Start-up time after the supply ramp, supply current within 2 %", "supply ramp of 0.1 us", "startup@_tramp_1e-07",
     "settle_us", "us", "extracted", 2),
    ("Start-up time after the supply ramp, supply current within 2 %", "supply ramp of 100 us", "startup@_tramp_0.0001",
     "settle_us", "us", "extracted", 2),
    ("Capacitance across the output-side unit", "15 MHz, low gain", "fbnet", "cf_lg_ff", "fF", "schematic", 0),
    ("Range switch on-resistance", "low gain", "fbnet", "ron_ohm", "ohm", "schematic", 1),
    ("Transimpedance at 15 MHz", "high gain", "model", "model_zt15_hg_dbohm", "dBohm", "model", 2),
    ("Transimpedance at 15 MHz", "low gain", "model", "model_zt15_lg_dbohm", "dBohm", "model", 2),
    ("Model error at 15 MHz, against the transistors", "high gain", "model", "zt15_error_hg_db", "dB",
     "model", 3),
    ("Model error at 15 MHz, against the transistors", "low gain", "model", "zt15_error_lg_db", "dB",
     "model", 3),
    ("Upper -3 dB frequency", "high gain", "model", "model_f3db_hg_mhz", "MHz", "model", 1),
    ("Upper -3 dB frequency", "low gain", "model", "model_f3db_lg_mhz", "MHz", "model", 1),
    ("Peaking", "high gain", "model", "model_peak_hg_db", "dB", "model", 2),
    ("Peaking", "low gain", "model", "model_peak_lg_db", "dB", "model", 2),
    ("Phase margin", "high gain", "model", "model_pm_hg_deg", "deg", "model", 1),
    ("Phase margin", "low gain", "model", "model_pm_lg_deg", "deg", "model", 1),
    ("Input noise, 7.5 to 22.5 MHz", "high gain", "model", "model_in_hg_narms", "nArms", "model", 2),
    ("Input noise, 7.5 to 22.5 MHz", "low gain", "model", "model_in_lg_narms", "nArms", "model", 2),
    ("SNR at the 18.7 nApp minimum echo", "high gain", "model", "snr_min_hg_db", "dB", "model", 1),
    ("SNR at the 18.7 nApp minimum echo", "low gain", "model", "snr_min_lg_db", "dB", "model", 1),
    ("Yield of 1000 samples at 1.62 V", "every binding row the model computes", "model", "yield_pct", "%",
     "model", 1),
]


def fmt(value, digits):
    return "missing" if value is None else f"{value:.{digits}f}"


def table_rows():
    rows = []
    for label, condition, bench, figure, unit, source, digits in ROWS:
        bench, _, at = bench.partition("@")
        values = corner_figures(bench, figure, at)
        if not values:
            raise DatasheetError(f"{bench}.{figure} was printed at no corner of the run")
        corners = "" if len(values) == len(CORNERS) else f" ({', '.join(values)})"
        typical = fmt(values["tt"], digits) if "tt" in values else ""
        rows.append([label, condition + corners, fmt(min(values.values()), digits), typical,
                     fmt(max(values.values()), digits), unit, source])
    # derived from the noise bench: the SNR of the minimum echo against the integrated noise
    for r, name in (("hg", "high gain"), ("lg", "low gain")):
        noise = corner_figures("noise", f"in_{r}_narms")
        snr = {c: 20 * np.log10(ECHO_MIN_APP / (2 * np.sqrt(2)) / (v * 1e-9)) for c, v in noise.items()}
        rows.append(["SNR at the 18.7 nApp minimum echo", name, fmt(min(snr.values()), 1),
                     fmt(snr.get("tt"), 1), fmt(max(snr.values()), 1), "dB", "extracted"])
    for row, label in (("mc_zt_hg", "high gain"), ("mc_zt_lg", "low gain")):
        worst, n = worst_sample(row)
        rows.append([f"Mismatch shift of the 15 MHz transimpedance, worst of {n}", f"{label}, ss_cold and ss_hot",
                     "", "", fmt(worst, 3), "dB", "extracted"])
    for row, label in (("mc_thd_hg", "high gain"), ("mc_thd_lg", "low gain")):
        worst, n = worst_sample(row)
        rows.append([f"THD under mismatch, worst of {n}", f"{label}, ss_cold and ss_hot", "", "",
                     fmt(worst, 1), "dB", "extracted"])
    return rows


def write_list_table(name, intro, header, rows, widths=None):
    """doc/NAME: a generated note, INTRO, and a list-table of HEADER and ROWS."""
    lines = [".. Generated by doc/datasheet.py tables; do not edit. Run it again after a new run.", ""]
    lines += intro + ["", ".. list-table::", "   :header-rows: 1"]
    lines += ([f"   :widths: {widths}"] if widths else []) + [""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    (ROOT / "doc" / name).write_text("\n".join(lines) + "\n")
    print(f"wrote doc/{name}")


def write_tables(run_name):
    write_list_table("characteristics.rst", [
        f"Every figure comes from the run {run_name}. Min and max are over the five corners",
        "(tt; ss at 1.62 V, 0 and 85 C; ff at 1.98 V, 0 and 85 C) unless the conditions name fewer,",
        "and typ is tt at 1.8 V and 27 C. Source says whether a figure comes from the extracted layout,",
        "the schematic (the feedback network alone, which is not drawn on its own) or the model.",
    ], ["Characteristic", "Conditions", "Min", "Typ", "Max", "Unit", "Source"], table_rows(),
        "34 26 8 8 8 8 10")
    write_model_table(run_name)


def write_model_table(run_name):
    """The model beside the transistors at each corner, both ranges."""
    names = [("zt15", "dbohm", 2), ("f3db", "mhz", 1), ("in", "narms", 2)]
    header = ["Corner", "Range", "zt15 dBohm, model / transistors", "f3db MHz, model / transistors",
              "in nArms, model / transistors", "PM deg, model", "Error dB"]
    rows = []
    for corner in CORNERS:
        figures = printed(RUN_DIR / "spec/model" / corner)
        for r in ("hg", "lg"):
            pairs = [f"{fmt(figures.get(f'model_{n}_{r}_{u}'), d)} / {fmt(figures.get(f'transistor_{n}_{r}_{u}'), d)}"
                     for n, u, d in names]
            rows.append([corner, r] + pairs + [fmt(figures.get(f"model_pm_{r}_deg"), 1),
                                               fmt(figures.get(f"zt15_error_{r}_db"), 3)])
    write_list_table("model_corners.rst", [
        f"From the model bench of the run {run_name}: the model built from the block runs of the",
        "extracted cell at each corner, beside the closed-loop transistors of the same netlist. The",
        "transistors' phase margin is the loop bench's, in the table of characteristics.",
    ], header, rows)


# the THD sweep

def thd_sweep():
    name = f"make thd-sweep at {commit()}"
    scales = ",".join(f"{s:g}" for s in SWEEP_SCALES)
    results = []
    for corner in SWEEP_CORNERS:
        done = subprocess.run(["signoff", "sim", CONFIG, "thd", "--corner", corner, "--samples", "0",
                               "--at", f"scale={scales}"], cwd=ROOT, capture_output=True, text=True)
        for scale in SWEEP_SCALES:
            folder = SWEEP_DIR / f"{corner}_scale_{float(scale)!r}"
            figures = printed(folder) if folder.is_dir() else {}
            for r in ("hg", "lg"):
                value = figures.get(f"thd_{r}_db")
                note = "" if value is not None else f"no figure: signoff sim exit {done.returncode}, see {folder}"
                results.append([corner, r, f"{scale * FULL_SCALE_UAPP[r]:g}",
                                "" if value is None else f"{value:.2f}", note])
    with (ROOT / "doc/thd_sweep.csv").open("w", newline="") as f:
        f.write(f"# Generated by doc/datasheet.py thd-sweep ({name}): THD of the extracted cell at 15 MHz,\n")
        f.write("# thd bench with its amplitude scaled; a run that printed no figure is listed with its note\n")
        writer = csv.writer(f)
        writer.writerow(["corner", "range", "echo_uapp", "thd_db", "note"])
        writer.writerows(results)
    print("wrote doc/thd_sweep.csv")
    missing = [r for r in results if r[4]]
    if missing:
        raise DatasheetError(f"{len(missing)} sweep points printed no THD; they are listed in doc/thd_sweep.csv")


# plots

def plots(run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    out = ROOT / "doc/plots"
    out.mkdir(exist_ok=True)
    note = f"generated by doc/datasheet.py from {run_name}"
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}

    def save(fig, name, source=note):
        fig.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="0.4")
        fig.tight_layout(rect=(0, 0.03, 1, 1))
        fig.savefig(out / name, dpi=90)
        plt.close(fig)
        print(f"wrote doc/plots/{name}")

    def params(corner, r):
        data = json.loads((RUN_DIR / "spec/model" / corner / "model.json").read_text())
        values = dict(data["params"][r])
        values["noise_gn"] = {k: np.array(v) for k, v in values["noise_gn"].items()}
        return model.from_dict(values)

    # transimpedance against frequency
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner, style in styles.items():
        for r, color in (("hg", "C0"), ("lg", "C1")):
            freq, zt = read_table(RUN_DIR / "spec/ac" / corner / f"ac_{r}_nom.txt", ["frequency", "zt"])
            ax.semilogx(freq, 20 * np.log10(zt), style, color=color, label=f"{r}, {corner}")
    p = params("tt", "hg")
    ax.semilogx(model.FREQ, 20 * np.log10(np.abs(model.transimpedance(p, model.FREQ))), "k", lw=0.7,
                label="hg, tt, model")
    ax.set(xlim=(1e5, 1e9), ylim=(40, 90), xlabel="frequency (Hz)", ylabel="transimpedance (dBohm)",
           title="Transimpedance, extracted layout")
    ax.axvspan(*model.BAND, color="0.92")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    save(fig, "transimpedance.png")

    # input noise density
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for r, color in (("hg", "C0"), ("lg", "C1")):
        freq, density = read_table(RUN_DIR / "spec/noise/tt" / f"noise_{r}.txt", ["frequency", "inoise_spectrum"])
        ax.loglog(freq, density * 1e12, color=color, label=f"{r}, transistors")
        parts = model.noise_parts(params("tt", r))
        ax.loglog(model.BAND_FREQ, np.sqrt(sum(parts.values())) * 1e12, "--", color=color, label=f"{r}, model")
    ax.axvspan(*model.BAND, color="0.92")
    ax.set(xlabel="frequency (Hz)", ylabel="input noise (pA/rtHz)", title="Input noise density at tt")
    ax.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    save(fig, "noise.png")

    # THD against amplitude, from the sweep's record
    path = ROOT / "doc/thd_sweep.csv"
    rows = [r for r in csv.reader(line for line in path.open() if not line.startswith("#"))][1:]
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner, style in styles.items():
        for r, color in (("hg", "C0"), ("lg", "C1")):
            points = [(float(a), float(t)) for c, g, a, t, _ in rows if c == corner and g == r and t]
            if points:
                ax.plot(*zip(*points), style, marker="o", ms=3, color=color, label=f"{r}, {corner}")
    ax.axhline(-30, color="k", lw=0.7)
    ax.set(xlabel="echo (uApp)", ylabel="THD (dB)", title="THD at 15 MHz against amplitude, extracted layout")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    sweep = next(line for line in path.open() if line.startswith("# Generated"))
    note_sweep = re.search(r"\((.*?)\)", sweep)[1]
    save(fig, "thd.png", f"generated by doc/datasheet.py from doc/thd_sweep.csv ({note_sweep})")

    # start-up
    time, vdd, icore = read_table(RUN_DIR / "spec/startup/tt_tramp_1e-07/startup.txt",
                                  ["time", "vsupply", "icore_ma"])
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.plot(time * 1e6, icore, "C0", label="supply current less the bench capacitor's (mA)")
    ax.plot(time * 1e6, vdd, "C1", label="supply (V)")
    ax.set(xlabel="time (us)", xlim=(0, 10), title="Start-up at tt, supply ramp of 0.1 us, extracted layout")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    save(fig, "startup.png")


def main(argv):
    if not argv or any(a not in ("thd-sweep", "tables", "plots") for a in argv):
        print(__doc__)
        return 2
    try:
        if "thd-sweep" in argv:
            thd_sweep()
        if "tables" in argv or "plots" in argv:
            verdict = run_matches_tree()
            run_name = f"signoff run {CONFIG} at {commit()} (SIGNOFF {verdict})"
            if "tables" in argv:
                write_tables(run_name)
            if "plots" in argv:
                plots(run_name)
    except (DatasheetError, OSError, KeyError, ValueError, subprocess.CalledProcessError) as e:
        print(f"datasheet: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
