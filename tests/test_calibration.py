# ----------------------------------------------------------------------------
# test_calibration.py : LMS start frames in the bench and the model
# ----------------------------------------------------------------------------
import shutil

import numpy as np
import pytest

from benches import lms as bench
from model import ideal, lms, modulator, spectrum


# ---------------------------------------------------------------- bench
def test_each_start_frame_is_released_at_its_own_phase():
    releases = [bench.release_for(frame) for frame in bench.START_FRAMES]
    assert [bench.start_frame(release) for release in releases] == list(bench.START_FRAMES)
    assert len(bench.START_FRAMES) >= 8
    assert {release % 4 for release in releases} == {0, 1, 2, 3}
    assert min(releases) >= bench.RELEASE_FIRST


def test_span_cases_carry_every_offset():
    names = [name for name, _ in bench.cases()]
    for span in ("-35%", "-30%", "+30%", "+35%"):
        runs = [name for name in names if name.startswith(f"span{span}_")]
        assert len(runs) == len(bench.SPAN_OFFSETS) == 7
    offsets = sorted(stages["offset"] for name, stages in bench.cases() if name.startswith("span+30%"))
    assert offsets[0] == pytest.approx(-bench.OFFSET_3SIGMA)
    assert offsets[-1] == pytest.approx(bench.OFFSET_3SIGMA)


def test_best_code_search_agrees_with_the_full_search():
    stages = dict(stage2=bench.stage2_for(bench.G_START * 1.3), offset=bench.OFFSET_3SIGMA / 3)
    frames = bench.SINE_FRAMES + bench.SINE_LEAD
    n = np.arange(frames) - bench.SINE_LEAD
    u = bench.SINE_AMPLITUDE * np.sin(2 * np.pi * bench.SINE_BIN * n / bench.SINE_FRAMES)
    v1, v2 = ideal.simulate(u, frames, **stages)
    full = spectrum.best_code(v1, v2, bench.SINE_BIN, ideal.N_RATE * bench.SINE_LEAD)[0]
    assert bench.best_code(stages) == full


@pytest.mark.skipif(shutil.which("vvp") is None, reason="Icarus is not installed")
def test_runs_in_one_process_are_reset_between_them(tmp_path):
    stages = dict(stage2=bench.stage2_for(bench.G_START * 0.8), offset=bench.OFFSET_3SIGMA)
    frame = 3
    v1, v2 = bench.streams(stages, frame)
    logic = bench.Logic(tmp_path)
    for phase in range(4):
        logic.add(f"phase{phase}", v1, v2, 4 * frame - 6 + phase)
    rows = logic.run()
    origin = 4 * frame
    model = lms.calibrate(v1[origin:], v2[origin:])
    for phase in range(4):
        assert np.array_equal(rows[f"phase{phase}"][origin:], rows["phase0"][origin:])
    assert rows["phase3"][origin + lms.LAST_TICK, 4] == model.code


# ---------------------------------------------------------------- model
def test_model_calibrates_from_each_start_frame():
    params = modulator.Parameters(dither_step_fs=0.375, stage1_offset_fs=2e-3)
    results = modulator.calibration(params, start_frames=3)
    assert len(results) == 3
    assert modulator.calibrated_code(params) == (results[0].code, results[0].cycles)

    # the side-by-side run of frame 2 against that frame alone
    frames = -(-lms.CAL_TICKS // modulator.N_RATE)
    bits = np.asarray(lms.dither_bits(frames), dtype=float)
    bits[0] = 0.0
    dither = np.concatenate([np.zeros(2), bits])
    v1, v2 = modulator.simulate(0.0, frames + 2, params, dither=dither)
    alone = lms.calibrate(v1[8:].astype(int), v2[8:].astype(int))
    assert results[2].code == alone.code
    assert np.array_equal(results[2].trajectory, alone.trajectory)


def test_start_frames_land_near_the_nominal_code():
    from model import design
    params = modulator.Parameters(dither_step_fs=0.375, stage1_offset_fs=2e-3)
    codes = [result.code for result in modulator.calibration(params)]
    assert len(codes) == modulator.CAL_START_FRAMES >= 8
    assert max(abs(code - design.nominal_code()) for code in codes) <= 6


def test_landing_loss_is_measured_on_the_sweep_records():
    from model import design
    params = modulator.Parameters(noise1_fs=1e-4)
    code = design.nominal_code()
    sweep = modulator.sweep(params, code, levels_dbfs=(-20.0, -6.0), cycles=1024, signal_bin=5,
                            records=2)
    assert sweep.sndr_at(1, code) == pytest.approx(sweep.sndr_db[1], abs=1e-9)
    best, best_sndr = sweep.best_code(1)
    assert best_sndr == pytest.approx(sweep.sndr_at(1, best))
    assert best_sndr >= max(sweep.sndr_at(1, landing) for landing in (code - 6, code, code + 6))
