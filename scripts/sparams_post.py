#!/usr/bin/env python3
"""Stability of the sparams bench"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from rfmeas import MeasurementError, read_wrdata, worst_stability  # noqa: E402

CODES = 16


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {CODES} codes from {folder}")
    try:
        networks = {code: read_wrdata(folder / f"sparams_{code}") for code in range(CODES)}
        (k_min, k_code, k_freq), (delta_max, delta_code, delta_freq) = worst_stability(networks)
    except MeasurementError as error:
        print(f"error: {error}")
        return 1

    # Keep the Touchstone files beside the run
    for code, network in networks.items():
        network.write_touchstone(str(folder / f"ampcal_code{code}"))

    print(f"least K at code {k_code}, {k_freq / 1e9:.3f} GHz")
    print(f"largest |Delta| at code {delta_code}, {delta_freq / 1e9:.3f} GHz")
    print(f"k_min = {k_min:.6g}")
    print(f"delta_max = {delta_max:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
