#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phase_noise.py  Phase noise and refresh step from VCTRL noise
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

PULLING = 160.0
OFFSETS = {"10hz": 10.0, "100hz": 100.0, "1khz": 1e3, "10khz": 1e4}
HELD_OFFSET = ("1khz", 1e3)
SPACING = 1.0
LOW_EDGE = 0.01
SIGMAS = 3.0
RELEASED = "noise_density.txt"
HELD = "noise_held_density.txt"

# Integration grid of the step
CYCLE_POINTS = 128
CYCLES = 256
DECADE_POINTS = 400


class PhaseNoiseError(Exception):
    """A noise density that cannot give a phase noise or a step."""


def read_density(path):
    """Frequencies and densities (V per root Hz) from a wrdata listing of one vector."""
    path = Path(path)
    if not path.is_file():
        raise PhaseNoiseError(f"{path}: no noise density")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise PhaseNoiseError(f"{path.name}, line {number}: {len(fields)} columns, expected 2")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PhaseNoiseError(f"{path.name}, line {number}: '{line.strip()}' is not a number pair") from None
    if len(rows) < 2:
        raise PhaseNoiseError(f"{path.name}: fewer than two points")
    frequency, density = np.array(rows).T
    if not (np.all(np.isfinite(rows)) and np.all(frequency > 0) and np.all(density > 0)):
        raise PhaseNoiseError(f"{path.name}: a frequency or density is not a positive number")
    if np.any(np.diff(frequency) <= 0):
        raise PhaseNoiseError(f"{path.name}: frequencies do not rise")
    return frequency, density


def density_at(frequency, density, offset):
    """Density at one offset, straight between listed points on log scales."""
    if not frequency[0] <= offset <= frequency[-1]:
        raise PhaseNoiseError(f"{offset:g} Hz lies outside the listing, {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(offset), np.log(frequency), np.log(density))))


def phase_noise_dbc(density, offset, pulling=PULLING):
    """Single-sideband phase noise in dBc/Hz of a varactor voltage density."""
    if density <= 0 or offset <= 0:
        raise PhaseNoiseError(f"no phase noise of {density:g} V per root Hz at {offset:g} Hz")
    return 20 * math.log10(pulling * density / (math.sqrt(2) * offset))


def lowest_slope(frequency, density):
    """Slope of log density over the lowest decade of the listing."""
    top = 10 * frequency[0]
    if top > frequency[-1]:
        raise PhaseNoiseError(f"the listing spans less than a decade from {frequency[0]:g} Hz")
    return math.log10(density_at(frequency, density, top) / density[0])


def extended_density(frequency, density, points, low=LOW_EDGE):
    """Densities on a grid that may start below the listing."""

    # Flicker noise goes on below the deck's lowest frequency, so the density
    # there follows the slope of the listing's lowest decade.
    slope = lowest_slope(frequency, density)
    points = np.asarray(points, dtype=float)
    if np.any(points < low) or np.any(points > frequency[-1]):
        raise PhaseNoiseError(f"a point lies outside {low:g} Hz to {frequency[-1]:g} Hz")
    inside = np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))
    below = density[0] * (points / frequency[0]) ** slope
    return np.where(points < frequency[0], below, inside)


def step_variance(frequency, density, spacing=SPACING, low=LOW_EDGE):
    """Variance (V^2) of the difference of two samples spacing apart."""
    if spacing <= 0:
        raise PhaseNoiseError(f"no step for a spacing of {spacing:g} s")
    top = frequency[-1]
    if low >= top:
        raise PhaseNoiseError(f"the listing ends at {top:g} Hz, below {low:g} Hz")

    # The weight is resolved over its first cycles. Beyond them its mean, 2,
    # is taken, which leaves an error near 1/(2 pi CYCLES) of that band.
    resolved = min(top, CYCLES / spacing)
    decades = math.log10(top / low)
    grid = np.union1d(np.geomspace(low, top, int(DECADE_POINTS * decades) + 2),
                      np.arange(low, resolved, 1 / (CYCLE_POINTS * spacing)))
    grid = np.union1d(grid, [resolved])
    weight = np.where(grid <= resolved, 2 * (1 - np.cos(2 * math.pi * grid * spacing)), 2.0)
    integrand = extended_density(frequency, density, grid, low) ** 2 * weight
    return float(np.sum(np.diff(grid) * (integrand[1:] + integrand[:-1]) / 2))


def refresh_step(frequency, density, spacing=SPACING, low=LOW_EDGE, sigmas=SIGMAS):
    """Step in volts between two refreshes spacing apart, at sigmas."""
    return sigmas * math.sqrt(step_variance(frequency, density, spacing, low))


def figures(released, held):
    """Printed name and value of every figure, from the released and held listings."""
    frequency, density = read_density(released)
    found = {f"pn_{label}_dbc": phase_noise_dbc(density_at(frequency, density, offset), offset)
             for label, offset in OFFSETS.items()}
    held_frequency, held_density = read_density(held)
    label, offset = HELD_OFFSET
    found[f"pn_held_{label}_dbc"] = phase_noise_dbc(density_at(held_frequency, held_density, offset), offset)
    found[f"refresh_step_{SPACING:g}s_mv"] = 1e3 * refresh_step(frequency, density)
    found["refresh_spacing_s"] = SPACING
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(folder / RELEASED, folder / HELD)
    except PhaseNoiseError as problem:
        print(f"phase_noise: {problem}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
