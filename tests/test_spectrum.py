# ----------------------------------------------------------------------------
# test_spectrum.py : in-band SNDR and decision count
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from model import combiner, ideal, spectrum

LENGTH = 2**20
TONE_BIN = 513
AMPLITUDE = 0.5
SIGMA = 1e-2


def white_record(sigma=SIGMA, seed=7):
    rng = np.random.default_rng(seed)
    ticks = np.arange(LENGTH)
    tone = AMPLITUDE * np.sin(2 * np.pi * TONE_BIN * ticks / LENGTH)
    return tone + sigma * rng.standard_normal(LENGTH)


def expected_db(sigma=SIGMA):
    band_bins = int(spectrum.BAND_HZ * LENGTH / spectrum.FS2)
    in_band = band_bins + 1 - spectrum.DC_BINS
    return 10 * np.log10((AMPLITUDE**2 / 2) / (sigma**2 * in_band / (LENGTH / 2)))


# ------------------------------------------------------------ known answers
def test_white_noise_gives_its_in_band_share():
    assert spectrum.sndr_db(white_record(), TONE_BIN) == pytest.approx(expected_db(), abs=0.5)


def test_doubled_noise_power_costs_three_db():
    louder = spectrum.sndr_db(white_record(SIGMA * np.sqrt(2)), TONE_BIN)
    assert louder == pytest.approx(expected_db() - 3.01, abs=0.5)


def test_band_edge_is_the_fs2_band():
    narrow = spectrum.sndr_db(white_record(), TONE_BIN, band_hz=spectrum.BAND_HZ / 2)
    assert narrow == pytest.approx(expected_db() + 3.0, abs=0.6)


def test_noise_out_of_band_is_not_counted():
    ticks = np.arange(LENGTH)
    record = white_record() + 0.1 * np.sin(2 * np.pi * 16000 * ticks / LENGTH)
    assert spectrum.sndr_db(record, TONE_BIN) == pytest.approx(expected_db(), abs=0.5)


def test_ideal_cascade_beats_its_first_stage():
    cycles = 1040
    u = 0.5 * np.sin(2 * np.pi * 3 * np.arange(cycles) / 1024)
    v1, v2 = ideal.simulate(u, cycles)
    code = combiner.code_of_g(ideal.nominal_g())
    cascade = spectrum.sndr_db(combiner.combine(v1, v2, code)[64:] / 128.0, 3)
    first = spectrum.sndr_db(v1[64:].astype(float), 3)
    dead = ideal.simulate(u, cycles, stage2=0.0)
    without = spectrum.sndr_db(combiner.combine(*dead, code)[64:] / 128.0, 3)
    assert cascade > 80 > first + 20
    assert without < first + 6


# ------------------------------------------------------------ bad records
def test_garbled_record_fails():
    record = white_record()
    record[100] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(record, TONE_BIN)


def test_short_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(np.ones(16), 3)


def test_tone_outside_the_band_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(white_record(), 4 * TONE_BIN)


# ------------------------------------------------------------ decisions
def test_wrong_decisions_beyond_the_margin_are_counted():
    states = np.array([0.3, -0.2, 0.005, -0.004, 0.1, -0.1])
    bits = np.array([1, 1, -1, 1, -1, -1])
    assert spectrum.wrong_decisions(states, bits) == 2
    assert spectrum.wrong_decisions(-states, -bits) == 2
    assert spectrum.wrong_decisions(states, bits, margin=0.0) == 4


def test_decisions_of_another_length_fail():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.wrong_decisions(np.zeros(4), np.ones(5))


# ------------------------------------------------------------ sine reference
def test_sine_reference_of_ideal_stages(capsys, monkeypatch):
    from benches import sine_run
    monkeypatch.setenv("SINE_CYCLES", "1024")
    monkeypatch.setenv("SINE_DBFS", "-6")
    sine_run.ideal_main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ideal_sndr_db"]) > 72
    assert float(printed["ideal_sndr_best_db"]) >= float(printed["ideal_sndr_db"])
    assert abs(int(printed["ideal_best_code"]) - 120) <= 8


# ------------------------------------------------------------ stage-1 steps
def test_stage1_steps_off_their_equation_are_counted():
    v1, _ = ideal.simulate(0.3, 64)
    frames = np.arange(0, len(v1), ideal.N_RATE)
    x1 = np.zeros(len(frames))
    for n in range(1, len(frames)):
        x1[n] = x1[n - 1] + 0.5 * (0.3 - v1[frames[n - 1]])
    assert spectrum.step_misses(x1, v1[frames], 0.3, 0.5) == 0
    x1[20:] -= 0.05 * v1[frames[19]]     # one DAC step short by a tenth
    assert spectrum.step_misses(x1, v1[frames], 0.3, 0.5) == 1


def test_stage1_steps_of_another_length_fail():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.step_misses(np.zeros(4), np.ones(5), 0.0, 0.5)
