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
        "stage1_fit_a": 1.0, "stage1_fit_b": 0.5, "stage1_fit_c": 0.5, "stage1_fit_k_fs": 0.0,
        "stage1_fit_square": 0.0, "stage1_fit_cube": 0.0, "stage1_fit_white_fs": 0.0,
        "ota1_out_noise_v": 0.0, "ota1_in_noise_band_v": 0.0, "ota2_out_noise_v": 0.0,
        "noise_band_low_hz": 62.5, "noise_band_high_hz": 2000.0,
        "cs1_top_sampling_f": 500e-15, "cs1_top_parasitic_f": 0.0,
        "cs2_top_sampling_f": 95e-15, "cs2_top_parasitic_f": 0.0,
        "ota1_swing_fs": 1.1, "ota2_swing_fs": 1.1,
        "cmp1_offset_v": 0.0, "cmp2_offset_v": 0.0, "dither_step_v": 0.3,
    }
    for name in ("ota1", "ota2"):
        for index in range(blocks.ERROR_DEGREE + 1):
            figures[f"{name}_error_{index}"] = 0.0
    return figures


def peak_sndr(params, code):
    result = modulator.sweep(params, code, levels_dbfs=(-6.0,), cycles=SWEEP_CYCLES,
                             signal_bin=SWEEP_BIN, records=2)
    return result.sndr_db[0]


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
    assert params.stage1_pole == pytest.approx(1.0, abs=1e-12)


# ------------------------------------------------------------ noise referral
# Hand calculation at 300 K: Cs1 = 500 fF with 60 fF or 120 fF on its top
# plate refers ota1's sampled 200 uV (closed with beta) by 1.12 or 1.24, and
# its 10 uV in band, spread over fs1 / 2 from 62.5 Hz to 2 kHz, likewise.
@pytest.mark.parametrize("parasitic, ratio", [(60e-15, 1.12), (120e-15, 1.24)])
def test_ota1_noise_is_referred_through_the_top_plate(parasitic, ratio):
    figures = nominal_figures()
    figures.update(cs1_top_parasitic_f=parasitic, ota1_out_noise_v=200e-6,
                   ota1_in_noise_band_v=10e-6)
    terms = blocks.noise_terms(figures, temp=26.85)
    assert terms["noise1_refer"] == pytest.approx(ratio**2)
    assert terms["noise1_amp_sampled_fs"] == pytest.approx(200e-6 * blocks.BETA1 * ratio / 0.8)
    spread = 128e3 / (2000 - 62.5)
    assert terms["noise1_amp_band_fs"] == pytest.approx(10e-6 * np.sqrt(spread) * ratio / 0.8)
    total = np.sqrt(terms["noise1_ktc_fs"] ** 2 + terms["noise1_amp_sampled_fs"] ** 2
                    + terms["noise1_amp_band_fs"] ** 2)
    assert blocks.parameters(figures, temp=26.85).noise1_fs == pytest.approx(total)


def int1_netlist(parasitic_ff):
    """Five Cs1 units a side, each top plate with its wiring to ground."""
    lines = [".subckt antrate_int1 inp sump sumn vcmi vssa p1e p2e"]
    for side, summing in (("a", "sumn"), ("b", "sump")):
        lines += [f"xs{side}{unit} t{side} b{side} sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07"
                  for unit in range(5)]
        lines += [f"xp{side} t{side} p1e vcmi vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15",
                  f"xq{side} t{side} p2e {summing} vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15",
                  f"cw{side} t{side} vssa {parasitic_ff}f"]
    return "\n".join(lines + [".ends antrate_int1"])


# Hand calculation at 300 K, 4kT (Cs1 + Ctop) / Cs1^2 over 0.8 V: at the
# typical density (2.0 fF/um2, edge 0.15 um) Cs1 is 5 x 2.0 x 7.22^2 =
# 521.28 fF, at cap low (1.78 fF/um2, edge 0.055 um) 5 x 1.78 x 7.125^2 =
# 451.81 fF; with 50 fF or 100 fF on the top plate kT/C is 2.3329e-4,
# 2.4328e-4, 2.5226e-4 and 2.6453e-4 FS.
@pytest.mark.parametrize("density, edge, parasitic_ff, cs1, ktc", [
    (2.0e-15, 0.15, 50, 521.28e-15, 2.3329e-4),
    (2.0e-15, 0.15, 100, 521.28e-15, 2.4328e-4),
    (1.78e-15, 0.055, 50, 451.81e-15, 2.5226e-4),
    (1.78e-15, 0.055, 100, 451.81e-15, 2.6453e-4),
])
def test_ktc_is_referred_through_the_top_plate_at_the_corner_density(density, edge, parasitic_ff,
                                                                      cs1, ktc):
    sides = blocks.top_plates(int1_netlist(parasitic_ff), "antrate_int1", density, edge)
    figures = nominal_figures()
    figures.update(cs1_top_sampling_f=np.mean([side["sampling_f"] for side in sides]),
                   cs1_top_parasitic_f=np.mean([side["parasitic_f"] for side in sides]))
    assert figures["cs1_top_sampling_f"] == pytest.approx(cs1, rel=1e-4)
    terms = blocks.noise_terms(figures, temp=26.85)
    assert terms["noise1_ktc_fs"] == pytest.approx(ktc, rel=1e-4)
    assert blocks.parameters(figures, temp=26.85).noise1_fs == pytest.approx(ktc, rel=1e-4)


def test_mim_density_and_edge_come_back_from_two_units():
    small = design.mim_farad(4.6, 4.6, 1.78e-15, 0.055)
    large = design.mim_farad(20.0, 20.0, 1.78e-15, 0.055)
    density, edge = design.mim_density(4.6, small, 20.0, large)
    assert density == pytest.approx(1.78e-15, rel=1e-9)
    assert edge == pytest.approx(0.055, abs=1e-9)


def test_top_plates_without_the_corner_density_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(int1_netlist(50))
    with pytest.raises(blocks.BenchError):
        blocks.parasitics(netlist, {"b1_diff": 0.5})


# Stage 2 samples on Cs2 + Cd2 = 95 fF with 5 fF of wiring and is referred
# through Cs2 = 45 fF, then read at Cs2 / Cd2 = 0.9: 4kT 100 fF / (45 fF)^2
# at 300 K is 1.1307e-3 FS at the input, 1.0176e-3 FS as read.
def test_stage2_noise_is_referred_through_both_capacitors_and_the_top_plate():
    figures = nominal_figures()
    figures.update(cs2_top_parasitic_f=5e-15, ota2_out_noise_v=1e-3)
    terms = blocks.noise_terms(figures, temp=26.85)
    cs2 = 95e-15 * 0.9 / 1.9
    assert terms["noise2_refer"] == pytest.approx((100e-15 / cs2) ** 2)
    assert terms["noise2_amp_sampled_fs"] == pytest.approx(1e-3 * blocks.BETA2 * 100e-15 / cs2 / 0.8 * 0.9)
    assert terms["noise2_ktc_fs"] == pytest.approx(1.0176e-3, rel=1e-4)


NETLIST = """
.subckt antrate_int1 inp sump sumn vcmi vssa p1e p2e
xs1 ta ba sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xs2 ta ba sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xs3 tb bb sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xs4 tb bb sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
x1 ta p1e vcmi vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
x2 ta p2e sumn vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
x3 tb p1e vcmi vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
x4 tb p2e
+ sump vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
cw1 ta vssa 10f
cw2 ta ba 5e-15
cw3 sumn ta 7e-15
cw4 ta sump 3e-15
cw5 tb vssa 20f
.ends antrate_int1
"""


def test_top_plate_parasitic_leaves_out_its_own_plates_and_summing_node():
    sides = {side["node"]: side for side in blocks.top_plates(NETLIST, "antrate_int1", 2e-15, 0.15)}
    unit = 2e-15 * (7.07 + 0.15) ** 2
    assert sides["ta"]["sampling_f"] == pytest.approx(2 * unit)
    assert sides["ta"]["parasitic_f"] == pytest.approx(10e-15 + 2 * 3e-15)
    assert sides["tb"]["parasitic_f"] == pytest.approx(20e-15)


def test_a_cell_without_top_plates_fails():
    with pytest.raises(blocks.BenchError):
        blocks.top_plates(NETLIST.replace("vcmi", "vcm"), "antrate_int1", 2e-15, 0.15)


# ------------------------------------------------------------ stage-1 fit
def stage1_steps(cube=0.0, white=0.0, cycles=60, seed=3):
    u, v1 = blocks.stage1_pattern(cycles, seed)
    rng = np.random.default_rng(seed)
    x1 = np.zeros(cycles + 1)
    for n in range(cycles):
        step = u[n] - v1[n]
        x1[n + 1] = (1.0002 * x1[n] + 0.501 * u[n] - 0.5012 * v1[n] + 1e-4
                     + cube * step**3 + white * rng.standard_normal())
    return x1, u, v1


def test_stage1_fit_returns_its_update():
    fit = blocks.stage1_fit(*stage1_steps())
    assert (fit["a"], fit["b"], fit["c"], fit["k_fs"]) == pytest.approx((1.0002, 0.501, 0.5012, 1e-4))
    assert fit["rms_fs"] < 1e-12 and fit["white_fs"] < 1e-12


def test_stage1_fit_keeps_a_cube_that_correlates():
    fit = blocks.stage1_fit(*stage1_steps(cube=2e-4, white=2e-5))
    assert fit["cube"] == pytest.approx(2e-4, rel=0.1)
    assert fit["white_fs"] == pytest.approx(2e-5, rel=0.3)
    assert fit["rms_fs"] > 2 * fit["white_fs"]


def test_stage1_fit_carries_an_uncorrelated_rest_as_white():
    fit = blocks.stage1_fit(*stage1_steps(white=1.5e-4))
    assert fit["square"] == 0.0 and fit["cube"] == 0.0
    assert fit["white_fs"] == pytest.approx(1.5e-4, rel=0.3)
    assert fit["b"] == pytest.approx(0.501, abs=1e-4)


def test_stage1_residual_reaches_the_model():
    figures = nominal_figures()
    figures.update(stage1_fit_cube=3e-4, stage1_fit_white_fs=1e-4)
    params = blocks.parameters(figures)
    assert params.stage1_residual_cube == 3e-4
    assert params.stage1_residual_fs == 1e-4
    code = design.nominal_code()
    assert peak_sndr(params, code) < peak_sndr(modulator.Parameters(), code) - 3


# ------------------------------------------------------------ stage-1 pole
def leaky_figures(fitted_a, error):
    """Extracted-core figures at tt, with ota1's error polynomial given."""
    figures = nominal_figures()
    figures.update(stage1_fit_a=fitted_a, stage1_fit_b=0.5012, stage1_fit_c=0.5016,
                   stage1_fit_k_fs=1e-4)
    for index, value in enumerate(error):
        figures[f"ota1_error_{index}"] = value
    return figures


# With a linear error e1 x, one step of the model gives
# a = pole (1 - e1 (1 + b1 + p)) + e1 (1 + p), so the pole is a plus about e1 b1.
def test_stage1_pole_leaves_out_the_linear_leak():
    e1 = 2.5e-4
    params = blocks.parameters(leaky_figures(1.0006, (0.0, e1)))
    b1, p = params.b1, blocks.SUM1_PARASITIC
    expected = (1.0006 - e1 * (1 + p)) / (1 - e1 * (1 + b1 + p))
    assert params.stage1_pole == pytest.approx(expected, abs=1e-9)
    assert params.stage1_pole - 1.0006 == pytest.approx(e1 * b1, rel=0.01)


# A doubled leak or one of the wrong sign moves the model's a by 1.25e-4 or
# more here, against 1e-6 allowed.
@pytest.mark.parametrize("fitted_a", [1.0006, 1.00073, 0.99988])
def test_model_stage1_reproduces_the_fitted_pole(fitted_a):
    params = blocks.parameters(leaky_figures(fitted_a, (0.0, 2.5e-4, 0.0, 1.5e-4, 0.0, 4e-5)))
    u, v1 = blocks.stage1_pattern()
    x1 = modulator.stage1_states(params, u, v1)
    fit = blocks.stage1_fit(x1, u, v1, terms=())
    assert fit["a"] == pytest.approx(fitted_a, abs=1e-6)
    assert params.stage1_pole - fitted_a > 1e-4


def test_stage1_alone_follows_the_modulator():
    params = blocks.parameters(leaky_figures(1.0006, (0.0, 2.5e-4, 0.0, 1.5e-4)))
    params.stage1_residual_cube = 2e-5
    params.noise1_fs = params.noise2_fs = 0.0
    frames = 400
    u = 0.6 * np.sin(2 * np.pi * np.arange(frames) / 97)
    v1, _, x1, _ = modulator.simulate(u, frames, params, states=True)
    alone = modulator.stage1_states(params, u, v1[::modulator.N_RATE], params.x1_start_fs)
    assert np.array_equal(alone[:frames], x1[::modulator.N_RATE])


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


# ------------------------------------------------------------ sweep
def test_seeds_differ_by_corner_and_sample_and_repeat():
    seeds = {modulator.run_seed(corner, sample)
             for corner in ("tt", "ss_cold", "ss_hot", "ff_hot") for sample in range(9)}
    assert len(seeds) == 36
    assert modulator.run_seed("tt", 3) == modulator.run_seed("tt", 3)


def test_sweep_takes_its_peak_on_the_means_within_the_range():
    params = modulator.Parameters(noise1_fs=1e-3, noise_seed=5)
    levels = (-6.0, -0.92, -0.5)
    result = modulator.sweep(params, design.nominal_code(), levels_dbfs=levels,
                             cycles=SWEEP_CYCLES, signal_bin=SWEEP_BIN, records=3)
    assert result.record_sndr_db.shape == (3, 3)
    assert np.all(result.sndr_min_db <= result.sndr_db)
    assert np.all(result.sndr_db <= result.sndr_max_db)
    assert levels[result.peak()] != -0.5
    assert 10 ** (levels[result.peak()] / 20) <= modulator.INPUT_RANGE_FS


def test_tone_puts_its_fifth_harmonic_in_band():
    frequency = modulator.SIGNAL_BIN * modulator.FS1 / modulator.RECORD_CYCLES
    assert 5 * frequency < spectrum.BAND_HZ
    assert modulator.SIGNAL_BIN <= 12


def test_spectrum_of_the_model_is_coherent():
    u, _ = modulator.tone(LEVEL, SWEEP_CYCLES, SWEEP_BIN)
    assert len(u) == SWEEP_CYCLES + 16
    assert spectrum.sndr_db(u[16:], SWEEP_BIN, rate=spectrum.FS1) > 100
