"""Tests of the loop-gain measurement on synthetic Tian probe data."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest
from measure import loop

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREQ = np.logspace(3, 9.5, 131)

# A loop that returns -A times the voltage at its input, with output
# impedance ZO on the amplifier side of the break and input impedance ZIN on
# the other. Its return ratio is A * ZIN / (ZIN + ZO).
ZO = 2e3
ZIN = 5e3


def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def exact_margin(gain, pole1, pole2):
    """Unity-gain frequency and phase margin of the two-pole loop, solved directly."""
    low, high = pole1, 1e12
    for _ in range(200):
        mid = math.sqrt(low * high)
        if abs(two_pole(mid, gain, pole1, pole2)) > 1:
            low = mid
        else:
            high = mid
    ugf = low
    pm = 180 - math.degrees(math.atan(ugf / pole1) + math.atan(ugf / pole2))
    return ugf, pm


def probe(ratio):
    """Probe readings of both runs for a loop with the given return ratio."""
    a = ratio * (ZIN + ZO) / ZIN
    v_y = -1 / (1 + a + ZO / ZIN)
    v_volt, i_volt = 1 + v_y, v_y / ZIN
    v = 1 / (1 / ZIN + (1 + a) / ZO)
    return v_volt, i_volt, v, v / ZIN


def write(path, columns):
    names = ["frequency"]
    data = [FREQ]
    for name, values in columns:
        names += [name, name]
        data += [values.real, values.imag]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(data).T:
            handle.write(" ".join(f"{x:.10e}" for x in row) + "\n")


def write_fast(directory, ratio=0.4, gm_p=150e-6, gm_n=150e-6):
    """Fast-path file: vpf moves by ratio times the sensed level."""
    sense = np.full(FREQ.size, 2e-4 - 1e-5j) * (1 + 0.1 * FREQ / FREQ[-1])
    flat = np.ones(FREQ.size, dtype=complex)
    write(os.path.join(directory, "loop_fast.txt"),
          [("v_sense", sense), ("v_vpf", ratio * sense), ("gm_p", gm_p * flat), ("gm_n", gm_n * flat)])


def write_case(directory, second_poles):
    """Probe files for both loops; second_poles maps (loop, config) to pole 2."""
    write_fast(directory)
    for name in loop.LOOPS:
        volt, curr = [], []
        for config in loop.configs(name):
            ratio = two_pole(FREQ, 1e3, 1e4, second_poles[(name, config)])
            v_volt, i_volt, v_curr, i_curr = probe(ratio)
            volt += [(f"v_{config}", v_volt), (f"i_{config}", i_volt)]
            curr += [(f"v_{config}", v_curr), (f"i_{config}", i_curr)]
        write(os.path.join(directory, f"loop_{name}_volt.txt"), volt)
        write(os.path.join(directory, f"loop_{name}_curr.txt"), curr)


def uniform(pole):
    return {(name, config): pole for name in loop.LOOPS for config in loop.configs(name)}


def test_full_swing_margin_is_its_own_figure(tmp_path):
    poles = uniform(1e8)
    poles[("cm", "amplify_swing")] = 1e7
    write_case(tmp_path, poles)
    figures = loop.summary(loop.loop_figures(str(tmp_path)))
    assert figures["cm_pm_swing_deg"] == pytest.approx(exact_margin(1e3, 1e4, 1e7)[1], abs=0.5)
    assert figures["cm_pm_deg"] == pytest.approx(exact_margin(1e3, 1e4, 1e8)[1], abs=0.5)


def test_tian_recovers_return_ratio():
    ratio = two_pole(FREQ, 1e3, 1e4, 3e7)
    assert np.allclose(loop.tian(*probe(ratio)), ratio, rtol=1e-9)


def test_known_margin(tmp_path):
    write_case(tmp_path, uniform(2e7))
    ugf, pm = exact_margin(1e3, 1e4, 2e7)
    result = loop.loop_figures(str(tmp_path))
    for name in loop.LOOPS:
        got_ugf, got_pm = result[(name, "amplify")]
        assert got_ugf == pytest.approx(ugf, rel=0.01)
        assert got_pm == pytest.approx(pm, abs=0.5)
    # 9.1 MHz and 65.5 deg; twice the gain would give 15 MHz and 53 deg
    assert 8.6e6 < ugf < 9.6e6
    assert 63 < pm < 68


def test_swapped_injections_change_the_answer(tmp_path):
    write_case(tmp_path, uniform(2e7))
    for name in loop.LOOPS:
        volt = tmp_path / f"loop_{name}_volt.txt"
        curr = tmp_path / f"loop_{name}_curr.txt"
        text = volt.read_text()
        volt.write_text(curr.read_text())
        curr.write_text(text)
    ugf, pm = exact_margin(1e3, 1e4, 2e7)
    try:
        got_ugf, got_pm = loop.loop_figures(str(tmp_path))[("dm", "amplify")]
    except loop.LoopError:
        return
    assert abs(got_pm - pm) > 5 or abs(got_ugf / ugf - 1) > 0.1


def test_positive_feedback_is_rejected():
    ratio = -two_pole(FREQ, 1e3, 1e4, 2e7)
    with pytest.raises(loop.LoopError):
        loop.margin(FREQ, loop.tian(*probe(ratio)))


@pytest.mark.parametrize("slow", ["amplify", "reset"])
def test_worst_configuration_is_reported(tmp_path, slow):
    poles = uniform(1e8)
    poles[("dm", slow)] = 1e7
    poles[("cm", "transfer" if slow == "amplify" else "unity")] = 1.5e7
    write_case(tmp_path, poles)
    figures = loop.summary(loop.loop_figures(str(tmp_path)))
    assert figures["dm_pm_deg"] == pytest.approx(exact_margin(1e3, 1e4, 1e7)[1], abs=0.5)
    assert figures["cm_pm_deg"] == pytest.approx(exact_margin(1e3, 1e4, 1.5e7)[1], abs=0.5)
    fast_ugf = exact_margin(1e3, 1e4, 1e8)[0]
    ratio = min(exact_margin(1e3, 1e4, 1.5e7)[0] / fast_ugf, fast_ugf / exact_margin(1e3, 1e4, 1e7)[0])
    assert figures["cm_over_dm_ugf"] == pytest.approx(ratio, rel=0.02)


def test_fast_transconductance_known(tmp_path):
    write_fast(tmp_path, ratio=0.4, gm_p=150e-6, gm_n=150e-6)
    fast = loop.fast_transconductance(str(tmp_path))
    assert fast["p"] == pytest.approx(60e-6, rel=1e-6)
    assert fast["n"] == pytest.approx(60e-6, rel=1e-6)


@pytest.mark.parametrize("gm_p, gm_n", [(150e-6, 75e-6), (75e-6, 150e-6)])
def test_fast_transconductance_weaker_side_is_printed(tmp_path, gm_p, gm_n):
    write_case(tmp_path, uniform(2e7))
    write_fast(tmp_path, ratio=0.4, gm_p=gm_p, gm_n=gm_n)
    done = run_main(tmp_path)
    assert done.returncode == 0
    assert "fast_gm_us = 30\n" in done.stdout
    assert "fast_gm_p_us = " in done.stdout and "fast_gm_n_us = " in done.stdout


def test_fast_transconductance_wrong_sign_is_negative(tmp_path):
    write_fast(tmp_path, ratio=-0.4)
    fast = loop.fast_transconductance(str(tmp_path))
    assert fast["p"] == pytest.approx(-60e-6, rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "no_gm", "zero_gm", "no_move"])
def test_fast_transconductance_bad_data_fails(tmp_path, damage):
    write_case(tmp_path, uniform(2e7))
    path = tmp_path / "loop_fast.txt"
    if damage == "missing":
        os.remove(path)
    elif damage == "no_gm":
        lines = path.read_text().splitlines()
        lines = [" ".join(line.split()[:-2]) for line in lines]
        path.write_text("\n".join(lines) + "\n")
    elif damage == "zero_gm":
        write_fast(tmp_path, gm_n=0)
    else:
        write_fast(tmp_path, ratio=0)
        lines = path.read_text().splitlines()
        rows = [line.split() for line in lines[1:]]
        for row in rows:
            row[1] = row[2] = "0"
        path.write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


def run_main(directory):
    env = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", "measure.loop"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_main_prints_figures(tmp_path):
    write_case(tmp_path, uniform(2e7))
    done = run_main(tmp_path)
    assert done.returncode == 0
    assert "dm_pm_deg = " in done.stdout and "cm_over_dm_ugf = " in done.stdout


def test_missing_file_fails(tmp_path):
    write_case(tmp_path, uniform(2e7))
    os.remove(tmp_path / "loop_cm_curr.txt")
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


@pytest.mark.parametrize("damage", ["word", "short_row", "empty"])
def test_garbled_file_fails(tmp_path, damage):
    write_case(tmp_path, uniform(2e7))
    path = tmp_path / "loop_dm_volt.txt"
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[5] = lines[5].replace(lines[5].split()[3], "nan?", 1)
    elif damage == "short_row":
        lines[5] = " ".join(lines[5].split()[:-2])
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout
