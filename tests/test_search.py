# ------------------------------------------------------------------
# test_search.py  known answers for the cancellation search
# ------------------------------------------------------------------
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from calla import model, search
from calla.model import ModelError

PARAMS = Path(__file__).parent / "cases" / "model_params.json"
UNIT = 1e-6


def ideal(**changes):
    """Equal 1 uA units, half a unit, no offsets and 200 kOhm, then changed."""
    values = dict(unit_a=(UNIT,) * 7, half_a=UNIT / 2, tia_offset_v=0.0, comparator_offset_v=0.0,
                  transimpedance_ohm=200e3)
    return dataclasses.replace(model.load(PARAMS), **(values | changes))


def found(parameters, current, beat=False, offset=None, keep=search.below):
    offset = parameters.comparator_offset_v if offset is None else offset
    out_of = search.trial_out(parameters, search.steady(parameters, current))
    return search.search(out_of, offset, beat=beat, keep=keep)[0]


# ---------------------------------------------------------------- thresholds
@pytest.mark.parametrize("beat", [False, True])
@pytest.mark.parametrize("code", range(7))
def test_nearest_code_on_both_sides_of_every_threshold(code, beat):
    parameters = ideal()
    assert found(parameters, (code + 0.5) * UNIT - 1e-9, beat) == code
    assert found(parameters, (code + 0.5) * UNIT + 1e-9, beat) == code + 1


@pytest.mark.parametrize("beat", [False, True])
def test_dark_gives_zero_and_nine_units_give_seven(beat):
    assert found(ideal(), 0.0, beat) == 0
    assert found(ideal(), 9 * UNIT, beat) == 7


def test_swapped_comparator_sense_gives_a_wrong_code():
    parameters = ideal()
    assert found(parameters, 2.2 * UNIT) == 2
    assert found(parameters, 2.2 * UNIT, keep=lambda out, reference: out > reference) == 7


def test_threshold_of_each_trial_code():
    parameters = ideal(tia_offset_v=0.02, unit_a=(1.2e-6,) + (UNIT,) * 6)
    assert search.threshold(parameters, 1, 0.0) == pytest.approx(0.5e-6 + 0.1e-6, rel=1e-12)
    assert search.threshold(parameters, 2, 0.0) == pytest.approx(1.2e-6 + 0.5e-6 + 0.1e-6, rel=1e-12)
    assert search.threshold(parameters, 4, -0.01) == pytest.approx(3.2e-6 + 0.5e-6 + 0.15e-6, rel=1e-12)
    assert search.threshold(parameters, 7, 0.01) == pytest.approx(6.0e-6 + 0.5e-6 + 0.05e-6, rel=1e-12)


def test_trial_sinks_the_units_of_the_code_below_it():
    # unit 0 at 1.3 uA moves the threshold of trial code 2 to 1.8 uA
    parameters = ideal(unit_a=(1.3e-6,) + (UNIT,) * 6)
    assert found(parameters, 1.7 * UNIT) == 1
    assert found(ideal(), 1.7 * UNIT) == 2


def test_half_unit_sets_the_first_threshold():
    assert found(ideal(half_a=0.6e-6), 0.55 * UNIT) == 0
    assert found(ideal(half_a=0.4e-6), 0.45 * UNIT) == 1


def test_offsets_move_the_thresholds_with_their_signs():
    # 0.1 V at OUT is 0.5 uA at 200 kOhm
    assert found(ideal(), 2.7 * UNIT) == 3
    assert found(ideal(tia_offset_v=0.1), 2.7 * UNIT) == 2
    assert found(ideal(tia_offset_v=-0.1), 2.3 * UNIT) == 3
    assert found(ideal(), 2.3 * UNIT, offset=0.1) == 3
    assert found(ideal(), 2.7 * UNIT, offset=-0.1) == 2


# ---------------------------------------------------------------- beat and fast modes
@pytest.mark.parametrize("mean, code", [(3.2e-6, 3), (3.8e-6, 4)])
def test_majority_of_a_sine_gives_its_mean_while_a_fast_search_at_its_peak_does_not(mean, code):
    parameters = ideal()
    light = lambda times: model.VCM - parameters.transimpedance_ohm * (mean + 1e-6 * np.sin(2 * math.pi * 1.1 * times))
    out_of = search.trial_out(parameters, light)
    assert search.search(out_of, 0.0, beat=True)[0] == code
    peak = 1 / (4 * 1.1)
    assert search.search(out_of, 0.0, beat=False, start=peak)[0] == code + 1
    assert search.search(out_of, 0.0, beat=False, start=3 * peak)[0] == code - 1


@pytest.mark.parametrize("kept, code", [(32, 0), (33, 7), (64, 7), (0, 0)])
def test_a_bit_needs_more_than_half_of_its_votes(kept, code):
    def out_of(trial, times):
        return np.where(np.arange(len(times)) < kept, model.VCM - 0.1, model.VCM + 0.1)

    assert search.search(out_of, 0.0, beat=True)[0] == code


def test_strobe_instants_of_both_modes():
    seen = []

    def out_of(trial, times):
        seen.append((trial, times))
        return np.full(len(times), model.VCM - 0.1)

    code, end = search.search(out_of, 0.0, beat=True, start=1.0)
    assert code == 7 and [trial for trial, _ in seen] == [4, 6, 7]
    first = seen[0][1]
    assert len(first) == 64
    assert first[0] == pytest.approx(1.0 + 32e-6, abs=1e-12)
    assert np.diff(first) == pytest.approx(np.full(63, 2 ** 15 * 1e-6), abs=1e-12)
    assert seen[1][1][0] == pytest.approx(first[-1] + 1e-6 + 32e-6, abs=1e-12)
    assert end == pytest.approx(1.0 + search.search_span(beat=True), abs=1e-9)
    assert search.search_span(beat=True) == pytest.approx(3 * (32 + 63 * 32768 + 1) * 1e-6, rel=1e-12)

    seen.clear()
    code, end = search.search(out_of, 0.0, beat=False)
    assert [len(times) for _, times in seen] == [1, 1, 1]
    assert [times[0] for _, times in seen] == pytest.approx([32e-6, 65e-6, 98e-6], abs=1e-12)
    assert end == pytest.approx(99e-6, abs=1e-12)


# ---------------------------------------------------------------- worst cases
def test_worse_result_in_both_orders():
    small, large = (3, 0.2e-6), (4, -0.6e-6)
    assert search.worse([small, large]) == large
    assert search.worse([large, small]) == large


def test_steady_residual_of_ideal_units_is_half_a_unit():
    assert search.steady_residual(ideal()) == pytest.approx(0.5e-6, abs=2e-12)


def test_steady_residual_takes_the_worse_comparator_sign():
    # 9 mV at 200 kOhm is 45 nA, whichever the sign
    assert search.steady_residual(ideal(comparator_offset_v=9e-3)) == pytest.approx(0.545e-6, abs=2e-12)
    assert search.steady_residual(ideal(tia_offset_v=-0.02)) == pytest.approx(0.6e-6, abs=2e-12)
    assert search.steady_residual(ideal(tia_offset_v=0.02)) == pytest.approx(0.6e-6, abs=2e-12)


def test_steady_residual_of_a_short_half_unit():
    # a half unit of 0.4 uA takes code 1 from 0.4 uA of light, 0.6 uA short of it
    assert search.steady_residual(ideal(half_a=0.4e-6)) == pytest.approx(0.6e-6, abs=2e-12)


# ---------------------------------------------------------------- bad inputs
@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_out_that_is_not_finite_fails(value):
    with pytest.raises(ModelError):
        search.search(lambda trial, times: np.full(len(times), value), 0.0)


def test_out_of_the_wrong_length_fails():
    with pytest.raises(ModelError):
        search.search(lambda trial, times: np.full(3, model.VCM), 0.0, beat=True)


@pytest.mark.parametrize("change", [{"half_a": None}, {"half_a": -0.5e-6}, {"tia_offset_v": float("nan")},
                                    {"comparator_offset_v": "9m"}, {"comparator_offset_v": -9e-3}])
def test_garbled_search_parameter_fails(change):
    with pytest.raises(ModelError):
        ideal(**change)
