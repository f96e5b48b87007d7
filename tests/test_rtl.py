# ----------------------------------------------------------------------------
# test_rtl.py : the logic in Icarus against the Python combiner
# ----------------------------------------------------------------------------
import pathlib
import subprocess

import numpy as np
import pytest

from model import combiner, ideal, lms

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "antrate_dig.sv", ROOT / "tests" / "rtl" / "combiner_tb.sv"]
FRAMES = 40


def run_logic(tmp_path, v1, v2, code, load):
    bits = ["{}{}".format(int(b2 > 0), int(b1 > 0)) for b1, b2 in zip(v1, v2)]
    (tmp_path / "stream.mem").write_text("\n".join(bits) + "\n")
    image = tmp_path / "combiner_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+ticks={len(v1)}",
                          f"+code={code}", f"+load={int(load)}"],
                         cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = np.loadtxt(tmp_path / "words.txt", dtype=int)
    assert rows.shape == (len(v1), 4)
    return rows


def test_words_match_the_python_combiner(tmp_path):
    v1, v2 = ideal.simulate(0.3, FRAMES)
    code = 123
    rows = run_logic(tmp_path, v1, v2, code, load=True)
    expected = combiner.combine(v1, v2, code)

    # The word after the fall of tick k carries the inputs up to tick k - 1,
    # and the pipelines need three edges after the release to be clear.
    settled = slice(combiner.DELAY_V1 + 8, None)
    assert np.array_equal(rows[1:, 0][settled], expected[:-1][settled])


def test_loaded_code_is_used_at_once_without_calibration(tmp_path):
    v1, v2 = ideal.simulate(0.1, 8)
    rows = run_logic(tmp_path, v1, v2, 77, load=True)
    assert np.all(rows[4:, 1] == 77)
    assert np.all(rows[:, 2] == 0)
    assert np.all(rows[4:, 3] == 1)


def test_release_without_load_asserts_calibration(tmp_path):
    v1, v2 = ideal.simulate(0.1, 8)
    rows = run_logic(tmp_path, v1, v2, 77, load=False)
    assert np.all(rows[4:, 2] == 1)
    assert np.all(rows[:, 3] == 0)
    assert np.all(rows[:, 1] != 77)


# ---------------------------------------------------------------- bit-true LMS
CAL_FRAMES = lms.CAL_CYCLES + 4
DITHER_STEP = 0.375


def dithered_streams(g_target, **stages):
    dither = lms.dither_bits(CAL_FRAMES)
    return ideal.simulate(0.0, CAL_FRAMES, stage2=ideal.nominal_g() / g_target,
                          dither=dither, dither_step=DITHER_STEP, **stages)


@pytest.mark.parametrize("mismatch", [0.27, -0.27])
def test_lms_converges_from_either_side(mismatch):
    g_target = combiner.g_of_code(lms.CODE_START) * (1 + mismatch)
    result = lms.calibrate(*dithered_streams(g_target))
    assert abs(result.code - (128 * g_target - combiner.GMIN_Q7)) <= 4
    assert len(result.trajectory) == lms.UPDATES
    assert result.cycles * 4 >= lms.CAL_TICKS
    assert result.cycles <= 4096


def test_lms_rejects_a_garbled_stream():
    v1, v2 = dithered_streams(2.7)
    garbled = v2.copy()
    garbled[1000] = 0
    with pytest.raises(lms.LmsError):
        lms.calibrate(v1, garbled)


def test_lms_rejects_a_short_stream():
    v1, v2 = dithered_streams(2.7)
    with pytest.raises(lms.LmsError):
        lms.calibrate(v1[:lms.LAST_TICK - 1], v2[:lms.LAST_TICK - 1])


def test_dither_is_maximal_length():
    period = 2**lms.LFSR_BITS - 1
    bits = lms.dither_bits(period + 64)
    assert set(np.unique(bits)) == {-1, 1}
    assert np.array_equal(bits[:64], bits[period:])
    assert int(np.sum(bits[:period])) == 1
