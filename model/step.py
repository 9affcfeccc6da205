from dataclasses import dataclass

import numpy as np

# the settled value is read 100 tau_p after the step, past the bias rise and well inside
# the adaptation time
SETTLE = 100.0

# fall after a first peak, as a fraction of the step
PEAK_FALL = 1e-3


@dataclass(frozen=True)
class Step:
    initial: float
    settled: float
    rise_time: float
    overshoot: float
    first_peak: float
    minimum: float
    peaked: bool


def measure(time, output, step_time, tau_p, down=False):
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.ndim != 1 or time.shape != output.shape or len(time) < 3:
        raise ValueError("time and output must be one-dimensional and of one length of at least 3")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(output))):
        raise ValueError("time and output must be finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    if not tau_p > 0:
        raise ValueError(f"tau_p must be above 0, not {tau_p!r}")
    settle_time = step_time + SETTLE * tau_p
    if not time[0] <= step_time < settle_time <= time[-1]:
        raise ValueError(f"the waveform from {time[0]} to {time[-1]} does not hold the step at {step_time} "
                         f"and the settled value at {settle_time}")

    minimum = float(np.min(output))

    # inverted for a step down
    signal = -output if down else output
    initial = float(np.interp(step_time, time, signal))
    settled = float(np.interp(settle_time, time, signal))
    swing = settled - initial
    if not swing > 0:
        raise ValueError(f"the output moved by {swing:.4g} against the sense of the step")

    window = (time >= step_time) & (time <= settle_time)
    after = time[window]
    fraction = (signal[window] - initial) / swing
    low = crossing(after, fraction, 0.1)
    high = crossing(after, fraction, 0.9)
    if low is None or high is None:
        raise ValueError("the output does not cross 10 and 90 % of its step before the settled value")
    rise_time = high - low
    overshoot = max(0.0, float(np.max(fraction)) - 1.0)

    # first peak: the highest point before the output first falls back by PEAK_FALL, so that
    # the flat top of a rounded waveform reads as no peak
    start = int(np.searchsorted(after, low))
    highest = np.maximum.accumulate(fraction[start:])
    fallen = np.nonzero(fraction[start:] < highest - PEAK_FALL)[0]
    peaked = len(fallen) > 0
    first_peak = float(highest[fallen[0]]) if peaked else 1.0

    return Step(initial=-initial if down else initial, settled=-settled if down else settled,
                rise_time=float(rise_time), overshoot=overshoot, first_peak=first_peak, minimum=minimum,
                peaked=peaked)


def crossing(time, fraction, level):
    above = np.nonzero(fraction >= level)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return float(time[0])
    t0, t1 = time[index - 1], time[index]
    f0, f1 = fraction[index - 1], fraction[index]
    return float(t0 + (level - f0) * (t1 - t0) / (f1 - f0))
