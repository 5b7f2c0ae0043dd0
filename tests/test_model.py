# ----------------------------------------------------------------------
# test_model.py  behavioural model on known laws and networks
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from hamvari import model, response, trim

DBN = 20 / math.log(10)


# ----------------------------------------------------------------------
# Known parts
# ----------------------------------------------------------------------

def core_results(alpha=1.7, division_db=-0.45, bow=0.0, vcm_slope_db=0.0):
    """A swept core with ln M = 2 alpha VC (1 + bow VC), whose gain moves
    by vcm_slope_db per volt of VCM."""
    vc = np.round(np.arange(-0.40, 0.4001, 0.02), 3)
    gain = division_db + DBN * 2 * alpha * vc * (1 + bow * vc)
    step = 0.01
    return {"sweep_vc": list(vc), "sweep_db": list(gain), "sweep_vcm": 0.63,
            "sweep_vcm_step": step, "sweep_lower_db": list(gain - vcm_slope_db * step)}


def dac_results(iur=0.015, ts_gain=0.025, vc16=0.012, vc16_per_ts=0.0004,
                vc_per_tc=0.006, vcm16=0.64, vcm_per_v=0.02, vcm_per_v2=-0.09,
                vcm_per_tc=-0.0004):
    truth = model.Dac(iur, ts_gain, vc16, vc16_per_ts, vc_per_tc, vcm16, vcm_per_v,
                      vcm_per_v2, vcm_per_tc)
    results = {}
    for code, ts, tc in model.DAC_POINTS:
        key = model.dac_key(code, ts, tc)
        results[key] = truth.vc(code, ts, tc)
        results["vcm" + key[2:]] = truth.vcm(code, ts, tc)
    return truth, results


# ----------------------------------------------------------------------
# Gain law
# ----------------------------------------------------------------------

def test_core_recovers_a_known_exponential_law():
    core = model.Core.fit(core_results(alpha=1.7, division_db=-0.45))

    assert core.division_db == pytest.approx(-0.45, abs=1e-12)
    assert core.alpha(0.123) == pytest.approx(1.7, rel=1e-9)
    assert core.alpha(-0.3) == pytest.approx(1.7, rel=1e-9)
    # exp(2 alpha VC): 0.1 V is 2 x 1.7 x 0.1 nepers, 2.953 dB
    assert core.gain_db(0.1) == pytest.approx(-0.45 + 2.9532, abs=1e-4)
    assert core.gain_db(-0.1) == pytest.approx(-0.45 - 2.9532, abs=1e-4)


def test_core_carries_the_bow_and_the_common_mode():
    core = model.Core.fit(core_results(alpha=1.7, bow=-0.5, vcm_slope_db=-8.0))

    # alpha(VC) = 1.7 (1 - 0.5 VC) at the sweep points
    assert core.alpha(0.2) == pytest.approx(1.7 * 0.9, rel=1e-9)
    assert core.alpha(-0.2) == pytest.approx(1.7 * 1.1, rel=1e-9)
    # 5 mV above VCM0 at -8 dB/V
    assert core.gain_db(0.2, 0.635) - core.gain_db(0.2) == pytest.approx(-0.04, abs=1e-9)


def test_core_refuses_vc_outside_its_sweep():
    core = model.Core.fit(core_results())
    with pytest.raises(model.ModelError):
        core.gain_db(0.41)


def test_dac_recovers_its_binary_law():
    truth, results = dac_results()
    dac = model.Dac.fit(results)

    assert dac.iur == pytest.approx(truth.iur, rel=1e-9)
    assert dac.ts_gain == pytest.approx(truth.ts_gain, rel=1e-9)
    assert dac.vc_per_tc == pytest.approx(truth.vc_per_tc, rel=1e-9)
    assert dac.vcm_per_v == pytest.approx(truth.vcm_per_v, rel=1e-6)
    assert dac.vcm_per_v2 == pytest.approx(truth.vcm_per_v2, rel=1e-6)
    assert dac.vcm_per_tc == pytest.approx(truth.vcm_per_tc, rel=1e-6)
    for code, ts, tc in [(3, 5, 11), (29, 12, 2), (16, 8, 8)]:
        assert dac.vc(code, ts, tc) == pytest.approx(truth.vc(code, ts, tc), abs=1e-12)
        assert dac.vcm(code, ts, tc) == pytest.approx(truth.vcm(code, ts, tc), abs=1e-12)
    # (k - 16) Iu R: code 31 at TS = 8 lies 15 units above code 16
    assert dac.vc(31, 8, 8) - dac.vc(16, 8, 8) == pytest.approx(15 * truth.iur)


def test_law_composes_the_dac_and_the_core():
    _, dac = dac_results(vcm_per_v=0.0, vcm_per_v2=0.0, vcm_per_tc=0.0)
    law = model.Law(model.Dac.fit(dac), model.Core.fit(core_results(alpha=1.7)))
    table = law.gains(8, 8)

    assert table[16] == pytest.approx(-0.45 + DBN * 2 * 1.7 * 0.012, abs=1e-6)
    assert table[31] - table[0] == pytest.approx(DBN * 2 * 1.7 * 31 * 0.015, abs=1e-6)
    span, error, centre = law.figures(8, 8)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_law_moves_each_code_with_its_common_mode():
    truth, dac = dac_results()
    core = model.Core.fit(core_results(alpha=1.7, vcm_slope_db=-10.0))
    law = model.Law(model.Dac.fit(dac), core)
    table = law.gains(5, 11)

    # VCM0 of the sweep is 0.63 V, so every code sits 10 dB/V below the
    # swept law by its own common mode less 0.63 V
    for code in (0, 16, 31):
        vc, vcm = truth.vc(code, 5, 11), truth.vcm(code, 5, 11)
        assert table[code] == pytest.approx(float(core.gain_db(vc)) - 10.0 * (vcm - 0.63),
                                            abs=1e-9)
    assert truth.vcm(0, 5, 11) != pytest.approx(truth.vcm(31, 5, 11))


def test_model_trim_centres_a_known_part():
    _, dac = dac_results(vc16=-0.01, vcm_per_v2=0.0)
    law = model.Law(model.Dac.fit(dac), model.Core.fit(core_results(alpha=1.5)))
    codes = model.model_trim(law)

    span, _, _ = law.figures(codes.ts, codes.tc)
    one_ts = law.figures(8, 8)[0] / trim.TS_SPAN
    assert trim.TARGET_RANGE - 0.1 * one_ts <= span < trim.TARGET_RANGE + one_ts

    # the trim aims the chord below 0 dB by the bow it predicts from the
    # range's change between its measurements at TC = 8 and at its probe
    calls = []

    def measure(ts, tc):
        calls.append((ts, tc))
        return tuple(law.gains(ts, tc, codes=(0, 31)))
    assert trim.procedure(measure) == codes
    (ts, probe) = calls[-1]
    bow, _ = trim.bow_from_curve(tuple(law.gains(ts, 8, codes=(0, 31))),
                                 tuple(law.gains(ts, probe, codes=(0, 31))), probe)
    one_tc = law.gains(codes.ts, 9)[16] - law.gains(codes.ts, 8)[16]
    chord16 = trim.line16(*law.gains(codes.ts, codes.tc, codes=(0, 31)))
    aim = -bow + trim.BOW_PER_TC * (codes.tc - 8)
    assert abs(chord16 - aim) <= 0.6 * one_tc


# ----------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------

def test_gain_error_is_the_largest_distance_in_either_order():
    model_db = [0.0, 1.0, 2.0, 3.0]
    transistor_db = [0.05, 0.7, 2.1, 3.0]

    assert model.gain_error(model_db, transistor_db) == pytest.approx(0.3)
    assert model.gain_error(transistor_db, model_db) == pytest.approx(0.3)
    assert model.gain_error(model_db[::-1], transistor_db[::-1]) == pytest.approx(0.3)


def test_gain_error_refuses_unequal_or_garbled_tables():
    with pytest.raises(model.ModelError):
        model.gain_error([0.0, 1.0], [0.0])
    with pytest.raises(model.ModelError):
        model.gain_error([0.0, float("nan")], [0.0, 1.0])
    with pytest.raises(model.ModelError):
        model.gain_error([], [])


# ----------------------------------------------------------------------
# Input loop
# ----------------------------------------------------------------------

def loop_results(g_a, c_a, g_b, c_b, gm_forward, gm_back, gm_out, g_load, c_load):
    """IN and D1 close a loop through two transconductances, and OUT is
    driven from IN; G and D2 stand apart.  det(G + sC) then holds the
    quadratic (g_a + s c_a)(g_b + s c_b) + gm_forward gm_back."""
    frequency = 100e6
    omega = 2 * math.pi * frequency
    conductance = np.diag([g_a, 1e-3, g_b, 1e-3, g_load])
    capacitance = np.diag([c_a, 1e-13, c_b, 1e-13, c_load])
    conductance[2, 0] = -gm_forward       # IN drives D1
    conductance[0, 2] = gm_back           # D1 feeds back into IN
    conductance[4, 0] = gm_out            # IN pulls OUT down
    return {"y_re": list(conductance.ravel()), "y_im": list((omega * capacitance).ravel()),
            "y_frequency": frequency, "y_load_re": g_load, "y_load_im": omega * c_load}


def test_input_loop_gives_a_known_pole_pair():
    g_a, c_a, g_b, c_b, gm = 5e-5, 3e-13, 1e-3, 3e-13, 1e-3
    loop = model.InputLoop.fit(loop_results(g_a, c_a, g_b, c_b, gm, gm, 2e-3, 6.7e-4, 1e-13))

    expected = np.roots([c_a * c_b, c_a * g_b + g_a * c_b, g_a * g_b + gm * gm]) / (2 * np.pi)
    found = loop.poles_hz()[:2]
    assert sorted(found.imag) == pytest.approx(sorted(expected.imag), rel=1e-9)
    assert found.real == pytest.approx(expected.real, rel=1e-9)
    # the pair's real part is -(c_a g_b + g_a c_b) / 2 c_a c_b, not half
    # or twice that
    assert abs(found[0].real) / 1e6 == pytest.approx(
        (c_a * g_b + g_a * c_b) / (2 * c_a * c_b) / (2 * np.pi) / 1e6, rel=1e-9)


def test_input_loop_response_matches_its_closed_form():
    g_a, c_a, g_b, c_b, gm, gm_out, g_load, c_load = 5e-5, 3e-13, 1e-3, 1e-13, 1e-3, 2e-3, 6.7e-4, 5e-14
    loop = model.InputLoop.fit(loop_results(g_a, c_a, g_b, c_b, gm, gm, gm_out, g_load, c_load))

    freq = np.logspace(5, 11, 1201)
    s = 2j * np.pi * freq
    v_in = (g_b + s * c_b) / ((g_a + s * c_a) * (g_b + s * c_b) + gm * gm)
    closed = (g_load + s * c_load) * gm_out * v_in / (g_load + s * c_load)
    assert loop.response(freq) == pytest.approx(closed, rel=1e-9)
    assert loop.response(1e6)[0].real > 0
    assert loop.bandwidth_hz() == pytest.approx(response.bandwidth(freq, closed), rel=1e-9)
    assert loop.peaking_db() == pytest.approx(response.peaking(freq, closed), abs=1e-9)


def test_input_loop_refuses_a_garbled_matrix():
    results = loop_results(5e-5, 3e-13, 1e-3, 3e-13, 1e-3, 1e-3, 2e-3, 6.7e-4, 1e-13)
    with pytest.raises(model.ModelError):
        model.InputLoop.fit({**results, "y_re": results["y_re"][:-1]})
    with pytest.raises(model.ModelError):
        model.InputLoop.fit({**results, "y_im": ["x"] * 25})
    missing = dict(results)
    del missing["y_load_re"]
    with pytest.raises(model.ModelError):
        model.InputLoop.fit(missing)


# ----------------------------------------------------------------------
# Distortion and noise
# ----------------------------------------------------------------------

def transfer(a1, a2, a3, bias=40e-6):
    i_in = np.arange(0.55, 1.4501, 0.005) * bias
    x = (i_in - bias) / bias
    return model.Transfer(bias, i_in, bias * (1 + a1 * x + a2 * x ** 2 + a3 * x ** 3))


def test_distortion_of_a_known_cubic():
    amplitude = 0.2
    part = transfer(2.0, 0.0, -0.3)
    fundamental = 2.0 * amplitude + 0.75 * -0.3 * amplitude ** 3
    third = 0.25 * 0.3 * amplitude ** 3

    assert part.hd3_dbc(amplitude) == pytest.approx(20 * math.log10(third / fundamental), abs=1e-6)
    assert part.thd_dbc(amplitude) == pytest.approx(part.hd3_dbc(amplitude), abs=1e-6)
    # HD3 grows as A^2: 12.04 dB from 0.1 to 0.2
    assert part.hd3_dbc(0.2) - part.hd3_dbc(0.1) == pytest.approx(12.04, abs=0.05)


def test_distortion_of_a_known_square():
    part = transfer(2.0, 0.1, 0.0)
    # HD2 = a2 A / 2 a1
    assert part.thd_dbc(0.2) == pytest.approx(20 * math.log10(0.1 * 0.2 / (2 * 2.0)), abs=1e-6)


def test_distortion_refuses_a_short_sweep():
    part = transfer(2.0, 0.0, -0.3)
    with pytest.raises(model.ModelError):
        part.harmonics(0.5)
    with pytest.raises(model.ModelError):
        model.Transfer.fit({"transfer31_in": [1.0, 2.0, 3.0], "transfer31_out": [1.0, 2.0]},
                           2.0, "transfer31")


def test_noise_adds_known_terms_in_power():
    noise = model.Noise.fit({"noise_groups": {"quad": 3e-9, "load": 4e-9}, "z_out": 1e3,
                             "vc_noise": 1e-8, "vc_to_out": 0.0,
                             "vbn_noise": 2e-8, "vbn_to_out": 0.0})
    assert noise.input_noise() == pytest.approx(5e-12)

    noise = model.Noise.fit({"noise_groups": {"quad": 0.0}, "z_out": 2e3,
                             "vc_noise": 1e-8, "vc_to_out": 0.6,
                             "vbn_noise": 2e-8, "vbn_to_out": 0.4})
    assert noise.input_noise() == pytest.approx(math.hypot(6e-9, 8e-9) / 2e3)


def test_noise_refuses_missing_terms():
    with pytest.raises(model.ModelError):
        model.Noise.fit({"noise_groups": {}, "z_out": 1e3, "vc_noise": 0, "vc_to_out": 0,
                         "vbn_noise": 0, "vbn_to_out": 0})
    with pytest.raises(model.ModelError):
        model.Noise.fit({"noise_groups": {"quad": 1e-9}, "z_out": 1e3})


# ----------------------------------------------------------------------
# Block results and mismatch draws
# ----------------------------------------------------------------------

def test_missing_or_garbled_block_results_fail():
    _, results = dac_results()
    del results[model.dac_key(31, 15, 8)]
    with pytest.raises(model.ModelError):
        model.Dac.fit(results)

    _, results = dac_results()
    results[model.dac_key(0, 8, 8)] = "nan"
    with pytest.raises(model.ModelError):
        model.Dac.fit(results)

    garbled = core_results()
    garbled["sweep_db"] = garbled["sweep_db"][:-3]
    with pytest.raises(model.ModelError):
        model.Core.fit(garbled)

    garbled = core_results()
    garbled["sweep_vc"] = garbled["sweep_vc"][::-1]
    with pytest.raises(model.ModelError):
        model.Core.fit(garbled)


def test_draws_keep_the_samples_spread_and_correlation():
    rng = np.random.default_rng(3)
    base = rng.standard_normal((12, 1))
    samples = np.hstack([base, 2 * base + 0.1 * rng.standard_normal((12, 1))])
    drawn = model.draws(samples, 40000, seed=7)

    assert drawn.mean(axis=0) == pytest.approx(samples.mean(axis=0), abs=0.03)
    assert np.cov(drawn.T) == pytest.approx(np.cov(samples.T), rel=0.05)
    assert np.array_equal(drawn, model.draws(samples, 40000, seed=7))
    with pytest.raises(model.ModelError):
        model.draws(samples[:2], 10, seed=1)
