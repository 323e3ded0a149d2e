#!/usr/bin/env python3
"""Element values for channel_trace_section from the trace's loss targets."""

import numpy as np

IMPEDANCE = 50.0
DELAY = 1.70e-9
SECTIONS = 3
TNOM = 27.0

DC_RESISTANCE = 10.9  # ohm at 25 C, about 0.9 dB between 50 ohm ports
SKIN_AT_8G = 45.0  # ohm at 25 C
COPPER_TC = 3.9e-3
TARGETS = {-25: 12.3, 25: 14.0, 85: 16.0}  # dB at 8 GHz

# Corners were searched once for the least error against sqrt(f) and f over 0.1 to 20 GHz
SKIN_CORNERS = np.array([0.1219, 2.058, 19.07]) * 1e9
DIELECTRIC_CORNERS = np.array([0.3885, 4.134, 26.36]) * 1e9
BAND = np.logspace(8, np.log10(20e9), 200)


def branch_weights(corners, target):
    """Step heights of first-order branches whose sum follows target over the band."""
    ratio = (BAND[:, None] / corners[None, :]) ** 2
    weights, *_ = np.linalg.lstsq(ratio / (1 + ratio), target, rcond=None)
    if np.any(weights <= 0):
        raise ValueError("a branch came out with a negative value")
    return weights


SKIN_SHAPE = branch_weights(SKIN_CORNERS, np.sqrt(BAND / 8e9))
DIELECTRIC_SHAPE = branch_weights(DIELECTRIC_CORNERS, BAND / 8e9)


def section(dielectric_at_8g, capacitor_tc):
    """One of SECTIONS equal sections, values at TNOM."""
    to_tnom = 1 + COPPER_TC * (TNOM - 25)
    skin = SKIN_AT_8G * SKIN_SHAPE * to_tnom / SECTIONS
    conductance = dielectric_at_8g * DIELECTRIC_SHAPE / SECTIONS
    return {
        "rdc": DC_RESISTANCE * to_tnom / SECTIONS,
        "rskin": skin,
        "lskin": skin / (2 * np.pi * SKIN_CORNERS),
        "rdiel": 1 / conductance,
        "cdiel": conductance / (2 * np.pi * DIELECTRIC_CORNERS),
        "capacitor_tc": capacitor_tc,
    }


def transfer(values, frequency, temperature):
    """S21 between 50 ohm ports, from the ABCD matrices of the lines and sections."""
    copper = 1 + COPPER_TC * (temperature - TNOM)
    dielectric = 1 + values["capacitor_tc"] * (temperature - TNOM)
    omega = 2 * np.pi * frequency

    series = values["rdc"] * copper
    for resistance, inductance in zip(values["rskin"], values["lskin"]):
        resistance = resistance * copper
        series = series + resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)
    shunt = 0
    for resistance, capacitance in zip(values["rdiel"], values["cdiel"]):
        capacitance = capacitance * dielectric
        shunt = shunt + 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)

    phase = omega * DELAY / 2
    line = np.array([[np.cos(phase), 1j * IMPEDANCE * np.sin(phase)],
                     [1j * np.sin(phase) / IMPEDANCE, np.cos(phase)]])
    ladder = np.array([[1 + series * shunt, series], [shunt, 1]])
    total = line @ np.linalg.matrix_power(ladder, SECTIONS) @ line
    a, b, c, d = total.ravel()
    return 2 / (a + b / IMPEDANCE + c * IMPEDANCE + d)


def loss_db(values, frequency, temperature):
    return -20 * np.log10(abs(transfer(values, frequency, temperature)))


def fit():
    """Dielectric conductance at 8 GHz and the capacitors' tc1 that meet the targets."""
    temperatures = np.array(list(TARGETS))
    goals = np.array(list(TARGETS.values()))
    weights = np.where(temperatures == 25, 3.0, 1.0)

    def residual(unknowns):
        values = section(*unknowns)
        return np.array([loss_db(values, 8e9, t) for t in temperatures]) - goals

    unknowns = np.array([0.04, 3e-3])
    for _ in range(20):
        error = residual(unknowns)
        jacobian = np.empty((len(goals), 2))
        for column in range(2):
            delta = np.zeros(2)
            delta[column] = 1e-6 * unknowns[column]
            jacobian[:, column] = (residual(unknowns + delta) - error) / delta[column]
        step, *_ = np.linalg.lstsq(weights[:, None] * jacobian, weights * error, rcond=None)
        unknowns = unknowns - step
    return section(*unknowns), residual(unknowns)


def main():
    values, error = fit()
    print(f"* capacitor tc1 {values['capacitor_tc']:.4g}, residual at 8 GHz (dB):",
          " ".join(f"{t} C {e:+.3f}" for t, e in zip(TARGETS, error)))
    print(f"rdc a s1 {values['rdc']:.4g}")
    nodes = ["s1", "s2", "s3", "b"]
    for index in range(3):
        print(f"rskin{index + 1} {nodes[index]} {nodes[index + 1]} {values['rskin'][index]:.4g}")
        print(f"lskin{index + 1} {nodes[index]} {nodes[index + 1]} {values['lskin'][index] * 1e9:.4g}n")
    for index in range(3):
        print(f"rdiel{index + 1} b d{index + 1} {values['rdiel'][index]:.4g}")
        print(f"cdiel{index + 1} d{index + 1} 0 {values['cdiel'][index] * 1e12:.4g}p")


if __name__ == "__main__":
    main()
