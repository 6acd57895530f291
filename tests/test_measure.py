"""Bench measurement tests."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from yeltia.measure import (MeasureError, amplitude_pp, f3db, instance_models, integrated_noise,
                            noise_parts, peaking_db, read_parts, read_table, thd_db, tone_amplitude, value_at,
                            ztdev_db)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
F0 = 15e6
THD_2_3 = 10 * np.log10(1e-3 + 1e-4)  # 2nd at -30 dB, 3rd at -40 dB: -29.586 dB


# --- synthetic data

def sweep(per_decade=50, lo=1e5, hi=1e9):
    return np.logspace(np.log10(lo), np.log10(hi), int(round(per_decade * np.log10(hi / lo))) + 1)


def first_order(f, fp):
    return 1 / np.abs(1 + 1j * f / fp)


def second_order(f, f0, q):
    x = f / f0
    return 1 / np.abs(1 - x**2 + 1j * x / q)


def uneven_time(periods, per_period=100, f0=F0, seed=7):
    # smoothly varying step with jitter, like an ngspice transient
    rng = np.random.default_rng(seed)
    n = periods * per_period
    step = (1 + 0.5 * np.sin(np.arange(n) * 0.013)) * (1 + 0.3 * rng.uniform(-1, 1, n))
    t = np.r_[0, np.cumsum(step)]
    return t * periods / (f0 * t[-1])


def distorted(t, amp=1.0, f0=F0):
    w = 2 * np.pi * f0 * t
    return amp * (np.sin(w) + 10**-1.5 * np.sin(2 * w + 0.4) + 1e-2 * np.sin(3 * w + 1.1))


def write_table(path, names, *columns):
    rows = "".join("".join(f"{x: .8e} " for x in row) + "\n" for row in zip(*columns))
    path.write_text("".join(f" {n:<15}" for n in names) + "\n" + rows)


def db(x):
    return 20 * np.log10(x)


# --- noise

def test_noise_flat_density():
    f = sweep(20)
    assert integrated_noise(f, np.full_like(f, 3e-12)) == pytest.approx(3e-12 * np.sqrt(15e6), rel=1e-6)


def test_noise_density_rising_with_frequency():
    f = sweep(20)
    a = 2e-19
    exact = np.sqrt(a**2 * (22.5e6**3 - 7.5e6**3) / 3)
    assert integrated_noise(f, a * f) == pytest.approx(exact, rel=0.01)


def test_noise_custom_band():
    f = sweep(20)
    assert integrated_noise(f, np.full_like(f, 1e-12), 1e6, 5e6) == pytest.approx(2e-9, rel=1e-6)


@pytest.mark.parametrize("lo, hi", [(10e6, 1e9), (1e5, 20e6)])
def test_noise_band_not_covered_fails(lo, hi):
    f = sweep(20, lo, hi)
    with pytest.raises(MeasureError, match="does not span"):
        integrated_noise(f, np.full_like(f, 3e-12))


# --- interpolation, bandwidth, peaking, mismatch shift

def test_value_at_is_linear_in_log_frequency():
    f = np.array([1e6, 1e7, 1e8, 1e9])
    assert value_at(f, np.array([0.0, 1.0, 2.0, 3.0]), np.sqrt(1e7 * 1e8)) == pytest.approx(1.5)


@pytest.mark.parametrize("at", [5e5, 2e9])
def test_value_at_outside_data_fails(at):
    f = sweep(20, 1e6, 1e9)
    with pytest.raises(MeasureError, match="outside"):
        value_at(f, np.ones_like(f), at)


@pytest.mark.parametrize("per_decade", [20, 50])
def test_f3db_first_order_pole(per_decade):
    f = sweep(per_decade)
    assert f3db(f, 15.8e3 * first_order(f, 40e6)) == pytest.approx(40e6, rel=0.01)


def test_f3db_second_order_q1():
    f = sweep(50)
    x3 = np.sqrt((1 + np.sqrt(5)) / 2)  # |H|^2 = 1/2 for Q = 1
    assert f3db(f, second_order(f, 60e6, 1.0)) == pytest.approx(60e6 * x3, rel=0.01)


def test_f3db_never_falls_fails():
    f = sweep(50)
    with pytest.raises(MeasureError, match="never falls"):
        f3db(f, first_order(f, 5e9))


@pytest.mark.parametrize("q", [1.0, 2.0, 5.0])
def test_peaking_second_order(q):
    f = sweep(400)
    mag = second_order(f, 50e6, q)
    exact = db(q / np.sqrt(1 - 1 / (4 * q**2)) / second_order(1e6, 50e6, q))
    assert peaking_db(f, mag) == pytest.approx(exact, abs=0.05)


def test_peaking_first_order_is_zero():
    f = sweep(50)
    assert peaking_db(f, first_order(f, 40e6)) == 0.0


@pytest.mark.parametrize("heights", [(1.5, 3.0), (3.0, 1.5)])
def test_peaking_picks_larger_bump(heights):
    f = sweep(100)
    bumps = [h * np.exp(-(np.log(f / fc) / 0.1) ** 2) for h, fc in zip(heights, (10**6.7, 10**7.5))]
    mag = 1 + bumps[0] + bumps[1]
    assert peaking_db(f, mag) == pytest.approx(db(4.0), abs=0.01)


@pytest.mark.parametrize("shift", [-0.5, 0.5])
def test_ztdev_magnitude_of_shift(shift):
    dev = ztdev_db(84.0 + shift, 84.0)
    assert dev == pytest.approx(0.5)
    assert dev > 0.3  # fails a "max 0.3" row


# --- distortion and amplitude

def test_thd_known_harmonics_on_uneven_grid():
    t = uneven_time(20)
    assert np.ptp(np.diff(t)) > 0.5 * np.mean(np.diff(t))
    thd = thd_db(t, distorted(t), F0, 8)
    assert thd < 0
    assert thd == pytest.approx(THD_2_3, abs=0.05)


def test_thd_pure_sine():
    t = uneven_time(20)
    assert thd_db(t, 0.3 * np.sin(2 * np.pi * F0 * t) + 0.9, F0, 8) < -80


def test_thd_analyses_only_the_last_periods():
    t = uneven_time(20)
    settling = np.where(t < 10 / F0, 0.5 * np.sin(2 * np.pi * 2 * F0 * t), 0)
    assert thd_db(t, distorted(t) + settling, F0, 8) == pytest.approx(THD_2_3, abs=0.05)


def test_thd_short_record_fails():
    t = uneven_time(6)
    with pytest.raises(MeasureError, match="shorter than 8 periods"):
        thd_db(t, distorted(t), F0, 8)


def test_thd_without_fundamental_fails():
    t = uneven_time(20)
    with pytest.raises(MeasureError, match="no fundamental"):
        thd_db(t, np.full_like(t, 0.9), F0, 8)


def test_thd_coarse_record_fails():
    t = uneven_time(20, per_period=10)
    with pytest.raises(MeasureError, match="points in 8 periods"):
        thd_db(t, distorted(t), F0, 8)


def test_tone_amplitude_ignores_offset_harmonics_and_phase():
    t = uneven_time(12)
    w = 2 * np.pi * F0 * t
    y = 0.5 + 0.03 * np.cos(w + 0.3) + 0.01 * np.sin(2 * w) + 0.002 * np.sin(3 * w)
    assert tone_amplitude(t, y, F0, 2 / F0, 8) == pytest.approx(0.03, rel=1e-3)


def test_tone_amplitude_reads_only_its_window():
    t = uneven_time(12)
    y = np.where(t < 3.5 / F0, 1.0, 0.1) * np.sin(2 * np.pi * F0 * t)
    assert tone_amplitude(t, y, F0, 4 / F0, 8) == pytest.approx(0.1, rel=1e-3)
    assert tone_amplitude(t, y, F0, 0.0, 3) == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("start, cycles", [(-1e-9, 4), (6 / F0, 8)])
def test_tone_amplitude_outside_record_fails(start, cycles):
    t = uneven_time(12)
    with pytest.raises(MeasureError, match="outside"):
        tone_amplitude(t, np.sin(2 * np.pi * F0 * t), F0, start, cycles)


def test_tone_amplitude_coarse_record_fails():
    t = uneven_time(12, per_period=10)
    with pytest.raises(MeasureError, match="need 20 a period"):
        tone_amplitude(t, np.sin(2 * np.pi * F0 * t), F0, 0.0, 8)


def test_amplitude_pp_in_window():
    t = uneven_time(20)
    burst = np.where(t > 10 / F0, 0.2, 0.05) * np.sin(2 * np.pi * F0 * t)
    assert amplitude_pp(t, burst, 12 / F0, 20 / F0) == pytest.approx(0.4, rel=0.01)
    assert amplitude_pp(t, burst, 0, 8 / F0) == pytest.approx(0.1, rel=0.01)


@pytest.mark.parametrize("window", [(-1e-9, 1e-7), (1e-7, 1e-5), (1.01e-7, 1.0101e-7)])
def test_amplitude_pp_bad_window_fails(window):
    t = uneven_time(20)
    with pytest.raises(MeasureError):
        amplitude_pp(t, np.sin(2 * np.pi * F0 * t), *window)


# --- reader

def test_reader_drops_exact_repeated_time_point(tmp_path):
    t = np.array([0, 1, 2, 2, 3, 4]) * 1e-9
    write_table(tmp_path / "x.txt", ["time", "vout"], t, [0, 1, 2, 2, 3, 4])
    time, vout = read_table(tmp_path / "x.txt", ["time", "vout"])
    assert list(vout) == [0, 1, 2, 3, 4]


def test_reader_repeated_time_with_other_value_fails(tmp_path):
    t = np.array([0, 1, 2, 2, 3, 4]) * 1e-9
    write_table(tmp_path / "x.txt", ["time", "vout"], t, [0, 1, 2, 2.5, 3, 4])
    with pytest.raises(MeasureError, match="line 5: time not strictly increasing"):
        read_table(tmp_path / "x.txt", ["time", "vout"])


def test_reader_decreasing_scale_fails(tmp_path):
    write_table(tmp_path / "x.txt", ["frequency", "zt"], [1, 2, 4, 3, 5], [1, 1, 1, 1, 1])
    with pytest.raises(MeasureError, match="frequency not strictly increasing"):
        read_table(tmp_path / "x.txt", ["frequency", "zt"])


def test_reader_too_few_rows_fails(tmp_path):
    write_table(tmp_path / "x.txt", ["frequency", "zt"], [1, 2], [1, 1])
    with pytest.raises(MeasureError, match="2 rows"):
        read_table(tmp_path / "x.txt", ["frequency", "zt"])


def test_reader_picks_columns_by_name(tmp_path):
    write_table(tmp_path / "x.txt", ["frequency", "phase", "zt"], [1, 2, 3, 4], [9, 9, 9, 9], [5, 6, 7, 8])
    freq, zt = read_table(tmp_path / "x.txt", ["frequency", "zt"])
    assert list(zt) == [5, 6, 7, 8]


def test_reader_complex_vector_fails():
    with pytest.raises(MeasureError, match="repeated column"):
        read_table(CASES / "ac_complex.txt", ["frequency", "zt"])


# --- command line, end to end

def run(*args, env_dir=None):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    return subprocess.run([sys.executable, "-m", "yeltia.measure", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def figures(proc):
    assert proc.returncode == 0, proc.stderr
    assert proc.stderr == ""
    pairs = [line.split(" = ") for line in proc.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


R_HG, R_LG = 15.8e3, 7.9e3
NOM_SHIFT = {"hg": 0.5, "lg": -0.2}  # nominal above (hg) and below (lg) the sample, dB


def ac_files(d):
    f = sweep(50)
    zt = {"hg": R_HG * first_order(f, 40e6), "lg": R_LG * second_order(f, 60e6, 1.0)}
    for r in zt:
        write_table(d / f"ac_{r}.txt", ["frequency", "zt"], f, zt[r])
        write_table(d / f"ac_{r}_nom.txt", ["frequency", "zt"], f, zt[r] * 10 ** (NOM_SHIFT[r] / 20))


# integrated noise of each part as ngspice prints it: three feedback segments of 2 nA,
# the input device at 5 nA with its drain-current share, and the bench load
PARTS = """inoise_total = 7.0e-09
inoise_total.m.xdut.xgain.xm1.msky130_fd_pr__nfet_01v8_lvt = 5.0e-09
inoise_total.m.xdut.xgain.xm1.msky130_fd_pr__nfet_01v8_lvt.id = 4.9e-09
inoise_total.m.xdut.xgain.xm3.msky130_fd_pr__pfet_01v8 = 3.0e-09
inoise_total_r.xdut.xfeedback.xri[1].rbody = 2.0e-09
inoise_total_r.xdut.xfeedback.xri[1].rbody_thermal = 2.0e-09
inoise_total_r.xdut.xfeedback.xri[0].rbody = 2.0e-09
inoise_total_r.xdut.xfeedback.xro[0].rbody = 2.0e-09
inoise_total_r.xdut.xfeedback.xro[0].rhead = 0.0e+00
inoise_total_rload = 1.0e-11
"""


def noise_files(d):
    f = sweep(20)
    write_table(d / "noise_hg.txt", ["frequency", "inoise_spectrum"], f, np.full_like(f, 3e-12))
    write_table(d / "noise_lg.txt", ["frequency", "inoise_spectrum"], f, 2e-19 * f)
    (d / "noise_parts_hg.txt").write_text(PARTS)


def thd_files(d, f0=F0):
    t = uneven_time(24, f0=f0)
    t, i = np.r_[t, t[-40]], np.r_[np.arange(len(t)), len(t) - 40]  # a repeated breakpoint
    order = np.argsort(t, kind="stable")
    write_table(d / "thd_hg.txt", ["time", "vout"], t[order], distorted(t, 0.2, f0)[order])
    write_table(d / "thd_lg.txt", ["time", "vout"], t[order], 0.15 * np.sin(2 * np.pi * f0 * t)[order])


# two channels: a burst of ten cycles from 0.1 us on the driven one, a small copy on the silent
# one over a slow drift, and the silent one's vss and vsso swinging
PICKUP_DB = {("hg", "board"): -55.0, ("hg", "chip"): -70.0, ("lg", "board"): -48.0, ("lg", "chip"): -62.0}
VSS_UVPP, VSSO_UVPP = 40.0, 150.0


def neighbour_files(d, f0=F0):
    from yeltia.measure import BURST_START
    t = uneven_time(12, f0=f0)
    w = 2 * np.pi * f0 * (t - BURST_START)
    burst = (w >= 0) & (w <= 20 * np.pi)
    tone = np.where(burst, np.sin(w), 0.0)
    for (r, place), pickup in PICKUP_DB.items():
        silent = 0.56 + 2e-4 * t / t[-1] + 0.2 * 10 ** (pickup / 20) * np.where(burst, np.sin(w + 0.7), 0.0)
        vss = VSS_UVPP / 2e6 * np.sin(w + 1.0)
        vsso = VSSO_UVPP / 2e6 * np.sin(w + 2.0)
        write_table(d / f"neighbour_{r}_{place}.txt", ["time", "driven", "silent", "vss_silent", "vsso_silent"],
                    t, 0.56 + 0.2 * tone, silent, vss, vsso)


MAKE = {"ac": ac_files, "noise": noise_files, "thd": thd_files, "neighbour": neighbour_files}


def test_ac_command(tmp_path):
    ac_files(tmp_path)
    got = figures(run("ac", "--dir", tmp_path))
    zt_hg = db(R_HG * first_order(15e6, 40e6))
    zt_lg = db(R_LG * second_order(15e6, 60e6, 1.0))
    assert list(got) == ["zt15_hg_dbohm", "zt15_lg_dbohm", "step_db", "f3db_hg_mhz", "f3db_lg_mhz",
                         "peak_hg_db", "peak_lg_db", "ztdev_hg_db", "ztdev_lg_db"]
    assert got["zt15_hg_dbohm"] == pytest.approx(zt_hg, abs=0.01)
    assert got["zt15_lg_dbohm"] == pytest.approx(zt_lg, abs=0.01)
    assert got["step_db"] > 0
    assert got["step_db"] == pytest.approx(zt_hg - zt_lg, abs=0.01)
    assert got["f3db_hg_mhz"] == pytest.approx(40, rel=0.01)
    assert got["f3db_lg_mhz"] == pytest.approx(60 * np.sqrt((1 + np.sqrt(5)) / 2), rel=0.01)
    assert got["peak_hg_db"] == 0
    assert got["peak_lg_db"] == pytest.approx(db(np.sqrt(4 / 3) / second_order(1e6, 60e6, 1.0)), abs=0.05)
    assert got["ztdev_hg_db"] == pytest.approx(0.5, abs=1e-3)
    assert got["ztdev_lg_db"] == pytest.approx(0.2, abs=1e-3)


def test_ac_command_step_sign_follows_ranges(tmp_path):
    ac_files(tmp_path)
    for name in ("ac_hg", "ac_hg_nom"):
        (tmp_path / f"{name}.txt").rename(tmp_path / "swap.txt")
        (tmp_path / f"{name.replace('hg', 'lg')}.txt").rename(tmp_path / f"{name}.txt")
        (tmp_path / "swap.txt").rename(tmp_path / f"{name.replace('hg', 'lg')}.txt")
    assert figures(run("ac", "--dir", tmp_path))["step_db"] < -5


def test_noise_command(tmp_path):
    noise_files(tmp_path)
    got = figures(run("noise", "--dir", tmp_path))
    assert got["in_hg_narms"] == pytest.approx(3e-3 * np.sqrt(15e6), rel=1e-4)
    assert got["in_lg_narms"] == pytest.approx(2e-10 * np.sqrt((22.5e6**3 - 7.5e6**3) / 3), rel=0.01)


def test_noise_command_lists_parts(tmp_path):
    noise_files(tmp_path)
    got = figures(run("noise", "--dir", tmp_path))
    assert got["rfb_hg_narms"] == pytest.approx(np.sqrt(3) * 2.0, rel=1e-4)
    assert got["part_gain_m1_narms"] == pytest.approx(5.0, rel=1e-4)
    assert got["part_feedback_ri_narms"] == pytest.approx(np.sqrt(2) * 2.0, rel=1e-4)
    assert got["part_feedback_ro_narms"] == pytest.approx(2.0, rel=1e-4)
    parts = [name for name in got if name.startswith("part_")]
    assert parts == ["part_gain_m1_narms", "part_gain_m3_narms", "part_feedback_ri_narms",
                     "part_feedback_ro_narms"]


def test_noise_parts_group_by_block_and_device(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text(PARTS)
    parts = noise_parts(read_parts(path))
    assert set(parts) == {"gain_m1", "gain_m3", "feedback_ri", "feedback_ro"}
    assert parts["gain_m1"] == pytest.approx(5e-9)


# the same parts in a flat extracted cell: two 5.73 um segments (body and head), the input device
FLAT_PARTS = """inoise_total = 7.0e-09
inoise_total.m.xdut.x12.msky130_fd_pr__nfet_01v8_lvt = 5.0e-09
inoise_total.m.xdut.x12.msky130_fd_pr__nfet_01v8_lvt.id = 4.9e-09
inoise_total_r.xdut.x40.x0.rbody = 3.0e-09
inoise_total_r.xdut.x40.x0.rhead = 4.0e-09
inoise_total_r.xdut.x41.x0.rbody = 2.0e-09
inoise_total_r.xdut.x41.x0.rbody_thermal = 2.0e-09
inoise_total_r.xdut.x7.x0.rbody = 1.0e-09
inoise_total_rload = 1.0e-11
"""

FLAT_CELLS = """* The cells of bench noise
.subckt yeltia vdd vss in out fb gain
X12 vss in xgain_x vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29
+ as=1.45 ps=10.29 w=10 l=0.35
X40 net_1 net_2 vss sky130_fd_pr__res_high_po_5p73 l=5.29
X41 net_2 net_3 vss
+ sky130_fd_pr__res_high_po_5p73 l=5.29
X7 gn xgain_gz vss sky130_fd_pr__res_high_po_1p41 l=21
.ends
.subckt other a b
X40 a b sky130_fd_pr__res_high_po_0p35 l=1
.ends
"""


def flat_run(d):
    (d / "cells.spice").write_text(FLAT_CELLS)
    (d / "run.sp").write_text(f"* run\n.include {d / 'cells.spice'}\n.include /nowhere/models.spice\n.end\n")


def test_instance_models_reads_deck_and_include(tmp_path):
    flat_run(tmp_path)
    assert instance_models(tmp_path) == {"x12": "nfet_01v8_lvt", "x40": "res_high_po_5p73",
                                         "x41": "res_high_po_5p73", "x7": "res_high_po_1p41"}


def test_instance_models_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        instance_models(tmp_path)


def test_instance_models_without_cell_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.subckt other a b\nX1 a b sky130_fd_pr__res_high_po_0p35 l=1\n.ends\n")
    with pytest.raises(MeasureError, match="no instance of yeltia"):
        instance_models(tmp_path)


def test_noise_parts_flat_grouped_by_model(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text(FLAT_PARTS)
    flat_run(tmp_path)
    parts = noise_parts(read_parts(path), lambda: instance_models(tmp_path))
    assert set(parts) == {"nfet_01v8_lvt", "res_high_po_5p73", "res_high_po_1p41"}
    assert parts["nfet_01v8_lvt"] == pytest.approx(5e-9)
    assert parts["res_high_po_5p73"] == pytest.approx(np.sqrt(9 + 16 + 4) * 1e-9)


def test_noise_parts_flat_without_netlist_fails(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text(FLAT_PARTS)
    with pytest.raises(MeasureError, match="no netlist"):
        noise_parts(read_parts(path))


def test_noise_parts_flat_unknown_instance_fails(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text(FLAT_PARTS + "inoise_total_r.xdut.x99.x0.rbody = 1.0e-09\n")
    flat_run(tmp_path)
    with pytest.raises(MeasureError, match="instance x99"):
        noise_parts(read_parts(path), lambda: instance_models(tmp_path))


def test_noise_command_flat_cell(tmp_path):
    noise_files(tmp_path)
    (tmp_path / "noise_parts_hg.txt").write_text(FLAT_PARTS)
    flat_run(tmp_path)
    got = figures(run("noise", "--dir", tmp_path))
    assert got["rfb_hg_narms"] == pytest.approx(np.sqrt(29), rel=1e-4)
    assert got["part_nfet_01v8_lvt_narms"] == pytest.approx(5.0, rel=1e-4)


def test_noise_parts_without_amplifier_fail(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text("inoise_total = 7.0e-09\ninoise_total_rload = 1.0e-11\n")
    with pytest.raises(MeasureError, match="no noise part"):
        noise_parts(read_parts(path))


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("inoise_total 7.0e-09\n", "not 'name = number'"),
    ("inoise_total = 7.0e-09x\n", "not 'name = number'"),
    ("inoise_total = nan\n", "non-finite"),
])
def test_noise_parts_malformed_fail(tmp_path, text, message):
    path = tmp_path / "noise_parts_hg.txt"
    noise_files(tmp_path)
    path.write_text(text)
    fails(run("noise", "--dir", tmp_path), str(path), message)


def test_noise_parts_missing_fails(tmp_path):
    noise_files(tmp_path)
    path = tmp_path / "noise_parts_hg.txt"
    path.unlink()
    fails(run("noise", "--dir", tmp_path), str(path), "missing file")


def test_noise_command_reads_signoff_dir(tmp_path):
    noise_files(tmp_path)
    assert figures(run("noise", env_dir=tmp_path))["in_hg_narms"] == pytest.approx(11.619, rel=1e-3)


def test_thd_command(tmp_path):
    thd_files(tmp_path)
    got = figures(run("thd", "--dir", tmp_path))
    assert got["thd_hg_db"] == pytest.approx(THD_2_3, abs=0.05)
    assert got["thd_lg_db"] < -80
    assert got["vout_lg_mvpp"] == pytest.approx(300, rel=0.01)
    assert set(got) == {"thd_hg_db", "thd_lg_db", "vout_hg_mvpp", "vout_lg_mvpp"}


def test_neighbour_command(tmp_path):
    neighbour_files(tmp_path)
    got = figures(run("neighbour", "--dir", tmp_path))
    for r in ("hg", "lg"):
        assert got[f"xtalk_{r}_db"] == pytest.approx(PICKUP_DB[(r, "board")], abs=0.05)
        assert got[f"xtalk_chip_{r}_db"] == pytest.approx(PICKUP_DB[(r, "chip")], abs=0.05)
        assert got[f"vss_{r}_uvpp"] == pytest.approx(VSS_UVPP, rel=0.01)
        assert got[f"vsso_{r}_uvpp"] == pytest.approx(VSSO_UVPP, rel=0.01)


def test_thd_command_options(tmp_path):
    thd_files(tmp_path, f0=10e6)
    got = figures(run("thd", "--dir", tmp_path, "--f0", 10e6, "--cycles", 4))
    assert got["thd_hg_db"] == pytest.approx(THD_2_3, abs=0.05)


# --- command line, failures

def fails(proc, *words):
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert proc.stderr.startswith("measure: error:")
    for word in words:
        assert word in proc.stderr


def garble(text):
    lines = text.splitlines(keepends=True)
    lines[5] = " ".join(lines[5].split()[:-1] + ["1.0e-3x"]) + "\n"
    return "".join(lines)


def with_nan(text):
    lines = text.splitlines(keepends=True)
    lines[-3] = " ".join(lines[-3].split()[:-1] + ["nan"]) + "\n"
    return "".join(lines)


def drop_column(text):
    head, rest = text.split("\n", 1)
    return head.split()[0] + " other\n" + rest


def truncate(text):
    return text[: text.rstrip().rfind(" ")] + "\n"


FAULTS = {
    "empty": (lambda text: "", "empty file"),
    "truncated": (truncate, "fields (truncated?)"),
    "cut": (lambda text: text[:-7], "no line end"),
    "garbled": (garble, "'1.0e-3x'"),
    "no_column": (drop_column, "no column"),
    "nan": (with_nan, "non-finite"),
}
VICTIM = {"ac": "ac_lg_nom", "noise": "noise_lg", "thd": "thd_hg", "neighbour": "neighbour_lg_chip"}


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("command", MAKE)
def test_command_fails_on_malformed_file(tmp_path, command, fault):
    MAKE[command](tmp_path)
    path = tmp_path / f"{VICTIM[command]}.txt"
    change, message = FAULTS[fault]
    path.write_text(change(path.read_text()))
    fails(run(command, "--dir", tmp_path), str(path), message)


@pytest.mark.parametrize("command", MAKE)
def test_command_fails_on_missing_file(tmp_path, command):
    MAKE[command](tmp_path)
    path = tmp_path / f"{VICTIM[command]}.txt"
    path.unlink()
    fails(run(command, "--dir", tmp_path), str(path), "missing file")


@pytest.mark.parametrize("case, target, message", [
    ("ac_garbled", "ac_hg", "not a number: '1.53282515x'"),
    ("ac_complex", "ac_lg", "repeated column 'zt'"),
    ("noise_truncated", "noise_hg", "line 12: 1 of 2 fields"),
    ("thd_cut", "thd_lg", "no line end"),
])
def test_command_fails_on_committed_case(tmp_path, case, target, message):
    command = target.split("_")[0]
    MAKE[command](tmp_path)
    shutil.copy(CASES / f"{case}.txt", tmp_path / f"{target}.txt")
    fails(run(command, "--dir", tmp_path), f"{target}.txt", message)


def ac_narrow(d):
    ac_files(d)
    f = sweep(50, 1e5, 2e7)
    write_table(d / "ac_hg.txt", ["frequency", "zt"], f, first_order(f, 40e6))


def noise_narrow(d):
    noise_files(d)
    f = sweep(20, 1e6, 2e7)
    write_table(d / "noise_hg.txt", ["frequency", "inoise_spectrum"], f, np.full_like(f, 3e-12))


def thd_short(d):
    thd_files(d)
    t = uneven_time(5)
    write_table(d / "thd_lg.txt", ["time", "vout"], t, np.sin(2 * np.pi * F0 * t))


@pytest.mark.parametrize("command, make, target, message", [
    ("ac", ac_narrow, "ac_hg", "never falls"),
    ("noise", noise_narrow, "noise_hg", "does not span"),
    ("thd", thd_short, "thd_lg", "shorter than"),
])
def test_command_fails_when_not_measurable(tmp_path, command, make, target, message):
    make(tmp_path)
    fails(run(command, "--dir", tmp_path), f"{target}.txt", message)


def test_command_without_dir_fails():
    fails(run("ac"), "SIGNOFF_DIR")


# overload recovery: a level, a burst, then an exponential return

def overload_trace(tau=50e-9, level=0.56, kick=0.2):
    from yeltia.measure import OVERLOAD_END
    t = np.linspace(0, 2e-6, 20001)
    v = np.full_like(t, level)
    burst = (t >= 0.2e-6) & (t < OVERLOAD_END)
    v[burst] += 0.3 * np.sin(2 * np.pi * 15e6 * t[burst])
    after = t >= OVERLOAD_END
    v[after] += kick * np.exp(-(t[after] - OVERLOAD_END) / tau)
    return t, v


def test_recovery_of_an_exponential():
    from yeltia.measure import OVERLOAD_END, OVERLOAD_QUIET, recovery_time
    t, v = overload_trace()
    got = recovery_time(t, v, OVERLOAD_END, 3.9e-3, OVERLOAD_QUIET)
    assert got == pytest.approx(50e-9 * np.log(0.2 / 3.9e-3), rel=0.01)


def test_recovery_never_reached_fails():
    from yeltia.measure import OVERLOAD_END, OVERLOAD_QUIET, recovery_time
    t, v = overload_trace(tau=10e-6)
    with pytest.raises(MeasureError, match="still"):
        recovery_time(t, v, OVERLOAD_END, 3.9e-3, OVERLOAD_QUIET)


def test_overload_command(tmp_path):
    t, v = overload_trace()
    for r in ("hg", "lg"):
        (tmp_path / f"overload_{r}.txt").write_text(
            "time vout\n" + "".join(f"{a:.9e} {b:.9e}\n" for a, b in zip(t, v)))
    got = figures(run("overload", "--dir", tmp_path))
    assert got["recovery_hg_ns"] == pytest.approx(50 * np.log(0.2 / 3.9e-3), rel=0.01)


def test_overload_command_garbled_fails(tmp_path):
    (tmp_path / "overload_hg.txt").write_text("time vout\n0 0.5\n1e-9 x\n")
    (tmp_path / "overload_lg.txt").write_text("time vout\n")
    assert run("overload", "--dir", tmp_path).returncode != 0
