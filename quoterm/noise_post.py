"""Noise figure at 500 MHz from the noise bench."""

import sys

from quoterm import rf


def main(argv):
    try:
        folder = rf.run_folder(argv)
        frequency, inoise = rf.read_noise(folder / "noise.txt")
        nf_db = rf.noise_figure_db(frequency, inoise)
    except rf.MeasurementError as error:
        print(f"noise_post: error: {error}", file=sys.stderr)
        return 1

    print(f"nf_db = {nf_db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
