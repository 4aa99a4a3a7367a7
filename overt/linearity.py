"""Load sink linearity."""

import os
import sys
from pathlib import Path

import numpy as np

from overt.waves import TableError, read_table

CODES = 16
TABLE = "sink_codes.txt"


class LinearityError(ValueError):
    """Sink currents that cannot be judged."""


def inl_dnl(currents):
    """Return INL and DNL in LSB, and the LSB, from the currents of codes 0 to 15.

    INL is taken from the endpoint line through codes 0 and 15, and DNL is each
    step less one LSB.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise LinearityError(f"expected {CODES} codes, got {currents.size}")
    if not np.all(np.isfinite(currents)):
        raise LinearityError("a current is not finite")

    # Check that every step rises
    steps = np.diff(currents)
    falling = np.flatnonzero(steps <= 0)
    if falling.size:
        raise LinearityError(f"the current does not rise from code {falling[0]} to code {falling[0] + 1}")

    # Compare with the endpoint line
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    line = currents[0] + lsb * np.arange(CODES)
    return (currents - line) / lsb, steps / lsb - 1, lsb


def read_codes(folder):
    """Read the sink currents, in uA, from the table in a run folder."""
    table = read_table(Path(folder) / TABLE, required=("code", "isink_ua"))
    codes = table["code"]
    if codes.size != CODES or not np.array_equal(codes, np.arange(CODES)):
        raise LinearityError(f"{TABLE}: codes are not 0 to {CODES - 1} in order")
    return table["isink_ua"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("linearity: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    # Measure and report
    print(f"linearity: reading {Path(folder) / TABLE}")
    try:
        inl, dnl, lsb = inl_dnl(read_codes(folder))
    except (TableError, LinearityError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"inl_lsb = {np.max(np.abs(inl)):.4g}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4g}")
    print(f"lsb_ua = {lsb:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
