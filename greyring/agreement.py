"""The model's sensitivity on the blocks that the transfer runs measured, against the transistors'."""

from pathlib import Path

import numpy as np

from . import codes, model, ringtable
from .waves import BadDump

# Laps read over at most this stretch at the end of each level, where the counted samples lie
TAIL = 200e-9
SAMPLES = 40
COUNTED = 16


def run_tables(dumps, levels, spans=None):
    """Unit delay against vring from every lap at the end of each level, and vring against the input.

    Each level is a dump of its own, read at its end, or a (begin, end) span of the dump given for it.
    """
    if len(dumps) != len(levels) or len(levels) < 2:
        raise BadDump("one dump is needed for each of at least two levels")
    spans = spans or [(-np.inf, np.inf)] * len(dumps)
    if len(spans) != len(dumps):
        raise BadDump("one span is needed for each level")
    supply, delay, held = [], [], []
    for dump, (begin, end) in zip(dumps, spans):
        time, vring = dump["time"], dump["v(vring)"]
        end = min(end, float(time[-1]))
        begin = max(begin, end - TAIL)
        tail = (time > begin) & (time <= end)
        found = ringtable.laps(time, dump["v(xcore.tap0)"], vring, after=begin, before=end)
        supply.append(found[0])
        delay.append(found[1])
        held.append(float(np.trapezoid(vring[tail], time[tail]) / np.ptp(time[tail])))
    fit = ringtable.delay_fit(np.concatenate(supply), np.concatenate(delay), degree=min(2, len(levels) - 1))
    gain, offset = np.polyfit(levels, held, 1)
    return fit, float(gain), float(offset), float(min(map(np.min, supply))), float(max(map(np.max, supply)))


def model_codes(folder, fit, gain, offset, low, high, inputs):
    """Mean model code at each input, with a static buffer and no mismatch, noise or jitter."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "buffer.txt").write_text(f"0 {model.STEP * 1e9:g}\n\n\n\n{gain:.17g}\n{offset:.17g}\n\n")
    margin = 0.005
    model.write_table(folder / "delay_table.txt", fit, low - margin, high + margin, (low, high))
    binary = model.compile_model(folder)
    common = ["+buffer=buffer.txt", "+delay_table=delay_table.txt"]
    means = []
    for number, level in enumerate(inputs):
        found = model.run_model(binary, folder, f"level{number}", [(0.0, level)], SAMPLES, common)
        means.append(float(np.mean(model.counted(found, COUNTED))))
    return means


def model_error_pct(dump, spans, levels, sensitivity_uv, folder):
    """Model sensitivity between the end levels, on tables from the settled span of each level in the
    transfer run, against the transistors' sensitivity, in percent."""
    fit, gain, offset, low, high = run_tables([dump] * len(levels), list(levels), spans)
    ends = [min(levels), max(levels)]
    means = model_codes(folder, fit, gain, offset, low, high, ends)
    return error_pct(codes.sensitivity_uv(ends, means), sensitivity_uv)


def error_pct(model_uv, transistor_uv):
    if not np.isfinite(transistor_uv) or transistor_uv <= 0 or not np.isfinite(model_uv):
        raise BadDump("a sensitivity to compare is not a positive number")
    return abs(model_uv / transistor_uv - 1) * 100
