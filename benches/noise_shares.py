#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_shares.py  Share of each block in the output noise
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

# Device paths of each block, first match wins. The extracted tgen_core is
# flat, so its sensor and Gilbert cells count together as core.
BLOCKS = [
    ("vref_host", re.compile(r"^rref(_|$)")),
    ("sensor",    re.compile(r"\.xtgen\.xsensor\.")),
    ("cells",     re.compile(r"\.xtgen\.x(squarer|multiplier|quartic)\.")),
    ("core",      re.compile(r"\.xtgen\.")),
    ("summer",    re.compile(r"\.xsummer\.")),
    ("buffer",    re.compile(r"\.xbuffer\.")),
]
PREFIX = "onoise_total_"
LINE = re.compile(r"^(\S.*?) = (\S+)$")
AGREEMENT = 0.02


class SharesError(Exception):
    """A noise listing that cannot be split into shares."""


def read_listing(path):
    """Total and [(device source, volts rms)] from a 'print all' of the integrated noise plot."""
    path = Path(path)
    if not path.is_file():
        raise SharesError(f"{path}: no noise listing")
    total, sources = None, []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise SharesError(f"{path.name}: cannot read '{line.strip()}'")
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise SharesError(f"{path.name}: '{value}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise SharesError(f"{path.name}: {name} is {value}")
        if name == "onoise_total":
            total = value
        elif name.startswith(PREFIX):
            sources.append((name[len(PREFIX):], value))
    if total is None or not sources:
        raise SharesError(f"{path.name}: no output noise total or no device in the listing")
    return total, sources


def shares(total, sources):
    """Root sum of squares of each block's leaf sources. A name with sub-sources is a sum, so it is dropped."""
    names = {name for name, _ in sources}
    squares = {}
    for name, value in sources:
        if any(other.startswith(name + "_") for other in names):
            continue
        block = next((label for label, pattern in BLOCKS if pattern.search(name)), "other")
        squares[block] = squares.get(block, 0.0) + value ** 2
    found = math.sqrt(sum(squares.values()))
    if abs(found - total) > AGREEMENT * total:
        raise SharesError(f"the shares add up to {found:.4g} V against a total of {total:.4g} V")
    return {block: math.sqrt(value) for block, value in squares.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_vctrl.txt"
    try:
        total, sources = read_listing(path)
        found = shares(total, sources)
    except SharesError as problem:
        print(f"noise_shares: {problem}", file=sys.stderr)
        return 1
    for block, _ in BLOCKS + [("other", None)]:
        print(f"vn_share_{block}_uvrms = {1e6 * found.get(block, 0.0):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
