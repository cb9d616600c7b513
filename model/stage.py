"""The 1.5-bit stage: sampling, the MDAC's residue cycle, the hold on CH, comparators and the second strobe.

Residues are differential voltages in V. Each function takes arrays, one entry a conversion.
"""

from dataclasses import dataclass, field

import numpy as np

REFERENCE = 0.8
BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Offsets:
    """Trip point minus its ideal value, in V of vop - von, for each threshold in use."""
    up_norm: float = 0.0
    dn_norm: float = 0.0
    up_zero: float = 0.0
    up_plus: float = 0.0
    up_minus: float = 0.0


@dataclass(frozen=True)
class Curve:
    """A measured error against a level, read between its points and held beyond them."""
    levels: tuple = (0.0,)
    values: tuple = (0.0,)

    def __call__(self, level):
        return np.interp(level, self.levels, self.values)


@dataclass(frozen=True)
class Stage:
    """Everything that sets the stage's residues and decisions. The defaults are an ideal radix-2 stage."""
    gain_p: float = 2.0                 # 1 + Cs/Cf of each half
    gain_n: float = 2.0
    dac: float = 1.0                    # Cs/Cf, the DAC step in units of V
    inverse_beta: float = 0.0           # (Cs + Cf + Cp)/Cf of the amplify configuration
    summing_reset: float = 0.0          # summing-node difference of the OTA in reset
    level_error: Curve = field(default_factory=Curve)     # output at the window's end less the charge transfer
    step_error: Curve = field(default_factory=Curve)      # what a large step adds to that, by step
    summing: Curve = field(default_factory=Curve)         # summing-node difference by output
    common: Curve = field(default_factory=Curve)          # output common mode less VCM by output
    swing: float = np.inf               # largest differential output
    offsets: Offsets = Offsets()
    sampling_noise: float = 0.0         # rms, kT/C of Cs + Cf on both halves
    hold_noise: float = 0.0             # rms, kT/C of CH on both halves
    amplifier_noise: float = 0.0        # rms at the output, amplify configuration, OTA core alone
    transfer_noise: float = 0.0         # the same in the transfer configuration, as Cs and Cf sample it
    track_time: float = 0.0             # time constant of the input through its source

    @property
    def gain(self):
        return (self.gain_p + self.gain_n) / 2


def thermal_noise(temperature, capacitance_p, capacitance_n):
    """rms of the differential kT/C noise that two sampling capacitors leave."""
    return float(np.sqrt(BOLTZMANN * temperature * (1 / capacitance_p + 1 / capacitance_n)))


def noise(size, rms, rng):
    if rng is None or rms == 0:
        return 0.0
    return rng.normal(0.0, rms, size)


def sample(value, slope, stage, rng=None):
    """Cs and Cf track the input through its source and hold it with their kT/C noise."""
    value = np.atleast_1d(np.asarray(value, dtype=float))
    return value - stage.track_time * slope + noise(value.size, stage.sampling_noise, rng)


def hold(residue, stage, rng=None):
    """Output while a capacitor in feedback holds the residue: the OTA's summing node adds its own voltage.

    CH holds a residue this way, and Cs with Cf hold the sampled input in clock 0. The output is solved by a
    few passes, because the summing node depends on the output it gives.
    """
    output = residue
    for _ in range(3):
        output = residue + stage.summing(output)
    return np.clip(output + noise(residue.size, stage.hold_noise, rng), -stage.swing, stage.swing)


def amplify(sampled, sampled_common, previous, decision, stage, rng=None):
    """Flip-around residue of one cycle at the end of the amplify window.

    Charge transfer with each half's Cs/Cf, the common mode that Cs and Cf sampled turned differential by the
    halves' mismatch, the summing node's offset, the error of finite and compressing gain at the output's
    level, and what a large step from the previous output leaves unsettled.
    """
    charge = (stage.gain * sampled - stage.dac * decision * REFERENCE
              + (stage.gain_p - stage.gain_n) * sampled_common)
    level = charge + stage.inverse_beta * stage.summing_reset + stage.level_error(charge)
    residue = level + stage.step_error(level - previous)
    residue = residue + noise(residue.size, stage.amplifier_noise, rng)
    return np.clip(residue, -stage.swing, stage.swing)


def resample(output, stage, rng=None):
    """Cs and Cf sample the held output for the next cycle, with their kT/C and the OTA's noise while they do."""
    return output + noise(output.size, np.hypot(stage.sampling_noise, stage.transfer_noise), rng)


def decide(residue, offsets):
    """Ternary decision of the two comparators at +-V/4."""
    residue = np.asarray(residue, dtype=float)
    up = residue > REFERENCE / 4 + offsets.up_norm
    dn = residue < -REFERENCE / 4 + offsets.dn_norm
    return up.astype(int) - dn.astype(int)


def strobe(residue, decision, offsets):
    """Second strobe of the up comparator on the residue that gave the last decision.

    Its threshold sits at 0 when that decision is 0 and at +-V/2 when it is +-1, so b is the sign of the next
    residue that the stage would have made.
    """
    residue = np.asarray(residue, dtype=float)
    decision = np.asarray(decision)
    threshold = np.where(decision > 0, REFERENCE / 2 + offsets.up_plus,
                         np.where(decision < 0, -REFERENCE / 2 + offsets.up_minus, offsets.up_zero))
    return (residue > threshold).astype(int)


def frame(stage, inputs, count, slopes=0.0, forced=None, rng=None):
    """Decisions d1..d<count>, one row an input, and the second strobe b of frames on the inputs.

    forced, when given, replaces d1 as the drivers do in a calibration frame. The input and the taps sit at
    VCM, so the first sample carries no common-mode error.
    """
    sampled = sample(inputs, slopes, stage, rng)
    output = hold(sampled, stage)
    sampled_common = np.zeros(sampled.size)
    decisions = np.zeros((sampled.size, count), dtype=int)
    decisions[:, 0] = decide(output, stage.offsets) if forced is None else forced

    for k in range(1, count):
        residue = amplify(sampled, sampled_common, output, decisions[:, k - 1], stage, rng)
        output = hold(residue, stage, rng)
        sampled = resample(output, stage, rng)
        sampled_common = stage.common(output)
        decisions[:, k] = decide(output, stage.offsets)
    return decisions, strobe(output, decisions[:, -1], stage.offsets)


def ideal_stage(epsilon, capacitor=False, offsets=Offsets(), sampling_noise=0.0, residue_noise=0.0):
    """Linear stage at G = 2(1 - epsilon) with the DAC step of a gain error (G/2) or a capacitor mismatch (G - 1)."""
    gain = 2 * (1 - epsilon)
    return Stage(gain_p=gain, gain_n=gain, dac=gain - 1 if capacitor else gain / 2, offsets=offsets,
                 sampling_noise=sampling_noise, amplifier_noise=residue_noise)
