#!/usr/bin/env python3
"""Pulse response of the board trace (benches/parts/channel.spice) from ngspice."""

import argparse
import math
import pathlib
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
TRACE = ROOT / "benches" / "parts" / "channel.spice"
WORK = ROOT / "build" / "channel"

UNIT_INTERVAL = 62.5e-12
STEP = UNIT_INTERVAL / 32
POINTS = 4096
EDGE = 15e-12


class SimulationError(RuntimeError):
    pass


def run_ngspice(deck, workdir, name):
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir,
                            capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {path} (exit {result.returncode})")


def read_columns(path, columns, rows):
    """Read an ngspice wrdata file with a header line, checking its shape."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"no ngspice output at {path}")
    lines = path.read_text().split("\n")
    body = [line.split() for line in lines[1:] if line.strip()]
    if len(body) != rows:
        raise SimulationError(f"{path}: {len(body)} rows, expected {rows}")
    try:
        data = np.array([[float(word) for word in fields] for fields in body])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != columns:
        raise SimulationError(f"{path}: expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: values that are not finite")
    return data


def deck(temperature, source, analysis, output):
    return "\n".join([
        "Board trace between 50 ohm ports",
        f".include {TRACE}",
        f".temp {temperature}",
        source,
        "rsource source in 50",
        "xtrace in out channel_trace",
        "rload out 0 50",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        analysis,
        f"wrdata {output} v(out)",
        ".endc",
        ".end",
        "",
    ])


def s21(temperature, workdir=WORK, step=STEP, points=POINTS):
    """S21 on the FFT grid, from DC to half the sample rate."""
    count = points // 2 + 1
    top = (count - 1) / (points * step)
    output = pathlib.Path(workdir) / "s21.txt"
    output.unlink(missing_ok=True)
    source = "vsource source 0 dc 0 ac 1"
    run_ngspice(deck(temperature, source, f"ac lin {count} 0 {top:.9e}", output.name),
                workdir, "s21")
    data = read_columns(output, 3, count)
    frequency = np.arange(count) / (points * step)
    if not np.allclose(data[:, 0], frequency, rtol=1e-6, atol=1.0):
        raise SimulationError(f"{output}: frequencies off the FFT grid")
    return frequency, 2 * (data[:, 1] + 1j * data[:, 2])


def pulse_spectrum(frequency, width=UNIT_INTERVAL, edge=EDGE):
    """Spectrum of a 1 V pulse starting at t = 0 with linear edges, width at half height."""
    return (width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-1j * math.pi * frequency * (width + edge)))


def pulse_response(temperature, workdir=WORK, step=STEP, points=POINTS,
                   width=UNIT_INTERVAL, edge=EDGE):
    """Response at the 50 ohm load to a pulse that gives 1 V into a matched load."""
    frequency, transfer = s21(temperature, workdir, step, points)
    volts = np.fft.irfft(transfer * pulse_spectrum(frequency, width, edge), n=points) / step
    return np.arange(points) * step, volts


def transient_pulse(temperature, workdir=WORK, step=STEP, points=POINTS,
                    width=UNIT_INTERVAL, edge=EDGE):
    """The same response from a transient run, sampled on the same grid."""
    stop = (points - 1) * step
    output = pathlib.Path(workdir) / "pulse.txt"
    output.unlink(missing_ok=True)

    # The source EMF is 2 V so that a matched load would see 1 V
    corners = [(0, 0), (edge, 2), (width, 2), (width + edge, 0)]
    pwl = " ".join(f"{time:.6e} {volts}" for time, volts in corners)
    source = f"vsource source 0 pwl({pwl})"
    analysis = f"tran {step:.9e} {stop:.9e} 0 {step / 4:.9e}\nlinearize v(out)"
    run_ngspice(deck(temperature, source, analysis, output.name), workdir, "pulse")

    data = read_columns(output, 2, points)
    if not np.allclose(data[:, 0], np.arange(points) * step, rtol=1e-6, atol=1e-15):
        raise SimulationError(f"{output}: times off the sample grid")
    return data[:, 0], data[:, 1]


def mismatch(volts, reference):
    """Largest difference between two pulse responses, relative to the reference peak."""
    volts = np.asarray(volts)
    reference = np.asarray(reference)
    if volts.shape != reference.shape or volts.size == 0:
        raise ValueError("pulse responses of different lengths")
    peak = np.max(np.abs(reference))
    if not peak > 0:
        raise ValueError("reference pulse response is empty")
    return float(np.max(np.abs(volts - reference)) / peak)


def write_pulse(path, temperature, workdir=WORK):
    time, volts = pulse_response(temperature, workdir)
    header = (f"channel_trace pulse response at {temperature} C, {UNIT_INTERVAL * 1e12:g} ps pulse "
              f"with {EDGE * 1e12:g} ps edges, 1 V into a matched load, step {STEP:.6e} s\n"
              "time_s volts")
    np.savetxt(path, np.column_stack([time, volts]), fmt="%.6e", header=header)
    return time, volts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--temp", type=float, required=True, help="trace temperature in C")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--workdir", type=pathlib.Path, default=WORK)
    arguments = parser.parse_args()
    write_pulse(arguments.out, arguments.temp, arguments.workdir)


if __name__ == "__main__":
    main()
