import numpy as np

PS = 1e-12


def ramp_wave(time, rises, falls, vdd):
    """A square wave with 40 ps linear edges that rises at each of rises and falls at the next of falls."""
    points = []
    for rise, fall in zip(rises, falls):
        points += [(rise - 20 * PS, 0.0), (rise + 20 * PS, vdd), (fall - 20 * PS, vdd), (fall + 20 * PS, 0.0)]
    times, levels = zip(*points)
    return np.interp(time, times, levels, left=0.0, right=0.0)


def ring_stages(time, period):
    """Ring nodes as a transient plot holds them: stage s's differential rises at s T/8."""
    plot = {"time": time}
    for stage in range(4):
        swing = 0.2 * np.sin(2 * np.pi * (time - stage * period / 8) / period)
        plot[f"v(r{stage}p)"] = 0.9 + swing
        plot[f"v(r{stage}n)"] = 0.9 - swing
    return plot
