"""The error model and the model bench's readers, on parameters and logs written for the tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from lioq import model, model_bench, trim_bench
from lioq.model import CODES, ModelError
from lioq.model_bench import BenchError

CASES = Path(__file__).parent / "cases" / "model"
TEMPS = (-20.0, 27.0, 85.0)
VINS = (1.6, 3.3)
VREF = 0.5


def ideal_divider(scale=1.0, deviations=None):
    """beta for equal 0.5 % steps around 1.2 V, times scale, with optional step errors in volts of VOUT."""
    ratios = {}
    for code in CODES:
        vout = 1.2 * (1 + 0.005 * code) + (deviations or {}).get(code, 0.0)
        for temp in TEMPS:
            ratios[(code, temp)] = scale * VREF / vout
    return model.Divider.from_runs(ratios)


def flat_offset(volts=0.0):
    return model.Offset.from_runs({(temp, vin): volts for temp in TEMPS for vin in VINS})


def regulator(scale=1.0, offset_v=0.0):
    return model.Regulator(VREF, flat_offset(offset_v), ideal_divider(scale))


# Output voltage

def test_ideal_parameters_give_1v2_at_code_0():
    assert regulator().vout(0, 27.0, 3.3) == pytest.approx(1.2, abs=1e-15)
    assert regulator().vout(0, -20.0, 1.6) == pytest.approx(1.2, abs=1e-15)


def test_codes_step_by_half_a_percent():
    assert regulator().vout(-8, 27.0, 3.3) == pytest.approx(1.152)
    assert regulator().vout(7, 85.0, 1.6) == pytest.approx(1.242)


@pytest.mark.parametrize("offset_v, vout", [(2e-3, 1.2048), (-2e-3, 1.1952)])
def test_offset_of_either_sign_scales_the_output(offset_v, vout):
    assert regulator(offset_v=offset_v).vout(0, 27.0, 3.3) == pytest.approx(vout)


@pytest.mark.parametrize("offset_v, code, residual_pct", [
    # +0.4 %: ideal code -0.8, so -1 and 1.2 x 1.004 x 0.995
    (2e-3, -1, 100 * (1.004 * 0.995 - 1)),
    # -0.4 %: ideal code +0.803, so +1 and 1.2 x 0.996 x 1.005
    (-2e-3, 1, 100 * (0.996 * 1.005 - 1)),
])
def test_offset_of_either_sign_trims_to_the_hand_code(offset_v, code, residual_pct):
    result = model.production_trim(regulator(offset_v=offset_v), 27.0, 3.3, -8)
    assert result.code == code
    assert result.predicted_error_pct == pytest.approx(residual_pct)


def test_ratio_1pct_high_trims_to_code_2_with_no_residual():
    # VOUT(c) = 1.2 (1 + 0.005 c) / 1.01, so the ideal code is (1.01 - 1) / 0.005 = 2
    result = model.production_trim(regulator(scale=1.01), 27.0, 3.3, -8)
    assert result.code == 2
    assert result.predicted_error_pct == pytest.approx(0.0, abs=1e-9)
    assert regulator(scale=1.01).vout(2, 85.0, 1.6) == pytest.approx(1.2)


def test_ratio_1p3pct_high_trims_to_code_3_with_its_residual():
    # ideal code 2.6, so 3 and 1.2 x 1.015 / 1.013
    result = model.production_trim(regulator(scale=1.013), 27.0, 3.3, -8)
    assert result.code == 3
    assert result.predicted_error_pct == pytest.approx(100 * (1.015 / 1.013 - 1))


def test_ratio_error_shows_at_the_transistors_code():
    # transistors that trim to code 0 against a model whose ratio is 1 % high: 1.2 - 1.2 / 1.01
    points = {(0, 3.3, 27.0): 1.2, (-8, 3.3, 27.0): 1.152}
    wrong = regulator(scale=1.01)
    predicted = {point: wrong.vout(point[0], point[2], point[1]) for point in points}
    assert model.worst_difference(predicted, points) == pytest.approx(1.2 - 1.2 / 1.01)


def test_temperature_between_runs_is_interpolated_and_outside_fails():
    ratios = {(code, temp): 0.4 + 0.001 * TEMPS.index(temp) for code in CODES for temp in TEMPS}
    divider = model.Divider.from_runs(ratios)
    assert divider.ratio(0, 56.0) == pytest.approx(0.4015)
    with pytest.raises(ModelError, match="temperature 100 lies outside"):
        divider.ratio(0, 100.0)


# Worst picks, both orders

@pytest.mark.parametrize("values", [[1.212, 1.194], [1.194, 1.212]])
def test_worst_error_takes_the_larger_of_either_sign(values):
    assert model.worst_error_pct(values) == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(1.2011, 1.1970), (1.1970, 1.2011)])
def test_worst_difference_takes_the_larger(first, second):
    transistors = {"a": 1.2, "b": 1.2}
    assert model.worst_difference({"a": first, "b": second}, transistors) == pytest.approx(3e-3)


@pytest.mark.parametrize("deviations", [{2: 0.2e-3, 5: -0.5e-3}, {2: -0.5e-3, 5: 0.2e-3}])
def test_worst_step_takes_the_larger_deviation(deviations):
    # a code moved by d changes the steps on either side of it by d
    assert model.worst_step_deviation_v(ideal_divider(deviations=deviations), VREF) == pytest.approx(0.5e-3)


def test_ideal_divider_has_exact_steps_and_range():
    divider = ideal_divider()
    assert model.worst_step_deviation_v(divider, VREF) < 1e-12
    assert model.trim_range_pct(divider, 27.0) == pytest.approx((-4.0, 3.5))


@pytest.mark.parametrize("volts", [{"error_amp": 3e-6, "feedback_divider": 4e-6},
                                   {"feedback_divider": 4e-6, "error_amp": 3e-6}])
def test_largest_contributors_come_first(volts):
    noise = model.OutputNoise(5e-6, volts)
    assert noise.largest(2) == [("feedback_divider", pytest.approx(64.0)), ("error_amp", pytest.approx(36.0))]


# Noise

def test_flat_density_integrates_to_its_rms():
    frequency = np.logspace(1, 5, 81)
    rms = model.band_rms(frequency, np.full_like(frequency, 100e-9))
    assert rms == pytest.approx(100e-9 * math.sqrt(100e3 - 10), rel=1e-12)


def test_output_noise_adds_sources_in_power_through_the_noise_gain():
    frequency = np.logspace(1, 5, 81)
    sources = [model.NoiseSource("a", frequency, np.full_like(frequency, 30e-9)),
               model.NoiseSource("b", frequency, np.full_like(frequency, 40e-9))]
    noise = model.output_noise(sources, 0.5)
    assert noise.total_v == pytest.approx(2 * 50e-9 * math.sqrt(100e3 - 10))


def test_sweep_short_of_the_band_fails():
    frequency = np.logspace(1, 4, 61)
    with pytest.raises(ModelError, match="not 10 to 100000 Hz"):
        model.band_rms(frequency, np.full_like(frequency, 1e-9))


def test_garbled_density_fails():
    frequency = np.logspace(1, 5, 5)
    with pytest.raises(ModelError, match="not a finite density"):
        model.band_rms(frequency, np.array([1e-9, np.nan, 1e-9, 1e-9, 1e-9]))


# Mismatch draws

TRIM = (27.0, 3.3)
ROW, COLUMN = TEMPS.index(TRIM[0]), VINS.index(TRIM[1])
CONDITIONS = [(temp, vin) for temp in TEMPS for vin in VINS]


def offset_grid(volts):
    """An Offset from {(temp, vin): volts}, zero at the points not given."""
    return model.Offset.from_runs({point: volts.get(point, 0.0) for point in CONDITIONS})


def mismatch(full, trim_point, dividers=None, nominal=None, trim_at=TRIM):
    return model.Mismatch.from_samples(nominal or flat_offset(), full, trim_point, trim_at, ideal_divider(),
                                       dividers or [ideal_divider()], 27.0)


def alternating(volts, count=20):
    return [volts if index % 2 == 0 else -volts for index in range(count)]


def test_draws_take_their_sigma_from_the_trim_point_samples_and_are_repeatable():
    dividers = [ideal_divider(1.001), ideal_divider(0.999)]
    samples = mismatch([flat_offset(2e-3), flat_offset(-2e-3)], alternating(3e-3), dividers)
    assert samples.trim_sigma == pytest.approx(3e-3)
    offset, divider = samples.draws(20000, seed=3)
    # the full samples move alike everywhere, so k = 1 and e = 0 at every point
    assert np.std(offset[:, ROW, COLUMN]) == pytest.approx(3e-3, rel=0.03)
    assert np.array_equal(offset[:, 0, 0], offset[:, ROW, COLUMN])
    assert np.std(divider[:, CODES.index(0)]) == pytest.approx(1e-3, rel=0.03)
    again, _ = samples.draws(20000, seed=3)
    assert np.array_equal(offset, again)


def test_trim_point_samples_count_about_nominal():
    nominal = offset_grid({TRIM: 1e-3})
    full = [offset_grid({TRIM: 3e-3}), offset_grid({TRIM: -1e-3})]
    samples = mismatch(full, [1e-3 + 4e-3] * 20, nominal=nominal)
    assert samples.trim_sigma == pytest.approx(4e-3)


def test_slope_carries_the_trim_point_deviation_over_temperature_and_supply():
    # deviations that scale one shape: k is that shape and every residual is zero
    def shape(temp, vin):
        return 1 + 0.01 * (temp - 27.0) + 0.2 * (vin - 3.3)

    full = [offset_grid({(temp, vin): d * shape(temp, vin) for temp, vin in CONDITIONS}) for d in (2e-3, -1e-3, 4e-3)]
    samples = mismatch(full, alternating(3e-3))
    expected = np.array([[shape(temp, vin) for vin in VINS] for temp in TEMPS])
    assert samples.slope == pytest.approx(expected)
    assert np.max(np.abs(samples.residual)) < 1e-15
    offset, _ = samples.draws(100, seed=4)
    assert offset == pytest.approx(offset[:, ROW, COLUMN][:, None, None] * expected, abs=1e-15)


def test_residual_is_zero_at_the_trim_point_and_spreads_elsewhere():
    # D = +2 and -2 mV everywhere, and both samples 1 mV higher at 85 C, 1.6 V:
    # k there is (2 x 3 + (-2) x (-1)) / (2^2 + 2^2) = 1 and both residuals are +1 mV,
    # a variance of (1 + 1) / (2 - 1) mV^2 on top of sigma_r^2
    corner = (85.0, 1.6)
    full = [offset_grid({**{point: d for point in CONDITIONS}, corner: d + 1e-3}) for d in (2e-3, -2e-3)]
    samples = mismatch(full, alternating(3e-3))
    row, column = TEMPS.index(corner[0]), VINS.index(corner[1])
    assert samples.slope[row, column] == pytest.approx(1.0)
    assert samples.residual[:, row, column] == pytest.approx([1e-3, 1e-3])
    assert np.all(samples.residual[:, ROW, COLUMN] == 0)
    offset, _ = samples.draws(20000, seed=6)
    assert np.var(offset[:, row, column]) == pytest.approx(9e-6 + 2e-6, rel=0.04)
    assert np.std(offset[:, ROW, COLUMN]) == pytest.approx(3e-3, rel=0.03)


def test_spread_of_a_pure_offset_is_trimmed_to_quantisation():
    samples = mismatch([flat_offset(5e-3), flat_offset(-5e-3)], alternating(5e-3))
    spread = model.spread(regulator(), samples, CONDITIONS, TRIM, -8, count=200, seed=5)
    # an offset that does not drift leaves at most half a step, 0.25 %
    assert spread.trimmed_error_pct <= 0.25 + 1e-9
    assert spread.untrimmed_error_pct > 1.0


def test_untrimmed_sigma_is_the_offset_sigma_through_the_gain():
    samples = mismatch([flat_offset(5e-3), flat_offset(-5e-3)], alternating(5e-3))
    spread = model.spread(regulator(), samples, CONDITIONS, TRIM, -8, count=2000, seed=5)
    # VOUT = 1.2 (1 + Vos / VREF) at code 0, so 5 mV of sigma is 1 %
    assert spread.untrimmed_sigma_pct == pytest.approx(100 * 5e-3 / VREF, rel=0.05)


# Bad mismatch samples

def test_too_few_trim_point_samples_fail():
    with pytest.raises(ModelError, match="at least 20 amplifier samples at the trim point, not 19"):
        mismatch([flat_offset(2e-3), flat_offset(-2e-3)], alternating(3e-3, 19))


def test_one_full_sample_fails():
    with pytest.raises(ModelError, match="at least 2 full amplifier samples, not 1"):
        mismatch([flat_offset(2e-3)], alternating(3e-3))


def test_full_sample_on_another_grid_fails():
    other = model.Offset.from_runs({(temp, vin): 1e-3 for temp in (-40.0, 27.0, 85.0) for vin in VINS})
    with pytest.raises(ModelError, match="other temperatures or supplies"):
        mismatch([flat_offset(2e-3), other], alternating(3e-3))


@pytest.mark.parametrize("trim_at, message", [((25.0, 3.3), "temperature 25 is not one of the offset runs"),
                                              ((27.0, 3.0), "supply 3 is not one of the offset runs")])
def test_trim_point_off_the_grid_fails(trim_at, message):
    with pytest.raises(ModelError, match=message):
        mismatch([flat_offset(2e-3), flat_offset(-2e-3)], alternating(3e-3), trim_at=trim_at)


@pytest.mark.parametrize("value, message", [(float("nan"), "sample 7 is not finite"),
                                            ("3m", "sample 7 is not a number")])
def test_garbled_trim_point_sample_fails(value, message):
    trim_point = alternating(3e-3)
    trim_point[7] = value
    with pytest.raises(ModelError, match=message):
        mismatch([flat_offset(2e-3), flat_offset(-2e-3)], trim_point)


def test_full_samples_at_nominal_on_the_trim_point_fail():
    with pytest.raises(ModelError, match="slope over temperature and supply is undefined"):
        mismatch([offset_grid({(85.0, 1.6): 1e-3}), offset_grid({(-20.0, 1.6): 1e-3})], alternating(3e-3))


def test_no_divider_sample_fails():
    with pytest.raises(ModelError, match="at least one sample of the divider"):
        model.Mismatch.from_samples(flat_offset(), [flat_offset(2e-3), flat_offset(-2e-3)], alternating(3e-3), TRIM,
                                    ideal_divider(), [], 27.0)


# Missing or garbled block results

def test_missing_divider_code_fails():
    ratios = {(code, temp): 0.41 for code in CODES for temp in TEMPS}
    del ratios[(3, 85.0)]
    with pytest.raises(ModelError, match="divider ratio missing at code 3, 85 C"):
        model.Divider.from_runs(ratios)


@pytest.mark.parametrize("value, message", [("0.41x", "not a number"), (float("nan"), "not finite"),
                                            (1.3, "not between 0 and 1")])
def test_garbled_divider_ratio_fails(value, message):
    ratios = {(code, temp): 0.41 for code in CODES for temp in TEMPS}
    ratios[(-8, 27.0)] = value
    with pytest.raises(ModelError, match=message):
        model.Divider.from_runs(ratios)


def test_missing_offset_fails():
    offsets = {(temp, vin): 0.0 for temp in TEMPS for vin in VINS}
    del offsets[(-20.0, 1.6)]
    with pytest.raises(ModelError, match="offset missing at -20 C, 1.6 V"):
        model.Offset.from_runs(offsets)


def test_transistor_point_missing_from_the_model_fails():
    with pytest.raises(ModelError, match="not in both"):
        model.worst_difference({"a": 1.2}, {"a": 1.2, "b": 1.2})


# The bench's readers

def test_divider_sweep_is_read_by_code():
    ratios, current = model_bench.read_sweep((CASES / "divider_sweep.log").read_text(), "s", "case")
    assert ratios[0] == pytest.approx(0.5 / 1.2)
    assert ratios[-8] == pytest.approx(0.5 / 1.152)
    assert ratios[7] == pytest.approx(0.5 / 1.242)
    assert current == pytest.approx(1e-6, rel=1e-4)


def test_divider_sweep_with_a_missing_word_fails():
    text = (CASES / "divider_sweep.log").read_text().replace("s_w9 =", "s_x9 =")
    with pytest.raises(BenchError, match="printed no s_w9"):
        model_bench.read_sweep(text, "s", "case")


def test_divider_sweep_with_a_garbled_value_fails():
    text = (CASES / "divider_sweep.log").read_text().replace("s_w3 = 4", "s_w3 = 4x")
    with pytest.raises(BenchError, match="s_w3 is not a number"):
        model_bench.read_sweep(text, "s", "case")


def test_divider_ratio_outside_the_window_fails():
    text = (CASES / "divider_sweep.log").read_text().replace("s_w0 = 4.1", "s_w0 = 5.1")
    with pytest.raises(BenchError, match="outside 0.39 to 0.45"):
        model_bench.read_sweep(text, "s", "case")


def test_words_map_to_twos_complement_codes():
    assert [model_bench.word_code(word) for word in (0, 7, 8, 15)] == [0, 7, -8, -1]


def test_trim_point_seeds_hold_the_full_samples_and_enough_others():
    seeds = model_bench.TRIM_POINT_SEEDS
    assert len(set(seeds)) == len(seeds) >= model.TRIM_SAMPLES_MIN
    assert set(model_bench.AMPLIFIER_SEEDS) <= set(seeds)


def test_trim_point_runs_only_the_seeds_without_a_full_sample(monkeypatch):
    runs = []

    def one_point(points, seed, name=None, states=None):
        runs.append((points, seed, name, states))
        return [seed * 1e-4]

    monkeypatch.setattr(model_bench, "amplifier_offsets", one_point)
    point = (3.3, 27.0, 1e-3)
    full = {seed: -seed * 1e-3 for seed in model_bench.AMPLIFIER_SEEDS}
    states = {27.0: "amplifier_0_4.ic"}
    offsets = model_bench.trim_point_offsets(point, full, states)
    extra = [seed for seed in model_bench.TRIM_POINT_SEEDS if seed not in full]
    assert runs == [([point], seed, f"amplifier_trim_seed{seed}", states) for seed in extra]
    assert offsets == [full[seed] if seed in full else seed * 1e-4 for seed in model_bench.TRIM_POINT_SEEDS]


def test_amplifier_points_run_by_temperature_from_the_highest_supply_down():
    points = [(1.6, -20.0, 1e-3), (1.6, 27.0, 1e-3), (3.3, -20.0, 1e-3), (3.3, 27.0, 1e-3), (2.0, -20.0, 1e-3)]
    assert model_bench.amplifier_groups(points) == [[2, 4, 0], [3, 1]]


def test_points_of_a_group_are_read_after_their_own_edge():
    times = model_bench.reading_times(3, "150u")
    first = model_bench.START_EXTRA_S + 150e-6
    step = model_bench.VIN_EDGE_S + 150e-6
    assert times == pytest.approx([first, first + step, first + 2 * step])


def test_amplifier_deck_ramps_the_supply_for_a_start_with_uic(monkeypatch, tmp_path):
    for name, value in (("VREF", "0.5"), ("HEADER", "header.spice"), ("NETLIST", "cells.spice"), ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    points = [(1.6, 27.0, 1e-3), (3.3, 27.0, 1e-3)]
    first, second = model_bench.reading_times(2, "150u")
    ramped = model_bench.amplifier_deck(points, [[1, 0]], None, "1u", "150u", "klu", None).splitlines()
    corners = [(0.0, 0.0), (model_bench.SUPPLY_RAMP_S, 3.3), (first, 3.3), (first + model_bench.VIN_EDGE_S, 1.6),
               (second, 1.6)]
    assert f"alter @vsup[pwl] = {trim_bench.pwl(corners)}" in ramped
    assert f"meas tran p1_os find wave at={first:.6g}" in ramped and f"meas tran p0_os find wave at={second:.6g}" in ramped
    assert any(line.startswith("tran 1u ") and line.endswith(" uic") for line in ramped)
    held = model_bench.amplifier_deck(points, [[1, 0]], None, "1u", "150u", "klu", "50n 50u 0").splitlines()
    assert f"alter @vsup[pwl] = {trim_bench.pwl([(0.0, 3.3)] + corners[2:])}" in held
    assert "optran 0 0 0 50n 50u 0" in held and not any(line.endswith(" uic") for line in held)


def test_amplifier_points_that_printed_everything_are_kept():
    done = model_bench.complete_points((CASES / "amplifier_points.log").read_text(), 3, "case")
    assert sorted(done) == [0, 2]
    assert done[2]["os"] == pytest.approx(-1.2e-3)


@pytest.mark.parametrize("drift", ["5.0000000000e-05", "-5.0000000000e-05"])
def test_amplifier_point_still_moving_runs_again(drift):
    text = (CASES / "amplifier_points.log").read_text().replace("p0_drift = 1.9284000000e-06", f"p0_drift = {drift}")
    assert sorted(model_bench.complete_points(text, 3, "case")) == [2]


@pytest.mark.parametrize("old, new, message", [
    ("p0_nres = 8.2643330000e-02", "p0_nres = 1.0e-03", "nres 1.0 mV"),
    ("p0_vout = 1.2008540000e+00", "p0_vout = 1.3e+00", "vout 1.3000 V"),
    ("p0_dis = 3.9806950000e-04", "p0_dis = 1.2e+00", "discharge gate 1200.0 mV"),
])
def test_amplifier_point_that_is_not_alive_fails(old, new, message):
    text = (CASES / "amplifier_points.log").read_text().replace(old, new)
    done = model_bench.complete_points(text, 1, "case")
    with pytest.raises(BenchError, match=message):
        model_bench.judge_amplifier(done[0], (3.3, 27.0, 1e-3), "case")


def test_noise_is_grouped_by_block_and_referred_to_the_input():
    sources = model_bench.noise_sources(model_bench.parse_raw((CASES / "two_contributors_noise.txt").read_text(), "case"),
                                        "case")
    by_name = {source.name: source for source in sources}
    assert sorted(by_name) == ["error_amp", "reference_source"]
    assert by_name["error_amp"].density == pytest.approx(np.array([3e-7, 2e-7, 1e-7]) / 2.4)
    assert by_name["reference_source"].density == pytest.approx(np.full(3, 4e-7) / 2.4)


def test_noise_that_does_not_add_up_fails():
    text = (CASES / "two_contributors_noise.txt").read_text().replace("\t4.000000000000000e-07\n\t4.000000000000000e-07\n\t5",
                                                                 "\t1.000000000000000e-07\n\t4.000000000000000e-07\n\t5", 1)
    with pytest.raises(BenchError, match="do not add up"):
        model_bench.noise_sources(model_bench.parse_raw(text, "case"), "case")


def test_noise_from_an_unknown_instance_fails():
    text = (CASES / "two_contributors_noise.txt").read_text().replace("onoise_rref\t", "onoise_rstray\t")
    text = text.replace("onoise_rref_thermal", "onoise_rstray_thermal")
    with pytest.raises(BenchError, match="rstray, which is in no block"):
        model_bench.noise_sources(model_bench.parse_raw(text, "case"), "case")


def test_truncated_raw_file_fails():
    text = (CASES / "two_contributors_noise.txt").read_text()
    with pytest.raises(BenchError, match="values where 3 points"):
        model_bench.parse_raw(text[:text.rindex("\t")], "case")


def test_raw_file_without_its_header_fails():
    with pytest.raises(BenchError, match="not an ASCII raw file"):
        model_bench.parse_raw("p0_os = 1\n", "case")


class Library:
    def __init__(self, text):
        self.text = text

    def read_text(self):
        return self.text


def test_sample_header_switches_to_mismatch_sections_and_sets_the_seed():
    header = ".lib /kit/cornerMOShv.lib mos_tt\n.lib /kit/cornerDIO.lib dio_tt\n.option seed=1 reltol=1e-4\n"
    sections = {"/kit/cornerMOShv.lib": ".LIB mos_tt\n.LIB mos_tt_mismatch\n", "/kit/cornerDIO.lib": ".LIB dio_tt\n"}
    text = model_bench.sample_header(header, 7, library_path=lambda path: Library(sections[path]))
    assert ".lib /kit/cornerMOShv.lib mos_tt_mismatch" in text
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 reltol=1e-4" in text


def test_sample_header_without_mismatch_sections_fails():
    with pytest.raises(BenchError, match="no library with a mismatch section"):
        model_bench.sample_header(".lib /kit/cornerDIO.lib dio_tt\n", 7, library_path=lambda path: Library(".LIB dio_tt\n"))


def test_unset_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_HEADER is not set"):
        model_bench.setting("HEADER")


# States that the samples start from

def binary_raw(variables, rows, flags="real", points=None):
    """The bytes of an ngspice binary raw file with these (name, kind) variables and rows of values."""
    head = ["Title: case", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(variables)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    head += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    return ("\n".join(head) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes()


STATE_VARIABLES = [("time", "time"), ("v(vout)", "voltage"), ("v(n.xea.x1.nsg13_hv_pmos#di)", "voltage"),
                   ("v(nload)", "voltage"), ("i(vsup)", "current")]
STATE_ROWS = [[0.0, 0.0, 0.0, 1e-3, 0.0], [1e-4, 1.1, 2.9, 1e-3, -1e-6], [2e-4, 1.2, 3.0, 1e-3, -2e-6],
              [3e-4, 1.3, 3.1, 1e-3, -3e-6]]


def test_binary_raw_file_is_read_by_point():
    variables, table = model_bench.parse_binary_raw(binary_raw(STATE_VARIABLES, STATE_ROWS), "case")
    assert variables == STATE_VARIABLES
    assert table.shape == (4, 5)
    assert table[2, 1] == pytest.approx(1.2) and table[3, 2] == pytest.approx(3.1)


@pytest.mark.parametrize("data, message", [
    (b"Title: case\nNo. Variables: 2\n", "not a binary raw file"),
    (binary_raw(STATE_VARIABLES, STATE_ROWS, flags="complex"), "not of real values"),
    (binary_raw(STATE_VARIABLES, STATE_ROWS, points=5), "bytes where 5 points"),
    (binary_raw(STATE_VARIABLES, STATE_ROWS).replace(b"No. Points: 4\n", b""), "lacks its counts"),
    (binary_raw(STATE_VARIABLES, STATE_ROWS).replace(b"\t4\ti(vsup)\tcurrent\n", b""), "lists 4 of its 5"),
])
def test_garbled_binary_raw_file_fails(data, message):
    with pytest.raises(BenchError, match=message):
        model_bench.parse_binary_raw(data, "case")


def test_state_holds_every_node_voltage_at_the_last_point_up_to_the_time():
    lines = model_bench.state_lines(STATE_VARIABLES, np.array(STATE_ROWS), 2.5e-4, "case")
    assert lines == [".ic v(vout)=1.2", ".ic v(n.xea.x1.nsg13_hv_pmos#di)=3"]
    assert model_bench.state_lines(STATE_VARIABLES, np.array(STATE_ROWS), 1e-4, "case")[0] == ".ic v(vout)=1.1"


@pytest.mark.parametrize("rows, at, message", [
    (STATE_ROWS, -1e-6, "no rising time points"),
    ([STATE_ROWS[1], STATE_ROWS[0]], 2e-4, "no rising time points"),
    ([STATE_ROWS[0], [1e-4, math.nan, 2.9, 1e-3, 0.0]], 2e-4, "not finite"),
])
def test_state_without_a_clean_point_fails(rows, at, message):
    with pytest.raises(BenchError, match=message):
        model_bench.state_lines(STATE_VARIABLES, np.array(rows), at, "case")


def test_state_file_is_written_beside_its_raw_file(tmp_path):
    raw = tmp_path / "amplifier_0_3.raw"
    raw.write_bytes(binary_raw(STATE_VARIABLES, STATE_ROWS))
    path = model_bench.state_file(raw, 3e-4)
    assert path == str(tmp_path / "amplifier_0_3.ic")
    assert (tmp_path / "amplifier_0_3.ic").read_text().splitlines()[1:] == [".ic v(vout)=1.3",
                                                                              ".ic v(n.xea.x1.nsg13_hv_pmos#di)=3.1"]
    with pytest.raises(BenchError, match="was not written"):
        model_bench.state_file(tmp_path / "missing.raw", 3e-4)


def amplifier_settings(monkeypatch, tmp_path):
    for name, value in (("VREF", "0.5"), ("HEADER", "header.spice"), ("NETLIST", "cells.spice"), ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setattr(model_bench, "header_for", lambda seed: "header.spice" if seed is None else f"header_seed{seed}.spice")


def test_amplifier_deck_from_a_state_holds_the_supply_and_reads_at_the_same_times(monkeypatch, tmp_path):
    amplifier_settings(monkeypatch, tmp_path)
    points = [(1.6, 27.0, 1e-3), (3.3, 27.0, 1e-3)]
    first, second = model_bench.reading_times(2, "150u")
    deck = model_bench.amplifier_deck(points, [[1, 0]], 5, *model_bench.STATE_RUN, start="state.ic").splitlines()
    assert '.include "state.ic"' in deck and deck.index('.include "state.ic"') < deck.index(".control")
    assert f"optran 0 0 0 {model_bench.STATE_RUN[3]}" in deck and not any(line.endswith(" uic") for line in deck)
    corners = [(0.0, 3.3), (first, 3.3), (first + model_bench.VIN_EDGE_S, 1.6), (second, 1.6)]
    assert f"alter @vsup[pwl] = {trim_bench.pwl(corners)}" in deck
    assert f"meas tran p1_os find wave at={first:.6g}" in deck
    with pytest.raises(BenchError, match="takes one group"):
        model_bench.amplifier_deck(points, [[1], [0]], 5, *model_bench.STATE_RUN, start="state.ic")


def test_nominal_deck_keeps_every_node_and_writes_each_transient(monkeypatch, tmp_path):
    amplifier_settings(monkeypatch, tmp_path)
    points = [(3.3, 27.0, 1e-3), (3.3, -20.0, 1e-3)]
    deck = model_bench.amplifier_deck(points, [[0], [1]], None, "1u", "150u", "klu", None,
                                      raw_prefix="amp_0").splitlines()
    assert model_bench.AMPLIFIER_SAVE not in deck
    assert "write amp_0_0.raw" in deck and "write amp_0_1.raw" in deck
    assert model_bench.AMPLIFIER_SAVE in model_bench.amplifier_deck(points, [[0], [1]], 3, "1u", "150u", "klu",
                                                                    None).splitlines()


def printed_point(index, os_v, drift=1e-7):
    return (f"p{index}_os = {os_v:.10e}\np{index}_drift = {drift:.10e}\np{index}_vout = 1.2\np{index}_nres = 0.0825\n"
            f"p{index}_dis = 0.0004\np{index}_v1 = 2.4\n")


def test_sample_that_does_not_settle_from_its_state_runs_again_from_rest(monkeypatch, tmp_path):
    amplifier_settings(monkeypatch, tmp_path)
    decks = []

    def run_deck(text, name):
        decks.append(name)
        if "_state" in name:
            return printed_point(0, 2e-3, drift=5e-5)
        return printed_point(0, 1e-3)

    monkeypatch.setattr(model_bench, "run_deck", run_deck)
    points = [(3.3, 27.0, 1e-3)]
    assert model_bench.amplifier_offsets(points, 5, "case", {27.0: "state.ic"}) == [pytest.approx(1e-3)]
    assert decks == ["case_state0", "case_0"]


def test_sample_that_settles_from_its_state_runs_nothing_else(monkeypatch, tmp_path):
    amplifier_settings(monkeypatch, tmp_path)
    decks = []

    def run_deck(text, name):
        decks.append(name)
        return printed_point(0, 2e-3)

    monkeypatch.setattr(model_bench, "run_deck", run_deck)
    assert model_bench.amplifier_offsets([(3.3, 27.0, 1e-3)], 5, "case", {27.0: "state.ic"}) == [pytest.approx(2e-3)]
    assert decks == ["case_state0"]


def test_state_that_klu_refuses_fails(monkeypatch, tmp_path):
    amplifier_settings(monkeypatch, tmp_path)
    monkeypatch.setattr(model_bench, "run_deck", lambda text, name: "Warning: The needed element doesn't exist in the "
                        "matrix, but KLU mode cannot create a new element. Please specify an existing element for .ic\n")
    with pytest.raises(BenchError, match="KLU refused"):
        model_bench.amplifier_offsets([(3.3, 27.0, 1e-3)], 5, "case", {27.0: "state.ic"})
