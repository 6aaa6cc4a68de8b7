"""Noise figure at 500 MHz from the noise bench."""

import os
import sys
from pathlib import Path

from quoterm import rf


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_post: error: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder)

    try:
        frequency, inoise = rf.read_noise(folder / "noise.txt")
        nf_db = rf.noise_figure_db(frequency, inoise)
    except rf.MeasurementError as error:
        print(f"noise_post: error: {error}", file=sys.stderr)
        return 1

    print(f"nf_db = {nf_db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
