# ------------------------------------------------------------------
# test_records.py  known answers for the PPG records
# ------------------------------------------------------------------
import functools
import math
from pathlib import Path

import numpy as np
import pytest

from calla import model, records, search
from calla.model import ModelError

PARAMS = Path(__file__).parent / "cases" / "model_params.json"
approx = functools.partial(pytest.approx, rel=1e-6, abs=0)
BAND = 20e3 - 1
RATE, LENGTH = 65536.0, 2 ** 20

# a coarse grid for the search's light alone, which needs no audio band
SEARCH_RATE = 8192.0
SEARCH_LENGTH = 2 ** 16


# ---------------------------------------------------------------- noise synthesis
def test_records_are_long_and_hold_the_band():
    assert records.LENGTH / records.RATE >= 60
    assert records.RATE / 2 > 20e3


def test_synthesised_white_noise_has_its_rms():
    samples = records.synthesise(lambda f: np.full_like(f, 1e-12), RATE, LENGTH, seed=5)
    assert np.std(samples) == approx(1e-12 * math.sqrt(RATE / 2), rel=0.02)
    assert records.band_rms(samples, RATE) == approx(1e-12 * math.sqrt(BAND), rel=0.02)


def test_synthesised_flicker_noise_has_its_rms():
    samples = records.synthesise(lambda f: np.sqrt(1e-24 / f), RATE, LENGTH, seed=6)
    assert records.band_rms(samples, RATE) == approx(math.sqrt(1e-24 * math.log(20e3)), rel=0.05)
    # equal power in every decade
    for low in (10, 100, 1000):
        assert records.band_rms(samples, RATE, low, 10 * low) == approx(math.sqrt(1e-24 * math.log(10)), rel=0.1)


def test_band_rms_of_a_sine():
    time = np.arange(LENGTH) / RATE
    samples = 3e-9 * np.sin(2 * math.pi * 1000 * time) + 1e-9 * np.sin(2 * math.pi * 25e3 * time) + 5e-9
    assert records.band_rms(samples, RATE) == approx(3e-9 / math.sqrt(2), rel=1e-6)
    assert records.band_rms(samples, RATE, 2e3, 30e3) == approx(1e-9 / math.sqrt(2), rel=1e-6)


def test_record_shorter_than_the_band_fails():
    with pytest.raises(ModelError):
        records.band_rms(np.ones(1024), RATE)


# ---------------------------------------------------------------- search at the start of a record
def test_each_record_finds_the_code_nearest_its_dc():
    parameters = model.load(PARAMS)
    found = [records.record_search(parameters, record, RATE, LENGTH) for record in records.RECORDS]
    assert [code for code, _, _ in found] == [7, 3, 1]
    for record, (code, residual, _) in zip(records.RECORDS, found):
        mean = np.mean(records.photocurrent(record, np.arange(LENGTH) / RATE))
        assert residual == approx(mean - code * 9.985e-7, rel=1e-9)
        assert abs(residual) < 0.5e-6


def test_median_error_of_a_skewed_light(monkeypatch):
    # u**2 over a uniform phase u has mean 1/3 and median 1/4
    light = lambda record, time: 3.0e-6 + 1e-6 * (np.asarray(time) * 10.0 % 1) ** 2
    monkeypatch.setattr(records, "photocurrent", light)
    parameters = model.load(PARAMS)
    code, residual, median_error = records.record_search(parameters, records.RECORDS[1], SEARCH_RATE, SEARCH_LENGTH)
    assert code == 3
    assert median_error == pytest.approx(-1e-6 / 12, rel=0.02)
    assert residual == pytest.approx(3.0e-6 + 1e-6 / 3 - 3 * 9.985e-7, rel=0.01)


@pytest.mark.parametrize("current, code", [(3.47e-6, 4), (3.53e-6, 3)])
def test_record_takes_the_worse_comparator_sign(monkeypatch, current, code):
    # both lie between the thresholds of trial code 4 at +9 mV (3.458 uA) and at -9 mV (3.549 uA), 3.47 uA
    # nearer the first and 3.53 uA nearer the second, so each sign is the worse once
    monkeypatch.setattr(records, "photocurrent", lambda record, time: np.full(np.shape(time), current))
    parameters = model.load(PARAMS)
    assert search.threshold(parameters, 4, 9e-3) < current < search.threshold(parameters, 4, -9e-3)
    found = records.record_search(parameters, records.RECORDS[1], SEARCH_RATE, SEARCH_LENGTH)
    assert found[0] == code
    assert found[1] == approx(current - code * 9.985e-7, rel=1e-9)
    assert found[2] == pytest.approx(0.0, abs=1e-15)


def test_search_light_spans_the_search_and_carries_noise():
    parameters = model.load(PARAMS)
    record = records.RECORDS[2]
    time, current, out = records.search_light(parameters, record, SEARCH_RATE)
    assert time[-1] >= search.search_span(beat=True)
    clean = 0.8 - parameters.transimpedance_ohm * current
    assert np.mean(out - clean) == pytest.approx(0.0, abs=1e-6)
    assert 0 < np.std(out - clean) < 1e-4


# ---------------------------------------------------------------- records
def test_record_measures_the_model_noise_and_cancels_the_dc():
    parameters = model.load(PARAMS)
    record = records.RECORDS[0]
    time, out, clean = records.make_record(parameters, record, 7, RATE, LENGTH)
    residual = np.mean(records.photocurrent(record, time)) - 7 * 9.985e-07
    assert np.mean(clean) == approx(0.8 - parameters.transimpedance_ohm * residual, abs=1e-9)
    assert np.std(out - clean) > 0
    figures = records.record_figures(parameters, record, RATE, LENGTH)
    assert figures["code"] == 7
    expected = model.in_rms(parameters, 7)[0]
    assert figures["in_rms_pa"] == approx(expected * 1e12, rel=0.05)
    assert figures["dr_db"] == approx(20 * math.log10(2e-6 / math.sqrt(2) / expected), abs=0.5)
    # the host's 99 pA against the IP's 126 pA at full code costs 2.1 dB
    host = model.in_rms(parameters, 7, host=True)[0]
    assert figures["dr_host_db"] == approx(figures["dr_db"] - 20 * math.log10(host / expected), abs=0.3)
    assert figures["dr_host_db"] < figures["dr_db"] - 1.5


def test_record_with_the_host_allowance():
    parameters = model.load(PARAMS)
    record = records.RECORDS[1]
    figures = records.record_figures(parameters, record, RATE, LENGTH)
    own = model.in_rms(parameters, 3)[0]
    with_host = model.in_rms(parameters, 3, host=True)[0]
    assert with_host > 1.03 * own
    assert figures["in_host_rms_pa"] == approx(with_host * 1e12, rel=0.03)
    assert figures["in_rms_pa"] == approx(own * 1e12, rel=0.03)
    assert figures["dr_host_db"] == approx(figures["dr_db"] - 20 * math.log10(figures["in_host_rms_pa"] / figures["in_rms_pa"]))


def test_host_allowance_leaves_the_record_alone_in_the_dark():
    parameters = model.load(PARAMS)
    _, own, _ = records.make_record(parameters, records.RECORDS[2], 0, RATE, LENGTH)
    _, with_host, _ = records.make_record(parameters, records.RECORDS[2], 0, RATE, LENGTH, host=True)
    assert np.array_equal(own, with_host)
