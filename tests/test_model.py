# ----------------------------------------------------------------------------
# test_model.py : behavioural modulator and its parameter reader
# ----------------------------------------------------------------------------
import dataclasses

import numpy as np
import pytest

from model import blocks, design, ideal, modulator, spectrum

FRAMES = 2000
SWEEP_CYCLES = 2048
SWEEP_BIN = 5
LEVEL = 10 ** (-6 / 20)


def nominal_figures():
    """Block figures of ideal blocks, as the benches print them."""
    figures = {
        "b1_a": 0.5, "b1_b": 0.5, "b1_diff": 0.5,
        "cs2_ci2_a": 0.45, "cs2_ci2_b": 0.45, "cs2_ci2_diff": 0.45,
        "cd2_ci2_a": 0.5, "cd2_ci2_b": 0.5,
        "r_1": 0.9, "r_2": 0.9, "r_3": 0.9, "r_4": 0.9,
        "gain": 0.45, "dac_gain": 0.5, "track_err_pct": 0.0,
        "stage1_fit_b": 0.5, "stage1_fit_c": 0.5, "stage1_fit_k_fs": 0.0,
        "ota1_out_noise_v": 0.0, "ota1_in_noise_band_v": 0.0, "ota2_out_noise_v": 0.0,
        "ota1_swing_fs": 1.1, "ota2_swing_fs": 1.1,
        "cmp1_offset_v": 0.0, "cmp2_offset_v": 0.0, "dither_step_v": 0.3,
    }
    for name in ("ota1", "ota2"):
        for index in range(blocks.ERROR_DEGREE + 1):
            figures[f"{name}_error_{index}"] = 0.0
    return figures


def peak_sndr(params, code):
    sndr, _ = modulator.sweep(params, code, levels_dbfs=(-6.0,), cycles=SWEEP_CYCLES,
                              signal_bin=SWEEP_BIN)
    return sndr[0]


# ------------------------------------------------------------ ideal stages
def test_ideal_parameters_reproduce_the_ideal_model():
    rng = np.random.default_rng(11)
    u = rng.uniform(-0.9, 0.9, FRAMES)
    expected = ideal.simulate(u, FRAMES)
    found = modulator.simulate(u, FRAMES, modulator.Parameters())
    for reference, result in zip(expected, found):
        assert np.array_equal(reference, result)


def test_runs_side_by_side_equal_single_runs():
    rng = np.random.default_rng(12)
    inputs = rng.uniform(-0.9, 0.9, (3, 300))
    batch = modulator.simulate(inputs, 300)
    for row in range(3):
        single = modulator.simulate(inputs[row], 300)
        assert np.array_equal(batch[0][row], single[0])
        assert np.array_equal(batch[1][row], single[1])


# ------------------------------------------------------------ effects
def test_stage1_leak_lowers_sndr():
    code = design.nominal_code()
    clean = peak_sndr(modulator.Parameters(), code)
    leaky = peak_sndr(modulator.Parameters(stage1_pole=0.99), code)
    assert leaky < clean - 3


def test_interstage_gain_error_lowers_sndr():
    code = design.nominal_code()
    clean = peak_sndr(modulator.Parameters(), code)
    off = peak_sndr(modulator.Parameters(settle2_read=0.05), code)
    assert off < clean - 3


def test_noise_lowers_sndr_and_repeats_with_its_seed():
    code = design.nominal_code()
    noisy = modulator.Parameters(noise1_fs=3e-3, noise_seed=4)
    assert peak_sndr(noisy, code) < peak_sndr(modulator.Parameters(), code) - 3
    assert peak_sndr(noisy, code) == peak_sndr(dataclasses.replace(noisy), code)


def test_calibration_reaches_the_nominal_code_with_ideal_stages():
    params = modulator.Parameters(dither_step_fs=0.375)
    code, cycles = modulator.calibrated_code(params)
    assert abs(code - design.nominal_code()) <= 6
    assert cycles <= 4096


def test_decoded_mean_of_ideal_stages_is_the_input():
    mean = modulator.decoded_mean(modulator.Parameters(), design.nominal_code(), u=0.3)
    assert mean == pytest.approx(0.3, abs=2e-3)


# ------------------------------------------------------------ parameter reader
def test_nominal_figures_give_ideal_ratios():
    params = blocks.parameters(nominal_figures())
    assert params.b1 == pytest.approx(0.5)
    assert params.cs2_over_cd2 == pytest.approx(0.9)
    assert params.dither_step_fs == pytest.approx(0.375)
    assert params.settle2_read == pytest.approx(0.0, abs=1e-12)
    assert params.stage1_offset_fs == 0.0


def test_a_missing_figure_fails_the_reader():
    figures = nominal_figures()
    del figures["r_3"]
    with pytest.raises(KeyError):
        blocks.parameters(figures)


@pytest.mark.parametrize("printed", [
    "b1_a = 0.5\n",
    "b1_a = 0.5\nb1_b = nan\n",
    "b1_a = 0.5\nb1_b = 0.5.1\n",
    "b1_a = 0.5\nb1_b = \n",
    "b1_a = 0.5\nb1_b = 0.5\nb1_b = 0.5\n",
])
def test_a_missing_or_garbled_printed_figure_fails(printed):
    with pytest.raises(blocks.BenchError):
        blocks.read_figures(printed, ["b1_a", "b1_b"], "caps")


def test_a_template_field_left_open_fails(tmp_path):
    with pytest.raises(blocks.BenchError):
        blocks.render("caps", {"HEADER": tmp_path / "header.spice"})


def test_a_sweep_without_a_swing_end_fails():
    swing = np.linspace(-1.0, 1.0, 41)
    with pytest.raises(blocks.BenchError):
        blocks.transfer(swing, swing / 4000.0, "ota1")


def test_spectrum_of_the_model_is_coherent():
    u, _ = modulator.tone(LEVEL, SWEEP_CYCLES, SWEEP_BIN)
    assert len(u) == SWEEP_CYCLES + 16
    assert spectrum.sndr_db(u[16:], SWEEP_BIN, rate=spectrum.FS1) > 100
