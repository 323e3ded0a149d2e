import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools" / "channel"))
sys.path.insert(0, str(ROOT / "benches" / "lane"))

import fit_trace  # noqa: E402
import plot_eye  # noqa: E402
import plot_loss  # noqa: E402
import pulse  # noqa: E402

WORK = ROOT / "build" / "channel" / "test"

# The two routes agree to about 0.02 % of the peak. A shift of one sample gives about 4 %.
TOLERANCE = 0.01


@pytest.fixture(scope="module")
def room():
    time, volts = pulse.pulse_response(25, WORK / "room")
    transient_time, transient_volts = pulse.transient_pulse(25, WORK / "room")
    return time, volts, transient_time, transient_volts


def test_fft_matches_transient(room):
    time, volts, transient_time, transient_volts = room
    assert np.allclose(time, transient_time)
    assert pulse.mismatch(transient_volts, volts) < TOLERANCE


def test_mismatch_catches_scale_sign_and_shift(room):
    _, volts, _, transient_volts = room
    assert pulse.mismatch(2 * transient_volts, volts) > 0.5
    assert pulse.mismatch(-transient_volts, volts) > 1.5
    assert pulse.mismatch(np.roll(transient_volts, 1), volts) > TOLERANCE
    assert pulse.mismatch(volts, 2 * volts) == pytest.approx(0.5)
    assert pulse.mismatch(2 * volts, volts) == pytest.approx(1.0)


def test_dc_gain(room):
    # 10.9 ohm of trace at 25 C between two 50 ohm ports
    _, volts, _, _ = room
    area = volts.sum() * pulse.STEP / pulse.UNIT_INTERVAL
    assert area == pytest.approx(100 / 110.9, abs=0.002)


def test_peak_and_delay(room):
    time, volts, _, _ = room
    assert 1.70e-9 < time[np.argmax(volts)] < 1.85e-9
    assert 0.35 < volts.max() < 0.45


def test_hot_trace_loses_more():
    _, cold = pulse.pulse_response(-25, WORK / "cold")
    _, hot = pulse.pulse_response(85, WORK / "hot")
    assert hot.max() < 0.95 * cold.max()


def test_written_pulse(tmp_path):
    path = tmp_path / "pulse_25c.txt"
    pulse.write_pulse(path, 25, WORK / "write")
    data = np.loadtxt(path)
    assert data.shape == (pulse.POINTS, 2)
    assert np.allclose(np.diff(data[:, 0]), 62.5e-12 / 32, rtol=1e-5)


def test_missing_output_raises(tmp_path):
    with pytest.raises(pulse.SimulationError):
        pulse.read_columns(tmp_path / "absent.txt", 2, 4)


@pytest.mark.parametrize("text", [
    "",
    "time v(out)\n0 1\n1e-12 2\n",
    "time v(out)\n0 1\n1e-12 2\n2e-12 three\n3e-12 4\n",
    "time v(out)\n0 1\n1e-12 2\n2e-12 nan\n3e-12 4\n",
    "time v(out)\n0 1\n1e-12 2 5\n2e-12 3\n3e-12 4\n",
    "time v(out)\n0 1\n1e-12 2\n2e-12 inf\n3e-12 4\n",
    "0 1\n1e-12 2\n2e-12 3\n3e-12 4\n",
])
def test_garbled_output_raises(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(pulse.SimulationError):
        pulse.read_columns(path, 2, 4)


def test_failed_simulation_raises(monkeypatch):
    monkeypatch.setattr(pulse, "TRACE", ROOT / "benches" / "parts" / "absent.spice")
    with pytest.raises(pulse.SimulationError):
        pulse.s21(25, WORK / "broken")


@pytest.mark.parametrize("temperature", [-25, 25, 85])
def test_netlist_follows_fit(temperature):
    # The netlist rounds the fitted values to four digits
    values, _ = fit_trace.fit()
    frequency, transfer = pulse.s21(temperature, WORK / f"fit_{temperature}")
    for target in (0.0, 1e9, 4e9, 8e9, 16e9):
        index = int(round(target / frequency[1]))
        netlist = -20 * np.log10(abs(transfer[index]))
        assert netlist == pytest.approx(fit_trace.loss_db(values, target, temperature), abs=0.01)


# Channel loss plot

@pytest.fixture(scope="module")
def loss_curves():
    return plot_loss.curves(WORK / "plot")


def test_plot_loss_meets_the_trace_targets(loss_curves):
    # The trace's own targets, one per temperature, so a swapped pair of runs fails
    for temperature, target in fit_trace.TARGETS.items():
        frequency, gain = loss_curves[temperature]
        assert frequency[0] == 0 and frequency[-1] == pytest.approx(plot_loss.TOP)
        assert plot_loss.loss_at(frequency, gain) == pytest.approx(target, abs=0.05)
        assert gain[0] == pytest.approx(20 * np.log10(100 / (100 + 10.9 * (1 + 3.9e-3 * (temperature - 25)))),
                                        abs=0.02)


def test_plot_loss_reads_on_grid_only():
    frequency = np.array([0.0, 4e9, 8e9, 12e9])
    gain = np.array([-1.0, -7.0, -14.0, -20.0])
    assert plot_loss.loss_at(frequency, gain) == 14.0
    assert plot_loss.loss_at(frequency, gain, at=4e9) == 7.0
    with pytest.raises(pulse.SimulationError):
        plot_loss.loss_at(frequency, gain, at=7.9e9)


def test_plot_loss_refuses_a_failed_run(monkeypatch):
    monkeypatch.setattr(pulse, "TRACE", ROOT / "benches" / "parts" / "absent.spice")
    with pytest.raises(pulse.SimulationError):
        plot_loss.insertion_loss(25, WORK / "plot_broken")


# Lane eye plot, on a synthetic run folder

EYE_BITS = 200
EYE_DELAY = 0.5e-9
LEVEL = 0.1


def write_raw(path, names, columns):
    header = ["Title: synthetic lane", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def synthetic_run(folder, shift=0.0, swap=False, cells="* input_termination\n.subckt input_termination a b\n.ends\n"):
    """A lane run folder whose slicer input is +-LEVEL per bit, EYE_DELAY after the bit is sent."""
    folder.mkdir(parents=True, exist_ok=True)
    bits = plot_eye.lane.prbs7(EYE_BITS)
    ui, pre_roll = plot_eye.lane.UI, plot_eye.lane.PRE_ROLL
    time = np.arange(0, pre_roll + EYE_BITS * ui, 1e-12)
    index = np.clip(((time - pre_roll - EYE_DELAY) // ui).astype(int), 0, EYE_BITS - 1)
    wave = np.where(np.array(bits)[index] == 1, LEVEL, -LEVEL)
    wave[time < pre_roll + EYE_DELAY] = 0.0
    window = (pre_roll + 2e-9, time[-1] - ui)
    (folder / "eye.txt").write_text(plot_eye.lane.eye_file(time, wave, bits, window, (0.2e-9, 0.9e-9)))

    origin = getattr(plot_eye.lane, "START", 0.0)
    positive, negative = 0.9 * 2.5 + wave / 2, 0.9 * 2.5 - wave / 2
    if swap:
        positive, negative = negative, positive
    write_raw(folder / "lane.raw", ["time", "v(xdut.slin_p)", "v(xdut.slin_n)"],
              [time + origin + shift, positive, negative])
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    return bits


def test_eye_plot_known_eye(tmp_path):
    assert plot_eye.lane.MEASURE_TOOL.is_file(), "build model/ first (make model)"
    bits = synthetic_run(tmp_path / "run")
    eye = plot_eye.eye_traces(tmp_path / "run")
    assert eye["height"] == pytest.approx(2 * LEVEL, abs=1e-9)
    assert eye["offsets_ui"][0] == pytest.approx(-1) and eye["offsets_ui"][-1] == pytest.approx(1, abs=0.01)

    # Each trace is centred on one bit, in order, with the bit's own sign
    ui, pre_roll = plot_eye.lane.UI, plot_eye.lane.PRE_ROLL
    centre = np.argmin(np.abs(eye["offsets_ui"]))
    first = int(np.ceil((pre_roll + 2e-9 + ui - pre_roll - EYE_DELAY - 0.5 * ui) / ui))
    expected = [LEVEL if bit else -LEVEL for bit in bits[first:first + len(eye["traces"])]]
    assert len(eye["traces"]) > 150
    assert eye["traces"][:, centre] == pytest.approx(expected)


def test_eye_plot_finds_the_run_below_the_signoff_folder(tmp_path):
    synthetic_run(tmp_path / "out" / "spec" / "lane" / "typical")
    assert plot_eye.run_folder(tmp_path / "out") == tmp_path / "out" / "spec" / "lane" / "typical"
    assert plot_eye.eye_traces(tmp_path / "out")["height"] == pytest.approx(2 * LEVEL, abs=1e-9)

    synthetic_run(tmp_path / "out" / "spec" / "lane" / "slow")
    with pytest.raises(plot_eye.PlotError):
        plot_eye.run_folder(tmp_path / "out")
    with pytest.raises(plot_eye.PlotError):
        plot_eye.run_folder(tmp_path / "absent")


@pytest.mark.parametrize("damage", [{"shift": 62.5e-12}, {"shift": 3e-12}, {"swap": True}])
def test_eye_plot_refuses_a_raw_file_that_disagrees(tmp_path, damage):
    synthetic_run(tmp_path / "run", **damage)
    with pytest.raises(plot_eye.PlotError, match="gives an eye"):
        plot_eye.eye_traces(tmp_path / "run")


def test_eye_plot_refuses_a_raw_file_that_ends_early(tmp_path):
    synthetic_run(tmp_path / "run", shift=-62.5e-12)
    with pytest.raises((plot_eye.PlotError, plot_eye.lane.BenchError)):
        plot_eye.eye_traces(tmp_path / "run")


def test_eye_plot_refuses_missing_and_garbled_files(tmp_path):
    synthetic_run(tmp_path / "run")
    (tmp_path / "run" / "lane.raw").unlink()
    with pytest.raises(plot_eye.PlotError):
        plot_eye.eye_traces(tmp_path / "run")

    synthetic_run(tmp_path / "cut")
    raw = tmp_path / "cut" / "lane.raw"
    raw.write_bytes(raw.read_bytes()[:-800])
    with pytest.raises(plot_eye.lane.BenchError):
        plot_eye.eye_traces(tmp_path / "cut")

    text = (tmp_path / "cut" / "eye.txt").read_text()
    for old, new in [("window ", "windows "), ("bits 1", "bits x"), ("values\n", "")]:
        synthetic_run(tmp_path / "garbled")
        (tmp_path / "garbled" / "eye.txt").write_text(text.replace(old, new, 1))
        with pytest.raises(plot_eye.PlotError):
            plot_eye.eye_traces(tmp_path / "garbled")


def test_eye_plot_title_needs_a_netlist_on_transistors(tmp_path):
    synthetic_run(tmp_path / "run")
    plot_eye.transistor_claim(tmp_path / "run")

    standins = "* ctle_stage stand-in: linear stage\n* slicer_bank stand-in: comparators\n"
    synthetic_run(tmp_path / "standin", cells=standins)
    with pytest.raises(plot_eye.PlotError, match="ctle_stage, slicer_bank"):
        plot_eye.transistor_claim(tmp_path / "standin")

    synthetic_run(tmp_path / "bare", cells=None)
    with pytest.raises(plot_eye.PlotError):
        plot_eye.transistor_claim(tmp_path / "bare")
