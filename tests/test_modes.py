import pytest

from measure.fit import MeasureError
from measure.modes import CLOSE_HIGH, CLOSE_LOW, mode_figures

CLOCK = 363.6e-9
STEP = 0.5e-9


def frames(kinds, vdd=1.8, early=0.0, transfer_error=0.4e-3, residues=(0.35, -0.4506)):
    """Levels of a run of frames. kinds: 'cal' or an input in V for a normal frame. CLK is high in the
    first half of each clock; phi1 falls 1 ns after CLK falls and phi2e is high from 4 ns after that to
    3 ns before the clock ends. cal changes with samp's rise, half a clock ahead of the frame. bso closes with phi2, or `early` s before phi1 falls in clock 0."""
    length = 11 * CLOCK
    count = len(kinds)
    names = ["time", "samp", "cal", "p1", "p2e", "vop", "von", "vrefp", "vrefn", "inp_source", "inn_source"]
    columns = {name: [] for name in names + CLOSE_HIGH + CLOSE_LOW}
    steps = int((count * length + CLOCK) / STEP)
    pair = iter(residues)
    held = {}
    for number, kind in enumerate(kinds):
        if kind == "cal":
            held[number] = next(pair)
    for index in range(steps):
        time = index * STEP
        clock, into = divmod(time - CLOCK, CLOCK)
        clock = int(clock)
        frame, position = divmod(clock, 11) if clock >= 0 else (0, -1)
        kind = kinds[min(frame, count - 1)]
        half = CLOCK / 2
        p1 = clock >= 0 and 2e-9 <= into < half + 1e-9
        p2e = clock >= 0 and half + 5e-9 <= into < CLOCK - 3e-9
        samp = (position == 10 and into >= half) or (position == 0 and into < half) or (clock < 0 and into >= half)
        volts = kind if kind != "cal" else 0.1
        output = 0.0
        if position == 0 and into >= half:
            output = volts + transfer_error if kind != "cal" else volts
        if position == 1 and into >= half and kind == "cal":
            output = held[frame]
        closing = (half + 5e-9 <= into < CLOCK - 3e-9) or (position == 0 and early > 0 and half + 1e-9 - early <= into < CLOCK - 3e-9)
        ahead = int((time - CLOCK + half) // length) if time >= CLOCK - half else 0
        calibrating = kinds[min(ahead, count - 1)] == "cal"
        row = {"time": time, "samp": vdd * samp, "cal": vdd * calibrating, "p1": vdd * p1, "p2e": vdd * p2e,
               "vop": 0.9 + output / 2, "von": 0.9 - output / 2, "vrefp": 1.3, "vrefn": 0.5,
               "inp_source": 0.9 + volts / 2, "inn_source": 0.9 - volts / 2}
        for name in CLOSE_HIGH:
            row[name] = vdd * (closing and clock >= 0) if name == "bso" else 0.0
        for name in CLOSE_LOW:
            row[name] = vdd
        for name, value in row.items():
            columns[name].append(value)
    return columns


def test_known_figures():
    result = mode_figures(frames(["cal", "cal", 0.72, -0.3]), 1.8)
    assert result["transfer_error_mv"] == pytest.approx(0.4, abs=0.01)
    assert result["cal_step_error_mv"] == pytest.approx(0.6, abs=0.01)
    assert result["mode_delay_ns"] == pytest.approx(4.0, abs=0.75)


def test_pair_in_either_order():
    forward = mode_figures(frames(["cal", "cal", 0.5], residues=(0.35, -0.4506)), 1.8)
    backward = mode_figures(frames(["cal", "cal", 0.5], residues=(-0.4506, 0.35)), 1.8)
    assert forward["cal_step_error_mv"] == pytest.approx(backward["cal_step_error_mv"], abs=1e-9)


def test_pair_step_short_of_reference():
    result = mode_figures(frames(["cal", "cal", 0.5], residues=(0.3, -0.499)), 1.8)
    assert result["cal_step_error_mv"] == pytest.approx(1.0, abs=0.01)


def test_transfer_reads_differential_input():
    # a single-ended reading would see half the input and miss by 360 mV
    result = mode_figures(frames(["cal", "cal", 0.72], transfer_error=0.0), 1.8)
    assert result["transfer_error_mv"] < 0.05


def test_switch_closing_inside_phi1_is_negative():
    result = mode_figures(frames(["cal", "cal", 0.5], early=3e-9), 1.8)
    assert result["mode_delay_ns"] == pytest.approx(-3.0, abs=0.75)


def test_missing_gate_fails():
    columns = frames(["cal", "cal", 0.5])
    del columns["hx"]
    with pytest.raises(MeasureError):
        mode_figures(columns, 1.8)


def test_no_calibration_pair_fails():
    with pytest.raises(MeasureError):
        mode_figures(frames(["cal", 0.5, 0.2]), 1.8)


def test_no_switch_closing_fails():
    columns = frames(["cal", "cal", 0.5])
    columns["bso"] = [0.0] * len(columns["bso"])
    with pytest.raises(MeasureError):
        mode_figures(columns, 1.8)
