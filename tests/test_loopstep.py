import math

import numpy as np
import pytest
from scipy import signal

from greyring import loopstep
from greyring.waves import BadDump

RISE, FALL, STOP = 80e-9, 240e-9, 400e-9
LAP_HZ = 98e6


def stepped_run(damping=0.6, natural_hz=15e6, step=2e-3, input_tau=20e-9, ripple=2e-3, gain=0.97,
                lap_hz=LAP_HZ, fall=FALL):
    """A ring running from 2 ns on a vring that follows a second-order loop behind a first-order input
    path, with lap-rate ripple and its harmonics larger than the step's overshoot."""
    time = np.arange(0, STOP, 5e-12)
    sense = 0.8 + step * ((time > RISE) & (time < fall))
    vin = 0.8 + signal.lsim(signal.lti([1], [input_tau, 1]), sense - 0.8, time)[1]
    omega = 2 * math.pi * natural_hz
    loop = signal.lti([omega**2], [1, 2 * damping * omega, omega**2])
    vring = 0.79 + gain * signal.lsim(loop, vin - 0.8, time)[1]
    phase = lap_hz * np.clip(time - 2e-9, 0, None)
    vring = vring + ripple * (np.sin(2 * math.pi * phase) + 0.5 * np.cos(6 * math.pi * phase + 0.3))
    dump = {"time": time, "v(sense_source)": sense, "v(vin)": vin, "v(vring)": vring}
    for number, name in enumerate(loopstep.TAPS):
        shape = np.sin(2 * math.pi * (phase - number / 4 - 0.1))
        dump[name] = np.where(time > 2e-9, 0.4 + 0.4 * np.tanh(20 * shape), 0.8 * (number % 2))
    return dump


def test_known_second_order_loop():
    # z = 0.6: 9.48% overshoot, 59.2 degrees, crossover 0.716 of the natural frequency
    results = loopstep.figures(stepped_run())
    assert results["damping"] == pytest.approx(0.6, abs=0.02)
    assert results["natural_mhz"] == pytest.approx(15, rel=0.03)
    assert results["overshoot_pct"] == pytest.approx(9.48, abs=0.6)
    assert results["phase_margin_deg"] == pytest.approx(59.2, abs=1.0)
    assert results["phase_margin_step_deg"] == pytest.approx(59.2, abs=1.0)
    assert results["phase_margin_return_deg"] == pytest.approx(59.2, abs=1.0)
    assert results["crossover_mhz"] == pytest.approx(15 * 0.7157, rel=0.03)
    assert results["closed_loop_gain"] == pytest.approx(0.97, rel=0.01)
    assert results["step_mv"] == pytest.approx(2, rel=0.01)
    assert results["vring_step_mv"] == pytest.approx(0.97 * 2, rel=0.01)
    assert results["rise_ns"] == pytest.approx(1e9 * 1.854 / (2 * math.pi * 15e6), rel=0.03)
    # the input path's 20 ns smooths the step at the pad
    assert 0 < results["pad_overshoot_pct"] < results["overshoot_pct"] / 2
    assert results["pad_rise_ns"] > 2 * results["rise_ns"]
    assert results["fit_error_pct"] < 1


def test_a_step_down_first_reads_the_same():
    results = loopstep.figures(stepped_run(damping=0.45, step=-2e-3))
    assert results["damping"] == pytest.approx(0.45, abs=0.02)
    assert results["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * 0.45 / math.sqrt(1 - 0.45**2)),
                                                     abs=0.8)
    assert results["step_mv"] == pytest.approx(-2, rel=0.01)
    assert results["vring_step_mv"] < 0 < results["pad_overshoot_pct"]


def test_a_step_with_no_return_fails():
    with pytest.raises(BadDump):
        loopstep.figures(stepped_run(fall=1))


def test_damping_orders_the_margin():
    light, heavy = (loopstep.figures(stepped_run(damping=damping)) for damping in (0.4, 0.8))
    assert light["phase_margin_deg"] < heavy["phase_margin_deg"]
    assert light["overshoot_pct"] > heavy["overshoot_pct"]


def test_relations_of_the_second_order_loop():
    assert loopstep.phase_margin(0.5) == pytest.approx(51.83, abs=0.05)
    assert loopstep.phase_margin(0.7) == pytest.approx(65.16, abs=0.05)
    assert loopstep.crossover_ratio(0.5) == pytest.approx(0.7862, abs=1e-3)
    assert loopstep.overshoot_of(0.5) == pytest.approx(0.1630, abs=1e-3)
    assert loopstep.overshoot_of(1.2) == 0
    assert loopstep.overshoot_of(0.7) == pytest.approx(0.0460, abs=1e-3)


def test_a_ringing_loop_fails():
    dump = stepped_run()
    dump["v(vring)"] = dump["v(vring)"] + 5e-3 * np.sin(2 * math.pi * 20e6 * dump["time"])
    with pytest.raises(loopstep.Unstable):
        loopstep.figures(dump)


def test_a_loop_faster_than_the_laps_fails():
    with pytest.raises(loopstep.Unstable):
        loopstep.figures(stepped_run(damping=0.1, natural_hz=200e6))


def test_no_step_fails():
    dump = stepped_run()
    dump["v(sense_source)"] = np.full_like(dump["time"], 0.8)
    with pytest.raises(BadDump):
        loopstep.figures(dump)


def test_a_stopped_ring_fails():
    dump = stepped_run()
    for name in loopstep.TAPS:
        dump[name] = np.zeros_like(dump["time"])
    with pytest.raises(BadDump):
        loopstep.figures(dump)


def test_vring_that_does_not_follow_fails():
    dump = stepped_run()
    dump["v(vring)"] = dump["v(vring)"][::-1]
    with pytest.raises(BadDump):
        loopstep.figures(dump)


def test_a_missing_or_garbled_dump_fails(tmp_path):
    dump = stepped_run()
    names = ["time"] + [name for name in loopstep.WANTED if name != "v(vring)"]
    rows = np.array([dump[name] for name in names]).T[::50]
    path = tmp_path / "loop_step.txt"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))
    with pytest.raises(BadDump):
        loopstep.read(path, loopstep.WANTED)
    path.write_text(" ".join(names) + "\n1e-9 0.8 nan\n")
    with pytest.raises(BadDump):
        loopstep.read(path, loopstep.WANTED)


def write_runs(build, corner, step, ac_margin, ac_crossover=12.0):
    folder = build / f"loop_step_{corner}/spec/loop_step/{corner}"
    folder.mkdir(parents=True)
    if isinstance(step, str):
        (folder / "post.log").write_text(f"loopstep: {step}\n")
    else:
        names = ("overshoot_pct", "rise_ns", "phase_margin_deg", "phase_margin_step_deg",
                 "phase_margin_return_deg", "crossover_mhz")
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in zip(names, step)))
    folder = build / f"loop_{corner}/spec/loop/{corner}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"crossover_mhz = {ac_crossover}\nphase_margin_deg = {ac_margin}\n"
                                    f"phase_margin_noload_deg = 83.7\n")


AGREEING = (4.1, 15.7, 65.8, 65.5, 66.1, 14.1)
RINGING = loopstep.FAILS + "the lap means of vring move by 35% of the step while settled"


def test_compare_agreement_and_a_caught_copy(tmp_path, capsys):
    write_runs(tmp_path / "design", "tt", AGREEING, 69.5)
    write_runs(tmp_path / "design", "slow", (3.3, 15.7, 67.0, 66.8, 67.2, 14.2), 71.1)
    write_runs(tmp_path / "copy", "tt", RINGING, 9.1, 396)
    write_runs(tmp_path / "copy", "slow", (60.0, 0.5, 12.0, 12.0, 12.0, 300.0), 20.0, 300)
    assert loopstep.compare(tmp_path / "design", tmp_path / "copy", ["tt", "slow"])
    table = capsys.readouterr().out
    assert "| tt | 4.10% | 15.7 ns | 65.8 deg (65.5, 66.1) | 69.5 deg | -3.7 deg |" in table
    assert table.count("fails both") == 2


@pytest.mark.parametrize("design, copy", [
    ((4.1, 15.7, 60.0, 60.0, 60.0, 14.1), RINGING),           # step 9.5 degrees under the .ac
    ((4.1, 15.7, 75.0, 75.0, 75.0, 14.1), RINGING),           # and 5.5 over it
    (RINGING, RINGING),                                        # the design rings
    (AGREEING, (4.1, 15.7, 65.8, 65.5, 66.1, 14.1)),          # the copy passes the step
])
def test_compare_misses(tmp_path, design, copy):
    write_runs(tmp_path / "design", "tt", design, 69.5)
    write_runs(tmp_path / "copy", "tt", copy, 9.1, 396)
    assert not loopstep.compare(tmp_path / "design", tmp_path / "copy", ["tt"])


def test_compare_without_a_reading_fails(tmp_path):
    write_runs(tmp_path / "design", "tt", "too few whole laps before a step or at the end of the run", 69.5)
    write_runs(tmp_path / "copy", "tt", RINGING, 9.1, 396)
    with pytest.raises(BadDump):
        loopstep.compare(tmp_path / "design", tmp_path / "copy", ["tt"])
    with pytest.raises(OSError):
        loopstep.compare(tmp_path / "design", tmp_path / "copy", ["fast"])
