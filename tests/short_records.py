import math

import numpy

START = 12e-6
STOP = 15.8e-6
STEP = 1e-9
AMPLITUDE = 0.5
# clk rises a quarter period after outp - outn crosses zero upwards
CLOCK_DELAY = 0.25


def clock_wave(time, frequency, supply, jitter=0.0, high=1.0):
    """A clk of 0.1 ns edges whose rising edge follows the outputs, each edge
    moved by a fixed pseudo-random amount of up to JITTER seconds."""
    period = 1.0 / frequency
    first = math.ceil((START - period) * frequency)
    last = math.floor(STOP * frequency) + 1
    shifts = numpy.random.default_rng(11).uniform(-jitter, jitter, last - first + 1)
    points, levels = [], []
    for index, cycle in enumerate(range(first, last + 1)):
        rise = (cycle + CLOCK_DELAY) * period + shifts[index]
        points += [rise, rise + 0.1e-9, rise + 0.5 * period, rise + 0.5 * period + 0.1e-9]
        levels += [0.0, high, high, 0.0]
    return supply * numpy.interp(time, points, levels)


def record(frequency, supply=3.3, jitter=0.0, high=1.0, amplitude=AMPLITUDE):
    time = numpy.arange(START, STOP, STEP)
    wave = 0.5 * amplitude * numpy.sin(2 * math.pi * frequency * time)
    columns = {"clk": clock_wave(time, frequency, supply, jitter, high),
               "outp": supply - 0.6 + wave, "outn": supply - 0.6 - wave,
               "vdd": numpy.full(time.size, supply)}
    return time, columns


def write_record(path, frequency, supply=3.3, **changes):
    time, columns = record(frequency, supply, **changes)
    numpy.savetxt(path, numpy.column_stack([time, *columns.values()]), fmt="%.12e",
                  header=" ".join(["time", *columns]), comments="")
    return path
