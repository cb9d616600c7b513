import numpy as np
import pytest

from measure.fit import MeasureError
from model.blocks import (SETTLE_TIME, Parameters, figures, integrated_noise, load, save,
                          staircase_of)
from model.converter import cycle_gain, dc_codes, inverse_beta, stage_from
from model.stage import Offsets

HOLD_START, HOLD_COUNT, HOLD = 150e-9, 2, 364e-9
START = HOLD_START + HOLD_COUNT * HOLD
TAU = 20e-9
GAIN = 3000.0
BETA = 1 / 2.5
RATIO = 1.002
OFFSET = 2e-3
WALK = [-1.0, -1.0] + [round(-0.9 + 0.1 * k, 2) for k in range(20)]
JUMPS = [0.1, -0.1, 0.2, -0.2, 0.3, -0.3, 0.4, -0.4, 0.0]


def settled_output(level):
    """Output of a stage with an OTA of finite gain and input offset, for an ideal level."""
    return (level + OFFSET / BETA) / (1 + 1 / (BETA * GAIN))


def synthetic_columns(levels, step=0.1e-9):
    """A staircase run: the Cs bottoms step, the output settles with TAU, the summing node follows the output."""
    time = np.arange(0, START + len(levels) * HOLD + 1e-9, step)
    bottom = np.zeros_like(time)
    target = np.full_like(time, settled_output(0.0))
    output = target.copy()
    previous = settled_output(0.0)
    for number, level in enumerate(levels):
        edge = START + number * HOLD
        after = time >= edge
        bottom[after] = -level / RATIO
        end = settled_output(level)
        output[after] = end - (end - previous) * np.exp(-(time[after] - edge) / TAU)
        previous = end
    summing = OFFSET - output / GAIN
    common = 0.002 * output ** 2
    return {"time": list(time), "output": list(output), "summing": list(summing), "common": list(common),
            "bottom": list(bottom)}


def schedule_of(count):
    return {"hold_start": HOLD_START, "hold_count": HOLD_COUNT, "step_start": START, "step_hold": HOLD,
            "step_count": count}


def synthetic_staircase(levels=WALK + JUMPS):
    return staircase_of(synthetic_columns(levels), schedule_of(len(levels)), RATIO)


def test_staircase_reads_steps_errors_and_levels():
    staircase = synthetic_staircase()
    levels = np.array(WALK + JUMPS)
    assert staircase.final == pytest.approx(settled_output(levels), abs=1e-7)
    # the reset reference already holds the offset, so errors count from there
    expected = settled_output(levels) - settled_output(0.0) - levels
    assert staircase.final_error == pytest.approx(expected, abs=1e-7)
    steps = np.diff(np.concatenate([[settled_output(0.0)], settled_output(levels)]))
    unsettled = -steps * np.exp(-SETTLE_TIME / TAU)
    assert staircase.step == pytest.approx(steps + unsettled, abs=1e-6)
    assert staircase.error == pytest.approx(expected + unsettled, abs=1e-6)
    assert staircase.common == pytest.approx(0.002 * staircase.final ** 2, abs=1e-9)


def test_inverse_beta_from_the_staircase():
    assert inverse_beta(synthetic_staircase()) == pytest.approx(1 / BETA, rel=1e-3)


def test_staircase_refuses_a_short_run():
    columns = synthetic_columns(WALK)
    with pytest.raises(MeasureError):
        staircase_of(columns, schedule_of(len(WALK) + 3), RATIO)
    del columns["summing"]
    with pytest.raises(MeasureError):
        staircase_of(columns, schedule_of(len(WALK)), RATIO)


def test_staircase_waits_for_the_common_mode():
    columns = synthetic_columns(WALK + JUMPS)
    time = np.array(columns["time"])
    starting = 5e-3 * np.exp(-time / 300e-9)
    columns["common"] = list(np.array(columns["common"]) + starting)
    with pytest.raises(MeasureError, match="still moves"):
        staircase_of(columns, schedule_of(len(WALK + JUMPS)), RATIO)


def test_staircase_leaves_out_a_point_whose_common_mode_moves():
    levels = WALK + JUMPS
    columns = synthetic_columns(levels)
    time = np.array(columns["time"])
    jumped = (time > START + 5 * HOLD) & (time < START + 6 * HOLD)
    columns["common"] = list(np.array(columns["common"]) + 0.02 * jumped)
    staircase = staircase_of(columns, schedule_of(len(levels)), RATIO)
    # the point that jumps and the one that comes back are both left out
    assert staircase.refused == 2 and staircase.kept().final.size == len(levels) - 2


def synthetic_parameters():
    capacitors = {"cs_p": 300e-15, "cf_p": 300e-15, "cs_n": 300e-15, "cf_n": 300e-15, "ch_p": 600e-15,
                  "ch_n": 600e-15}
    return Parameters(corner="test", temperature=358.15, capacitors=capacitors, staircase=synthetic_staircase(),
                      amp_noise_v2=1e-7, transfer_noise_v2=4e-8, offsets=Offsets(),
                      noise_totals={"amplify": 1.3e-7, "transfer": 6e-8})


def test_stage_from_a_known_amplifier():
    stage = stage_from(synthetic_parameters())
    assert stage.gain == pytest.approx(2.0) and stage.dac == pytest.approx(1.0)
    # Finite gain costs about (1/beta)/A in the amplify phase and 1/A in the hold, and a step from s to 2s
    # leaves s exp(-t/tau) unsettled.
    amplify_slope = 2 / (1 + 1 / (BETA * GAIN)) - np.exp(-SETTLE_TIME / TAU)
    assert cycle_gain(stage) == pytest.approx(amplify_slope / (1 + 1 / GAIN), abs=2e-5)
    assert stage.amplifier_noise == pytest.approx(np.sqrt(1e-7))
    assert stage.transfer_noise == pytest.approx(np.sqrt(4e-8))


def test_dc_codes_of_a_known_amplifier():
    inputs = [-0.72 + k * 1.44 / 7 for k in range(8)]
    codes = dc_codes(synthetic_parameters(), inputs, pairs=1)
    # the offset of 2 mV at the summing node moves every residue by 5 mV, about 3.3 LSB at the input
    ideal = [512 + x / 1.6 * 1024 for x in inputs]
    shifts = [code - level for code, level in zip(codes, ideal)]
    assert all(2 < shift < 5 for shift in shifts), shifts


def test_parameters_survive_a_file(tmp_path):
    parameters = synthetic_parameters()
    save(parameters, tmp_path / "parameters.json")
    again = load(tmp_path / "parameters.json")
    assert again.staircase.error == pytest.approx(parameters.staircase.error)
    assert again.offsets == parameters.offsets and again.capacitors == parameters.capacitors
    assert again.transfer_noise_v2 == parameters.transfer_noise_v2
    assert again.noise_totals == parameters.noise_totals
    (tmp_path / "broken.json").write_text("{")
    with pytest.raises(MeasureError):
        load(tmp_path / "broken.json")


# deck output

def test_figures_read_the_last_value_of_each_name():
    log = "cs_p = 3.1E-13\nnoise\ncs_p = 3.2E-13\ncf_p = 2.9e-13\n"
    assert figures(log, ["cs_p", "cf_p"], "deck") == {"cs_p": 3.2e-13, "cf_p": 2.9e-13}


@pytest.mark.parametrize("log", ["cs_p = \n", "cs_p = nan\n", "cs_px = 1\n", "cf_p = 1\n"])
def test_figures_refuse_missing_or_garbled_values(log):
    with pytest.raises(MeasureError):
        figures(log, ["cs_p"], "deck")


OTA_SOURCE = "onoise.m.xota.x3.msky130_fd_pr__nfet_01v8"
SWITCH_SOURCE = "onoise.m.xmdac.xp.xstx.xmn.msky130_fd_pr__nfet_01v8_lvt"
RESISTOR = "onoise_rdc_p"


def noise_columns(frequency, ota, switch, resistor):
    """A noise plot as ngspice writes it: the total, each device's sum and each of its sources, in V/sqrt(Hz)."""
    columns = {"frequency": list(frequency), "inoise_spectrum": list(frequency * 0 + 1.0),
               "onoise_spectrum": list(np.sqrt(ota ** 2 + switch ** 2 + resistor ** 2))}
    for device, density in ((OTA_SOURCE, ota), (SWITCH_SOURCE, switch)):
        columns[device] = list(density)
        columns[device + ".id"] = list(density * np.sqrt(0.75))
        columns[device + ".1overf"] = list(density * np.sqrt(0.25))
    columns[RESISTOR] = list(resistor)
    columns[RESISTOR + "_thermal"] = list(resistor)
    columns[RESISTOR + "_1overf"] = list(resistor * 0)
    return columns


def test_integrated_noise_of_a_white_spectrum():
    frequency = np.logspace(3, 9, 121)
    flat = np.full_like(frequency, 1e-8)
    total, amplifier = integrated_noise(noise_columns(frequency, flat, flat / 2, flat / 10))
    assert total == pytest.approx(1.26e-16 * (1e9 - 1e3), rel=1e-3)
    assert amplifier == pytest.approx(1e-16 * (1e9 - 1e3), rel=1e-3)


def test_integrated_noise_of_a_single_pole():
    # 1e-8 V/sqrt(Hz) through a 1 MHz pole integrates to (pi/2) 1e-16 1e6
    frequency = np.logspace(3, 11, 801)
    density = 1e-8 / np.sqrt(1 + (frequency / 1e6) ** 2)
    total, amplifier = integrated_noise(noise_columns(frequency, density, density * 0, density * 0))
    assert total == pytest.approx(np.pi / 2 * 1e-10, rel=0.02) and amplifier == pytest.approx(total)


def test_integrated_noise_refuses_sources_that_miss_the_total():
    frequency = np.logspace(3, 9, 121)
    flat = np.full_like(frequency, 1e-8)
    columns = noise_columns(frequency, flat, flat / 2, flat / 10)
    del columns[SWITCH_SOURCE + ".1overf"]
    with pytest.raises(MeasureError):
        integrated_noise(columns)
    columns = noise_columns(frequency, flat, flat / 2, flat / 10)
    for name in [name for name in columns if name.startswith(OTA_SOURCE)]:
        columns[name.replace("xota", "xotb")] = columns.pop(name)
    with pytest.raises(MeasureError):
        integrated_noise(columns)


@pytest.mark.parametrize("columns", [{"frequency": [1, 2]}, {"frequency": list(range(20)), "onoise_spectrum": [1] * 19 + [-1]},
                                     {"frequency": list(range(20, 0, -1)), "onoise_spectrum": [1] * 20},
                                     {"frequency": list(range(1, 21)), "onoise_spectrum": [1] * 20}])
def test_integrated_noise_refuses_garbage(columns):
    with pytest.raises(MeasureError):
        integrated_noise(columns)
