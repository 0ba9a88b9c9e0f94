"""Model bench: this corner's blocks on transistors, then the real-number model on their tables."""

import concurrent.futures
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from . import response, ringtable, spectrum
from .transfer import spiceinit
from .waves import BadDump, analysis_seconds, crossings, read, report

RATE = 25e6
PERIOD = 1 / RATE
# Stretch of the ring deck at 0.73 V where the unit delays and the current are read
FLAT = (12e-9, 50e-9)
# Level at which the running ring loads the buffer in the loop deck
LOAD_LEVEL = 0.80
# Buffer model step and the model's settling before counted samples
STEP = 0.5e-9
WARM_SAMPLES = 100
MISMATCH_SEED = 7
NOISE_SEED = 11
JITTER_SEED = 13

TONE_HZ = 250e3
TONE_VOLTS = 0.010
TONE_SAMPLES = 4000
BAND_HZ = 1e6
FAST_TONE_HZ = 2e6
FAST_SAMPLES = 1000
LEVELS = [round(0.75 + 0.01 * step, 2) for step in range(11)]
LEVEL_WARM, LEVEL_SAMPLES = 10, 40


def deck(template, header, netlist, settings=()):
    """A bench deck with this corner's header and cells after its title line."""
    lines = template.splitlines()
    if not lines or lines[-1].strip() != ".end":
        raise BadDump("a model deck must end with .end")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:-1], *settings, ".end", ""])


def mismatch_header(text, seed):
    """This corner's header with the low-voltage MOS models' mismatch switched on, at a fixed seed."""
    changed, count = re.subn(r"(?m)^(\.lib\s+\S*cornerMOSlv\.lib\s+mos_\w\w)\s*$", r"\1_mismatch", text)
    if count != 1:
        raise BadDump("the corner header has no single low-voltage MOS library line to switch to mismatch")
    return changed + f"\n.option seed={seed}\n"


def unit_subckt(netlist):
    """A ring unit (the inverter driving tap 1) with its tap's wiring capacitance to ground, taken from
    the ring as simulated."""
    inside = re.search(r"(?ims)^\.subckt\s+ring\s.*?^\.ends", netlist)
    if not inside:
        raise BadDump("the netlist holds no ring")
    devices = re.findall(r"(?im)^x\S*\s+tap1\s+tap0\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos\s.*)$", inside.group(0))
    if sorted(model.split()[0] for _, _, model in devices) != ["sg13_lv_nmos", "sg13_lv_pmos"]:
        raise BadDump("the ring's unit 1 is not one PMOS and one NMOS")
    lines = [".subckt ring_unit in out vring vss"]
    for number, (source, bulk, rest) in enumerate(devices):
        supply = "vring" if "pmos" in rest.split()[0] else "vss"
        lines.append(f"xdevice{number} out in {supply} {supply} {rest}")
    for number, value in enumerate(re.findall(r"(?im)^c\S*\s+(?:tap1\s+\S+|\S+\s+tap1)\s+(\S+)\s*$", inside.group(0))):
        lines.append(f"cwire{number} out vss {value}")
    lines.append(".ends ring_unit")
    return lines


def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BadDump(f"ngspice failed in {folder}")
    return folder


def read_sweep(path, names):
    """{vector name: array} from a frequency-domain dump written with wr_vecnames."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split() if lines else []
    if header[:1] != ["frequency"] or any(name not in header for name in names):
        raise BadDump(f"{path}: the first line must name frequency and {', '.join(names)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BadDump(f"{path}: a value is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 10 or not np.all(np.isfinite(table)):
        raise BadDump(f"{path}: the table is short, ragged or not finite")
    return {name: table[:, header.index(name)] for name in header}


def printed(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BadDump(f"the log prints {name} {len(found)} times")
    value = float(found[0])
    if not np.isfinite(value):
        raise BadDump(f"{name} is not finite")
    return value


def slew(time, taps, vring, after, before):
    """Mean slope of the taps through half of vring, in V/s, both edges."""
    time, vring = np.asarray(time, dtype=float), np.asarray(vring, dtype=float)
    slopes = []
    for tap in taps:
        tap = np.asarray(tap, dtype=float)
        above = tap >= vring / 2
        for index in np.flatnonzero(above[:-1] != above[1:]):
            if after < time[index] < before:
                slopes.append(abs(tap[index + 1] - tap[index]) / (time[index + 1] - time[index]))
    if len(slopes) < 4:
        raise BadDump("too few tap edges to read the slope")
    return float(np.mean(slopes))


# tables from the transistor runs

def chain_tables(folder):
    dump = read(folder / "chain.dump")
    time, vring = dump["time"], dump["v(vring)"]
    taps = [dump[f"v(tap{tap})"] for tap in range(ringtable.STAGES)]
    half = 0.5 * np.max(dump["v(clk)"])
    clk = crossings(time, dump["v(clk)"] - half, 0.0)
    if len(clk) != 2:
        raise BadDump(f"clk rose {len(clk)} times where the deck has two rises")
    cks = [crossings(time, dump[f"v(ck{bank})"] - half, 0.0) for bank in range(4)]
    offsets, base = ringtable.bank_offsets(time, taps, vring, clk[1], cks)
    return {"offsets": offsets, "base": base}


def ring_tables(folder):
    dump = read(folder / "ring.dump")
    time, vring = dump["time"], dump["v(vring)"]
    taps = [dump[f"v(tap{tap})"] for tap in range(ringtable.STAGES)]
    levels, delays = ringtable.laps(time, taps[0], vring, after=5e-9)
    fit = ringtable.delay_fit(levels, delays)
    scatter = float(np.max(np.abs(fit[0](levels - fit[1]) / delays - 1)))

    # unit delays, slope and current on the flat stretch at 0.80 V
    flat = (time > FLAT[0]) & (time < FLAT[1])
    unit = ringtable.unit_delays(time, taps, vring, *FLAT)
    stopped = (time > 0.5e-9) & (time < 1.9e-9)
    if np.count_nonzero(stopped) < 2:
        raise BadDump("the dump holds too few points before start")
    idle = float(np.mean(-dump["i(vbuffer_supply)"][stopped] - dump["i(vsink_meter)"][stopped]))
    current = float(-np.trapezoid(dump["i(vbuffer_supply)"][flat], time[flat]) / np.ptp(time[flat])) - idle
    if current <= 0:
        raise BadDump("the running ring draws no current from the buffer")
    return {"fit": fit, "scatter": scatter, "low": float(levels.min()), "high": float(levels.max()),
            "mismatch": ringtable.mismatch(unit), "current": current, "vring": float(np.mean(vring[flat])),
            "slew": slew(time, taps, vring, *FLAT)}


def loop_tables(folder, step):
    sweep = read_sweep(folder / "response.dump", ["gain_re", "gain_im"])
    frequency = sweep["frequency"]
    gain = sweep["gain_re"] + 1j * sweep["gain_im"]
    numerator, denominator, error = response.best_fit(frequency, gain)
    noise = read_sweep(folder / "buffer_noise.dump", ["inoise_spectrum", "onoise_spectrum"])
    log = (folder / "run.log").read_text()
    band = noise["frequency"] <= BAND_HZ
    vring_noise = float(np.sqrt(np.trapezoid(noise["onoise_spectrum"][band] ** 2, noise["frequency"][band])))
    return {"numerator": numerator, "denominator": denominator, "fit_error": error,
            "state_space": response.discrete(numerator, denominator, step),
            "offset": printed(log, "vring_op") - response.low_frequency_gain(frequency, gain) * printed(log, "vsense_op"),
            "noise_frequency": noise["frequency"], "noise_density": noise["inoise_spectrum"],
            "vring_noise": vring_noise,
            "bandwidth": float(frequency[np.argmax(np.abs(gain) < np.abs(gain[0]) / np.sqrt(2))])}


# model files and runs

def write_buffer(path, state_space, offset, step):
    a, b, c, d, steady = state_space
    rows = [f"{len(a)} {step * 1e9:.9g}"]
    rows += [" ".join(f"{value:.17g}" for value in row) for row in a]
    rows += [" ".join(f"{value:.17g}" for value in vector) for vector in (b, c)]
    rows += [f"{d:.17g}", f"{offset:.17g}", " ".join(f"{value:.17g}" for value in steady)]
    path.write_text("\n".join(rows) + "\n")


def write_table(path, fit, low, high, measured=None):
    grid, values = ringtable.delay_table(fit, low, high, measured)
    path.write_text("".join(f"{level:.6f} {value * 1e9:.9g}\n" for level, value in zip(grid, values)))


def compile_model(folder):
    sources = sorted(str(path) for path in Path("model").glob("*.sv")) + sorted(str(path) for path in Path("rtl").glob("*.sv"))
    binary = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], capture_output=True, text=True)
    if done.returncode != 0 or not binary.exists():
        raise BadDump(f"iverilog failed: {done.stderr.strip()[:300]}")
    return binary


def run_model(binary, folder, name, levels, samples, common, tone_hz=0.0, tone_volts=0.0, noise=None):
    """Codes of one model run. levels is [(from ns, V)], and the run lasts samples clk periods."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}_levels.txt").write_text("".join(f"{start:.3f} {level:.6f}\n" for start, level in levels))
    stop_ns = samples * PERIOD * 1e9 + 30
    arguments = [f"+levels={name}_levels.txt", f"+codes={name}_codes.txt", f"+stop_ns={stop_ns:.3f}",
                 f"+tone_hz={tone_hz:.6f}", f"+tone_volts={tone_volts:.9g}", *common]
    if noise is not None:
        sequence = noise(int(stop_ns * 1e-9 / STEP) + 16)
        (folder / f"{name}_noise.txt").write_text("".join(f"{value:.6e}\n" for value in sequence))
        arguments.append(f"+buffer_noise={name}_noise.txt")
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["vvp", "-n", str(binary.resolve()), *arguments], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text()
    if done.returncode != 0 or "FATAL" in log_text.upper() or "ERROR" in log_text.upper():
        raise BadDump(f"the model run {name} failed: see {folder / name}.log")
    return read_codes(folder / f"{name}_codes.txt")


def read_codes(path):
    """(time in ns, code, valid) rows of a model run."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 3:
            raise BadDump(f"{path}:{number}: expected time, code and valid")
        try:
            rows.append((float(words[0]), int(words[1]), int(words[2])))
        except ValueError:
            raise BadDump(f"{path}:{number}: not a number") from None
    if not rows:
        raise BadDump(f"{path} is empty")
    return np.array(rows)


def counted(codes, count):
    """The last count codes, which must all be valid."""
    if len(codes) < count:
        raise BadDump(f"{len(codes)} codes where {count} are counted")
    tail = codes[-count:]
    if not np.all(tail[:, 2] == 1):
        raise BadDump("a counted model sample is not valid")
    return tail[:, 1].astype(float)


def level_means(codes, count, warm, levels_count):
    """Mean code at each level of a stepped run, skipping each level's first warm samples."""
    per_level = warm + count
    start = len(codes) - per_level * levels_count
    if start < 0:
        raise BadDump("the stepped run is shorter than its levels")
    means = []
    for level in range(levels_count):
        block = codes[start + level * per_level + warm:start + (level + 1) * per_level]
        if not np.all(block[:, 2] == 1):
            raise BadDump("a counted model sample is not valid")
        means.append(float(np.mean(block[:, 1])))
    return means


def main():
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    out = Path(os.environ["SIGNOFF_DIR"])
    netlist_text = netlist.read_text()

    # ring under mismatch, and the chain on the nominal ring, side by side
    mismatched = out / "mismatch_header.spice"
    mismatched.write_text(mismatch_header(header.read_text(), MISMATCH_SEED))
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        ring_job = pool.submit(simulate, out / "ring", "ring", deck(Path("benches/model_ring.sp").read_text(), mismatched, netlist))
        chain_job = pool.submit(simulate, out / "chain", "chain", deck(Path("benches/model_chain.sp").read_text(), header, netlist))
        ring_folder, chain_folder = ring_job.result(), chain_job.result()
    ring = ring_tables(ring_folder)
    chain = chain_tables(chain_folder)

    # buffer response and noise, loaded by the running ring's current and conductance
    # The ring's charge a lap goes with vring, so its current goes with vring over the unit delay. That
    # carries the current read at 0.73 V to 0.80 V and gives its slope there.
    polynomial, centre = ring["fit"]
    delay = polynomial(LOAD_LEVEL - centre)
    current = ring["current"] * LOAD_LEVEL / ring["vring"] * polynomial(ring["vring"] - centre) / delay
    conductance = current * (1 / LOAD_LEVEL - polynomial.deriv()(LOAD_LEVEL - centre) / delay)
    if conductance <= 0:
        raise BadDump("the ring's conductance on vring is not positive")
    settings = [f".param load_resistance = {1 / conductance:.6g}",
                f".param load_level = {LOAD_LEVEL - current / conductance:.6g}"]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        loop_job = pool.submit(simulate, out / "loop", "loop", deck(Path("benches/model_loop.sp").read_text(), header, netlist, settings))
        unit_job = pool.submit(simulate, out / "unit", "unit",
                               deck(Path("benches/model_unit.sp").read_text(), header, netlist, unit_subckt(netlist_text)))
        loop_folder, unit_folder = loop_job.result(), unit_job.result()
    loop = loop_tables(loop_folder, STEP)
    jitter = printed((unit_folder / "run.log").read_text(), "unit_noise_v") / ring["slew"]

    # model files
    models = out / "model"
    models.mkdir(exist_ok=True)
    write_buffer(models / "buffer.txt", loop["state_space"], loop["offset"], STEP)
    write_table(models / "delay_table.txt", ring["fit"], 0.70, 0.90, (ring["low"], ring["high"]))
    (models / "mismatch.txt").write_text("".join(f"{value:.6f}\n" for value in ring["mismatch"]))
    errors = ringtable.offset_errors(chain["offsets"])
    (models / "chain_error.txt").write_text("".join(f"{value:.6f}\n" for value in errors))
    binary = compile_model(models)
    common = ["+buffer=buffer.txt", "+delay_table=delay_table.txt", "+ring_mismatch=mismatch.txt",
              "+chain_error=chain_error.txt", f"+chain_base={chain['base'] * 1e9:.6f}",
              f"+ring_jitter={jitter * 1e9:.6e}", f"+ring_seed={JITTER_SEED}"]

    def noise(count):
        return spectrum.noise_sequence(loop["noise_frequency"], loop["noise_density"], STEP, count, NOISE_SEED)

    # tone, fast tone and levels, two at a time
    stepped = [(0.0, LEVELS[0])] + [(((index + 1) * (LEVEL_WARM + LEVEL_SAMPLES) + WARM_SAMPLES) * PERIOD * 1e9, level)
                                     for index, level in enumerate(LEVELS[1:])]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        tone_job = pool.submit(run_model, binary, models, "tone", [(0.0, 0.80)], TONE_SAMPLES + WARM_SAMPLES, common,
                               TONE_HZ, TONE_VOLTS, noise)
        fast_job = pool.submit(run_model, binary, models, "fast", [(0.0, 0.80)], FAST_SAMPLES + WARM_SAMPLES, common,
                               FAST_TONE_HZ, TONE_VOLTS, noise)
        level_job = pool.submit(run_model, binary, models, "levels", stepped,
                                WARM_SAMPLES + len(LEVELS) * (LEVEL_WARM + LEVEL_SAMPLES) - LEVEL_WARM, common, noise=noise)
        tone, fast, stepped_codes = tone_job.result(), fast_job.result(), level_job.result()

    tone_record = counted(tone, TONE_SAMPLES)
    fast_record = counted(fast, FAST_SAMPLES)
    means = level_means(stepped_codes, LEVEL_SAMPLES, LEVEL_WARM, len(LEVELS))
    slow_amplitude = spectrum.tone_amplitude(tone_record, TONE_HZ, RATE)
    fast_amplitude = spectrum.tone_amplitude(fast_record, FAST_TONE_HZ, RATE)

    cpu = sum(analysis_seconds((folder / "run.log").read_text()) for folder in (ring_folder, chain_folder, loop_folder, unit_folder))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {
        "sndr_db": spectrum.sndr_db(tone_record, TONE_HZ, RATE, BAND_HZ),
        "tone_2mhz_db": 20 * np.log10(fast_amplitude / slow_amplitude),
        "min_step": min(upper - lower for lower, upper in zip(means, means[1:])),
        "sensitivity_uv": (LEVELS[-1] - LEVELS[0]) / (means[-1] - means[0]) * 1e6,
        "chain_error_units": float(np.max(np.abs(errors))),
        "chain_base_ns": chain["base"] * 1e9,
        "unit_mismatch_pct": float(np.std(ring["mismatch"]) * 100),
        "ring_current_ua": current * 1e6,
        "ring_conductance_us": conductance * 1e6,
        "table_low_v": ring["low"],
        "table_high_v": ring["high"],
        "table_scatter_pct": ring["scatter"] * 100,
        "ring_mhz_080": 1e-6 / (ringtable.UNITS * float(polynomial(0.80 - centre))),
        "buffer_bandwidth_mhz": loop["bandwidth"] / 1e6,
        "buffer_fit_error_pct": loop["fit_error"] * 100,
        "noise_uv": loop["vring_noise"] * 1e6,
        "jitter_fs": jitter * 1e15,
        "spice_cpu_s": cpu,
        "cpu_s": children.ru_utime + children.ru_stime,
    }


if __name__ == "__main__":
    report("model", main)
