"""The model against loops with known closed forms, and its refusal of bad parameters."""

import math

import numpy as np
import pytest

from yeltia import model

FREQ = np.logspace(5, 9, 41)


def one_pole(**changes):
    """An amplifier with one pole at the gain node, an ideal follower and no coupling."""
    values = dict(gm=0.05, tx=0.0, ro=20e3, cg=2e-12, rz=1e3, cz=0.0, rv=1e3, cv=0.0,
                  af=1.0, rof=1e-9, cof=0.0, cgo=0.0, gd=0.0, td=0.0, tp=0.0, cgi=0.0, gin=0.0,
                  cin=26e-12, rf=15.6e3, cf=0.0, cfb=0.0, temp=300.0)
    values.update(changes)
    return model.from_dict(values)


def test_one_pole_loop_matches_its_closed_form():
    p = one_pole()
    s = 2j * np.pi * FREQ
    a = p.gm * p.ro / (1 + s * p.ro * p.cg)
    # in: (s Cin + 1/Rf) v_in - v_out / Rf = I, with v_out = -A v_in
    expected = -a * p.rf / (1 + a + s * p.cin * p.rf)
    assert np.allclose(model.transimpedance(p, FREQ), expected, rtol=1e-7)
    assert np.allclose(model.loop_gain(p, FREQ), a / (1 + s * p.cin * p.rf), rtol=1e-7)


def test_one_pole_phase_margin_matches_its_closed_form():
    p = one_pole()
    t0, w1, w2 = p.gm * p.ro, 1 / (p.ro * p.cg), 1 / (p.rf * p.cin)
    # |T(jw)| = 1 for T = T0 / ((1 + s/w1)(1 + s/w2)): a quadratic in w^2
    b = w1**2 + w2**2
    w = math.sqrt((-b + math.sqrt(b**2 + 4 * (t0**2 - 1) * w1**2 * w2**2)) / 2)
    expected = 180 - math.degrees(math.atan(w / w1) + math.atan(w / w2))
    assert model.phase_margin(p, np.logspace(5, 10, 20001)) == pytest.approx(expected, abs=0.05)


def test_feedback_network_sets_the_transimpedance_of_a_large_gain():
    p = one_pole(gm=1e3, cg=1e-18, cf=200e-15)
    s = 2j * np.pi * FREQ[FREQ < 1e8]
    expected = -p.rf / (1 + s * p.rf * p.cf)
    assert np.allclose(model.transimpedance(p, FREQ[FREQ < 1e8]), expected, rtol=1e-5)


def test_feedback_resistor_noise_of_a_large_gain_is_4kt_over_r():
    p = one_pole(gm=1e3, cg=1e-18)
    parts = model.noise_parts(p)
    assert set(parts) == {"feedback"}
    assert np.allclose(parts["feedback"], 4 * model.K_BOLTZMANN * p.temp / p.rf, rtol=1e-6)


def test_gain_node_noise_is_referred_through_the_input_admittance():
    # a current at the gain node is gm times a gate voltage, which needs v (Yin + 1/Rf) at the input
    p = one_pole(gm=1e3, cg=1e-18, noise_gn={"input_device": np.full(model.BAND_FREQ.size, 1e-18)})
    s = 2j * np.pi * model.BAND_FREQ
    expected = 1e-18 / p.gm**2 * np.abs(s * p.cin + 1 / p.rf) ** 2
    assert np.allclose(model.noise_parts(p)["input_device"], expected, rtol=1e-5)


def test_snr_of_the_minimum_echo():
    p = one_pole(gm=1e3, cg=1e-18)
    noise = math.sqrt(4 * model.K_BOLTZMANN * p.temp / p.rf * (model.BAND[1] - model.BAND[0]))
    assert model.snr_db(p) == pytest.approx(20 * math.log10(18.7e-9 / (2 * math.sqrt(2)) / noise), abs=1e-6)


def values_of(p):
    return {name: getattr(p, name) for name in ("gm", "tx", "ro", "cg", "rz", "cz", "rv", "cv", "af",
                                                "rof", "cof", "cgo", "gd", "td", "tp", "cgi", "gin", "cin",
                                                "rf", "cf", "cfb", "temp")}


def test_a_missing_value_fails():
    values = values_of(one_pole())
    del values["cin"]
    with pytest.raises(model.ModelError, match="cin is missing"):
        model.from_dict(values)


def test_a_value_of_none_fails():
    values = values_of(one_pole())
    values["gm"] = None
    with pytest.raises(model.ModelError, match="gm has no value"):
        model.from_dict(values)


def test_a_negative_capacitance_fails():
    values = values_of(one_pole())
    values["cg"] = -1e-12
    with pytest.raises(model.ModelError, match="cg is negative"):
        model.from_dict(values)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_a_non_finite_number_fails(bad):
    values = values_of(one_pole())
    values["ro"] = bad
    with pytest.raises(model.ModelError, match="ro is not a finite number"):
        model.from_dict(values)


def test_an_unknown_name_fails():
    values = values_of(one_pole())
    values["gain"] = 1.0
    with pytest.raises(model.ModelError, match="unknown parameter gain"):
        model.from_dict(values)


def test_a_noise_density_of_the_wrong_length_fails():
    with pytest.raises(model.ModelError, match="has 3 points"):
        one_pole(noise_gn={"load": [1e-24] * 3})


def test_a_negative_noise_density_fails():
    with pytest.raises(model.ModelError, match="negative or not finite"):
        one_pole(noise_gn={"load": np.full(model.BAND_FREQ.size, -1e-24)})
