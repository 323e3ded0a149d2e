import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools" / "channel"))

import fit_trace  # noqa: E402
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
