import math

import numpy as np
import pytest

from kokiva.linearity import LinearityError, code_density, read_codes, sndr_db, worst


def ramp(counts):
    return np.repeat(np.arange(len(counts)), counts)


def uniform_counts(hits=10):
    counts = np.full(256, hits)
    counts[0] = counts[255] = 3 * hits
    return counts


def test_ideal_ramp_is_flat():
    figures = code_density(ramp(uniform_counts()))
    assert np.allclose(figures["dnl"], 0.0)
    assert np.allclose(figures["inl"], 0.0)
    assert figures["missing"] == []


def test_wide_and_missing_code():
    counts = uniform_counts()
    counts[100] = 20
    counts[101] = 0
    figures = code_density(ramp(counts))
    assert figures["dnl"][100 - 1] == pytest.approx(1.0)
    assert figures["dnl"][101 - 1] == pytest.approx(-1.0)
    assert figures["missing"] == [101]
    assert figures["dnl_worst"] == pytest.approx(1.0)


def test_inl_sits_between_wide_and_narrow_codes():
    counts = uniform_counts()
    counts[100] = 15
    counts[101] = 5
    figures = code_density(ramp(counts))
    inl = dict(zip(figures["transitions"], figures["inl"]))
    assert inl[101] == pytest.approx(0.5)
    assert inl[100] == pytest.approx(0.0)
    assert inl[102] == pytest.approx(0.0)
    assert figures["inl_worst"] == pytest.approx(0.5)


def test_end_codes_are_left_out():
    counts = uniform_counts()
    counts[0] = 1000
    counts[255] = 1
    counts[1] = 14
    figures = code_density(ramp(counts))
    assert len(figures["dnl"]) == 254
    assert figures["dnl"][0] == pytest.approx(14 / (10 + 4 / 254) - 1)


def test_ramp_short_of_an_end_fails():
    counts = uniform_counts()
    counts[255] = 0
    with pytest.raises(LinearityError):
        code_density(ramp(counts))


@pytest.mark.parametrize("end", [0, 255])
def test_unreached_end_is_missing_when_the_ramp_overdrives(end):
    counts = uniform_counts()
    counts[end] = 0
    counts[128] = 0
    figures = code_density(ramp(counts), unreached_end_missing=True)
    assert figures["missing"] == sorted([end, 128])
    assert len(figures["dnl"]) == 254


@pytest.mark.parametrize("values", [[0.5, -0.8], [-0.8, 0.5]])
def test_worst_keeps_sign_in_either_order(values):
    assert worst(values) == -0.8


def test_sndr_of_known_harmonic():
    length, cycles = 4096, 1967
    phase = 2 * math.pi * cycles * np.arange(length) / length
    record = 128 + 100 * np.sin(phase) + 1.0 * np.sin(3 * phase)
    assert sndr_db(record, cycles) == pytest.approx(40.0, abs=1e-6)


def test_sndr_of_ideal_quantizer():
    length, cycles = 4096, 1967
    record = np.floor(128 + 127.5 * np.sin(2 * math.pi * cycles * np.arange(length) / length))
    assert sndr_db(record, cycles) == pytest.approx(6.02 * 8 + 1.76, abs=0.5)


def test_sndr_rejects_wrong_record():
    record = np.sin(2 * math.pi * 64 * np.arange(4096) / 4096)
    with pytest.raises(LinearityError):
        sndr_db(record, 64)
    with pytest.raises(LinearityError):
        sndr_db(record, 3000)
    with pytest.raises(LinearityError):
        sndr_db(record[:8], 1)


@pytest.mark.parametrize("text", ["", "12\nabc\n", "12\n256\n", "-1\n"])
def test_garbled_codes_fail(text):
    with pytest.raises(LinearityError):
        read_codes(text)


def test_codes_read():
    assert list(read_codes("0\n\n255\n17\n")) == [0, 255, 17]
