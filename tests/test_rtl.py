# ----------------------------------------------------------------------------
# test_rtl.py : the logic in Icarus against the Python combiner
# ----------------------------------------------------------------------------
import pathlib
import subprocess

import numpy as np
import pytest

from model import combiner, ideal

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
