import math

import pytest

from measure.adc_dc import figures, read_columns
from measure.codes import normal_frames, radix_code
from measure.fit import MeasureError, best_fit_error
from measure.power import average_power_uw


# best-fit line

def test_fit_known_bow():
    # the bow [+1, -1, -1, +1] / 2 is orthogonal to a constant and to a ramp, so the line keeps it whole
    inputs = [0.0, 1.0, 2.0, 3.0]
    codes = [10 + 100 * x + bow for x, bow in zip(inputs, [0.5, -0.5, -0.5, 0.5])]
    assert best_fit_error(inputs, codes) == pytest.approx(0.5, abs=1e-9)


def test_fit_ignores_gain_and_offset():
    inputs = [-0.72 + 0.2057 * k for k in range(8)]
    codes = [512 + 640 * x for x in inputs]
    assert best_fit_error(inputs, codes) == pytest.approx(0, abs=1e-9)


def test_fit_single_outlier():
    # one code 8 LSB off among eight on a line: the fit takes 1/8 of it and tilts, by hand 7.0 at the outlier
    inputs = list(range(8))
    codes = [3 * x for x in inputs]
    codes[3] += 8
    slope_shift = 8 * (3 - 3.5) / 42
    expected = 8 - 8 / 8 - slope_shift * (3 - 3.5)
    assert best_fit_error(inputs, codes) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("inputs, codes", [([1, 2], [1, 2]), ([1, 2, 3], [1, 2]), ([1, 1, 1], [1, 2, 3]),
                                           ([1, 2, 3], [5, 5, 5]), ([1, 2, math.nan], [1, 2, 3])])
def test_fit_refuses_garbage(inputs, codes):
    with pytest.raises(MeasureError):
        best_fit_error(inputs, codes)


# supply power

def test_power_square_wave():
    # 10 uA for a quarter of each period, 2 uA otherwise: mean 4 uA, 7.2 uW at 1.8 V
    times, currents = [], []
    for period in range(4):
        base = period * 4e-6
        times += [base, base + 1e-6 - 1e-12, base + 1e-6, base + 4e-6 - 1e-12]
        currents += [10e-6, 10e-6, 2e-6, 2e-6]
    assert average_power_uw(times, currents, 1.8, 0, 16e-6 - 1e-12) == pytest.approx(7.2, rel=1e-3)


def test_power_window_counts():
    times = [0, 1e-6, 2e-6, 3e-6]
    currents = [0, 0, 10e-6, 10e-6]
    assert average_power_uw(times, currents, 1.0, 2e-6, 3e-6) == pytest.approx(10, rel=1e-9)
    assert average_power_uw(times, currents, 1.0, 1e-6, 3e-6) == pytest.approx(7.5, rel=1e-9)


def test_power_wrong_sign_fails():
    with pytest.raises(MeasureError):
        average_power_uw([0, 1e-6], [-5e-6, -5e-6], 1.8, 0, 1e-6)


@pytest.mark.parametrize("start, stop", [(0, 0), (2e-6, 1e-6), (0, 5e-6)])
def test_power_bad_window_fails(start, stop):
    with pytest.raises(MeasureError):
        average_power_uw([0, 1e-6, 2e-6], [1e-6] * 3, 1.8, start, stop)


# code reading

def run(frames, vdd=1.8, clock=1.0, cal_frames=0, step=0.05, radix=0):
    """Logic levels as the converter gives them. Frame f starts at S_f; samp is high from half a clock before
    S_f to half a clock after it, DOUT takes frame f's code when the next samp pulse ends, and cal is high over
    a calibration frame. E sits at zero until CAL_DONE and then at radix. frames: (input, code) of normal
    frames."""
    length = 11 * clock
    kinds = [(True, None, 0.0)] * cal_frames + [(False, code, volts) for volts, code in frames] + [(False, 0, 0.0)]
    starts = [clock + number * length for number in range(len(kinds))]
    changes = [(starts[number + 1] + 0.5 * clock + 0.01 * clock, code)
               for number, (_, code, _) in enumerate(kinds[:-1]) if code is not None]
    names = ["time", "samp", "cal", "cal_done", "inp_source", "inn_source"] + [f"dout{bit}" for bit in range(10)]
    names += [f"xadc.radix{bit}" for bit in range(1, 16)]
    columns = {name: [] for name in names}
    time = 0.0
    while time <= starts[-1] + 2 * clock:
        frame = max([number for number, start in enumerate(starts) if time >= start - 0.5 * clock] or [0])
        calibrating, _, volts = kinds[frame]
        samp = any(start - 0.5 * clock <= time < start + 0.5 * clock for start in starts)
        shown = ([code for moment, code in changes if time >= moment] or [512])[-1]
        columns["time"].append(time)
        columns["samp"].append(vdd * samp)
        columns["cal"].append(vdd * calibrating)
        columns["cal_done"].append(vdd * (frame >= cal_frames))
        columns["inp_source"].append(0.9 + volts / 2)
        columns["inn_source"].append(0.9 - volts / 2)
        for bit in range(10):
            columns[f"dout{bit}"].append(vdd * ((shown >> bit) & 1))
        word = (radix if frame >= cal_frames else 0) & 0xFFFF
        for bit in range(1, 16):
            columns[f"xadc.radix{bit}"].append(vdd * ((word >> bit) & 1))
        time += step * clock
    return columns


def test_codes_read_in_order():
    wanted = [(-0.7, 3), (-0.2, 300), (0.1, 555), (0.6, 1000)]
    found = [(round(volts, 3), code) for volts, code, *_ in normal_frames(run(wanted, cal_frames=2), 1.8)]
    assert found == wanted


def test_codes_bit_order():
    # 1 and 512 differ only in which end of the bus is set
    found = [code for _, code, *_ in normal_frames(run([(0.1, 1), (0.2, 512)]), 1.8)]
    assert found == [1, 512]


def test_codes_missing_column_fails():
    columns = run([(0.1, 5), (0.2, 6)])
    del columns["dout3"]
    with pytest.raises(MeasureError):
        normal_frames(columns, 1.8)


def test_codes_half_level_fails():
    columns = run([(0.1, 5), (0.2, 6)])
    columns["dout0"] = [0.9] * len(columns["dout0"])
    with pytest.raises(MeasureError):
        normal_frames(columns, 1.8)


def test_codes_no_frames_fails():
    columns = run([(0.1, 5)])
    columns["samp"] = [0.0] * len(columns["samp"])
    with pytest.raises(MeasureError):
        normal_frames(columns, 1.8)


# radix code E

def read_moments(columns):
    return [read for *_, read in normal_frames(columns, 1.8)]


@pytest.mark.parametrize("radix, read", [(0, 0), (1, 0), (578, 578), (579, 578), (-1, -2), (-578, -578),
                                         (-579, -580), (2 ** 15 - 1, 2 ** 15 - 2), (-2 ** 15, -2 ** 15)])
def test_radix_code_twos_complement_without_bit_zero(radix, read):
    columns = run([(0.1, 5), (0.2, 6), (0.3, 7)], cal_frames=2, radix=radix)
    assert radix_code(columns, 1.8, read_moments(columns)) == read


def test_radix_code_bit_order():
    # 2 and 2^14 differ only in which end of the word is set
    for radix in (2, 2 ** 14):
        columns = run([(0.1, 5), (0.2, 6)], cal_frames=2, radix=radix)
        assert radix_code(columns, 1.8, read_moments(columns)) == radix


def test_radix_code_refuses_a_read_before_cal_done():
    columns = run([(0.1, 5), (0.2, 6)], cal_frames=2, radix=300)
    with pytest.raises(MeasureError):
        radix_code(columns, 1.8, [0.5])


def test_radix_code_refuses_a_change_after_cal_done():
    columns = run([(0.1, 5), (0.2, 6), (0.3, 7)], cal_frames=2, radix=300)
    moments = read_moments(columns)
    times = columns["time"]
    columns["xadc.radix1"] = [1.8 if time > moments[-1] - 1 else level
                              for time, level in zip(times, columns["xadc.radix1"])]
    with pytest.raises(MeasureError):
        radix_code(columns, 1.8, moments)


def test_radix_code_refuses_a_missing_bit_or_a_half_level():
    columns = run([(0.1, 5), (0.2, 6)], cal_frames=2, radix=300)
    moments = read_moments(columns)
    del columns["xadc.radix15"]
    with pytest.raises(MeasureError):
        radix_code(columns, 1.8, moments)
    columns = run([(0.1, 5), (0.2, 6)], cal_frames=2, radix=300)
    columns["xadc.radix3"] = [0.9] * len(columns["time"])
    with pytest.raises(MeasureError):
        radix_code(columns, 1.8, moments)
    with pytest.raises(MeasureError):
        radix_code(columns, 1.8, [])


# the bench's post script on a written file

def test_adc_dc_from_file(tmp_path):
    inputs = [-0.7 + 0.2 * k for k in range(8)]
    codes = [round(512 + x * 640) for x in inputs]
    codes[5] += 2
    columns = run(list(zip(inputs, codes)), cal_frames=2, radix=-417)
    columns["vsup"] = [-50e-6] * len(columns["time"])
    path = tmp_path / "adc_dc.txt"
    names = list(columns)
    rows = [" ".join(f"{columns[name][k]:.9g}" for name in names) for k in range(len(columns["time"]))]
    header = " ".join(f"v({name})" if name not in ("time", "vsup") else ("i(vsup)" if name == "vsup" else name) for name in names)
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    result = figures(read_columns(path), 1.8)
    assert result["power_uw"] == pytest.approx(90, rel=1e-6)
    assert [result[f"code{k}"] for k in range(1, 9)] == codes
    assert result["fit_error_lsb"] == pytest.approx(best_fit_error(inputs, codes), abs=1e-9)
    assert result["fit_error_lsb"] == pytest.approx(2 * (1 - 1 / 8 - 1.5 ** 2 / 42), abs=1e-6)
    assert result["radix_code_transistor"] == -418


def test_adc_dc_garbled_file_fails(tmp_path):
    path = tmp_path / "adc_dc.txt"
    path.write_text("time v(samp)\n0 0\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        read_columns(path)


def test_report_prints_figures(tmp_path, monkeypatch, capsys):
    from measure.wrdata import report
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert report("bench", lambda folder, vdd: {"twice_vdd": 2 * vdd, "folder_named": float(folder == str(tmp_path))}) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["twice_vdd = 3.42", "folder_named = 1"]


def test_report_missing_run_fails(tmp_path, monkeypatch, capsys):
    from measure.modes import main
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "modes.txt" in captured.err


def test_report_without_supply_fails(tmp_path, monkeypatch):
    from measure.wrdata import report
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert report("bench", lambda folder, vdd: {"x": 1.0}) == 1
