"""S-parameter figures from the sparam bench's two drives."""

import sys

from quoterm import rf


def main(argv):
    try:
        folder = rf.run_folder(argv)
        frequency, drive1 = rf.read_drive(folder / "sp_port1.txt")
        frequency2, drive2 = rf.read_drive(folder / "sp_port2.txt")
        if len(frequency2) != len(frequency) or not (frequency2 == frequency).all():
            raise rf.MeasurementError(
                f"sp_port1.txt holds {len(frequency)} frequencies and sp_port2.txt "
                f"{len(frequency2)}, so the sweeps differ")
        figures = rf.sparam_figures(frequency, rf.s_matrix(drive1, drive2))
    except rf.MeasurementError as error:
        print(f"sparam_post: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if value is None:
            print(f"sparam_post: |S21| stays within 3 dB of its 100 MHz value up to "
                  f"{frequency[-1] / 1e9:.4g} GHz, so {name} is not printed", file=sys.stderr)
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
