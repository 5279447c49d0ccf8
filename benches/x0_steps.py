# ----------------------------------------------------------------------------
# x0_steps.py  Step errors of the X0 DAC from the x0_steps deck
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

CODES = 64
MSB = 32
POINT = re.compile(r"^x0_point\s+(\S+)\s+(\S+)\s*$")


class StepError(Exception):
    pass


def read_points(path):
    """T1 difference at each X0 code, in code order."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"{path} is missing")
    points = {}
    for line in path.read_text().splitlines():
        if not line.startswith("x0_point"):
            continue
        match = POINT.match(line)
        if not match:
            raise StepError(f"unreadable point line: {line!r}")
        try:
            code, value = int(match.group(1)), float(match.group(2))
        except ValueError:
            raise StepError(f"unreadable point line: {line!r}") from None
        if code in points:
            raise StepError(f"code {code} appears twice")
        points[code] = value
    if sorted(points) != list(range(CODES)):
        raise StepError(f"{path} holds {len(points)} of the {CODES} codes")
    return np.array([points[code] for code in range(CODES)])


def mean_step(values):
    mean = (values[-1] - values[0]) / (CODES - 1)
    if mean == 0:
        raise StepError("the DAC does not move the T1 pair")
    return mean


def step_errors(values):
    """Each step against the mean step, in LSB."""
    return np.diff(values) / mean_step(values) - 1


def figures(values):
    errors = step_errors(values)
    mean = mean_step(values)
    return {
        "x0_dnl_max": float(np.max(np.abs(errors))),
        "x0_dnl_widest": float(np.max(errors)),
        "x0_dnl_msb": float(errors[MSB - 1]),
        "x0_lsb_na": float(abs(mean) * 1e9),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = figures(read_points(folder / "run.log"))
    except StepError as error:
        print(f"x0_steps: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
