"""A converter run written out by hand: a ring whose frequency ramps, four bank clocks, and the code
that an ideal converter reads."""

import numpy as np

VDD = 1.2
VRING = 0.8
STEP = 2e-12
PERIOD = 40e-9
FIRST_CLK = 10e-9
BANK_DELAY = 1.3e-9  # the chain and a shifter


def ring_laps(time, start, frequency, ramp):
    """Laps run since start, for a frequency that rises by ramp (Hz/s)."""
    span = np.clip(time - start, 0, None)
    return frequency * span + 0.5 * ramp * span**2


def run(frequency=145e6, ramp=2e13, start=50e-9, stop=420e-9, offsets=(0, 0.25, 0.5, 0.75),
        vring=None, laps_of=None, extra=None):
    """{name: wave} as read from a dump, with codes from floor(4 x position) as the banks give."""
    time = np.arange(0, stop, STEP)
    laps_of = laps_of or (lambda moments: ring_laps(moments, start, frequency, ramp))
    laps = laps_of(time)
    # Tap k flips half a unit after the ring has run k, k + 31, ... unit delays. Steep sine edges cross
    # mid-rail exactly at each flip, and the stopped ring holds the even taps high.
    units = 62 * laps
    taps = [VRING * np.clip(0.5 - 20 * (-1) ** tap * np.sin(np.pi * (units - tap - 0.5) / 31), 0, 1)
            for tap in range(31)]
    edges = FIRST_CLK + PERIOD * np.arange(int((stop - FIRST_CLK) / PERIOD) + 1)
    clk = np.where(((time - FIRST_CLK) % PERIOD < PERIOD - 4e-9) & (time >= FIRST_CLK), VDD, 0.0)
    unit = 1 / (62 * frequency)
    banks = []
    for offset in offsets:
        rises = edges + BANK_DELAY + offset * unit
        # 20 ps ramps, which cross mid-rail exactly at each rise
        pulses = np.minimum((time[:, None] - rises) / 20e-12, (rises + 10e-9 - time[:, None]) / 20e-12) + 0.5
        banks.append(VDD * np.clip(pulses, 0, 1).max(axis=1))
    code = np.zeros_like(time)
    valid = np.zeros_like(time)
    for number in range(2, len(edges)):
        total = 0
        for offset in offsets:
            moments = [edges[number - 2] + BANK_DELAY + offset * unit, edges[number - 1] + BANK_DELAY + offset * unit]
            reads = [np.floor(62 * laps_of(np.array(moment))) for moment in moments]
            total += reads[1] - reads[0]
        span = (time >= edges[number]) & (time < edges[number] + PERIOD)
        code[span] = total
        valid[span] = VDD if edges[number - 2] > start + 2e-9 else 0.0
    dump = {"time": time, "v(clk)": clk, "v(valid)": valid,
            "v(start)": np.where(time >= start, VDD, 0.0),
            "v(vring)": vring(time) if vring else np.full_like(time, 0.8),
            "v(test_clk)": np.where(time > start, np.where((laps / 8) % 1 < 0.5, VDD, 0.0), 0.0)}
    for tap, wave in enumerate(taps):
        dump[f"v(xcore.tap{tap})"] = wave
    for name, wave in (extra or {}).items():
        dump[name] = wave(time)
    for bank, wave in enumerate(banks):
        dump[f"v(ck{bank})"] = wave
    for bit in range(13):
        dump[f"v(code{bit})"] = np.where((code.astype(int) >> bit) & 1, VDD, 0.0)
    return dump


def exact_count(number, frequency=145e6, ramp=2e13, start=50e-9, offsets=(0, 0.25, 0.5, 0.75)):
    """Quarter unit delays run between the bank edges of the sample read after clk edge number."""
    unit = 1 / (62 * frequency)
    total = 0.0
    for offset in offsets:
        moments = np.array([FIRST_CLK + PERIOD * (number - 2), FIRST_CLK + PERIOD * (number - 1)]) + BANK_DELAY + offset * unit
        laps = ring_laps(moments, start, frequency, ramp)
        total += 62 * (laps[1] - laps[0])
    return total


def write(dump, path, names=None):
    names = names or list(dump)
    table = np.column_stack([dump[name] for name in names])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, table, fmt="%.9e")


def samples(dump):
    """The samples that the measurement code finds in a synthetic dump."""
    from greyring import codes
    return codes.samples(dump["time"], dump["v(clk)"], [dump[f"v(ck{bank})"] for bank in range(4)],
                         [dump[f"v(xcore.tap{tap})"] for tap in range(31)], VRING / 2,
                         [dump[f"v(code{bit})"] for bit in range(13)], dump["v(valid)"], VDD)
