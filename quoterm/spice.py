"""One ngspice deck run in a bench's run folder."""

import re
import subprocess

# A line that ngspice starts with "error", or any fatal or interrupted run
FAILED = [r"^\s*error", "fatal", "interrupted"]


class SimulationError(Exception):
    pass


def run_deck(folder, name, text, failed=()):
    """Write NAME.sp, run it in batch, keep NAME.log and return the output.

    A non-zero exit, or a line that matches FAILED or one of the bench's own
    patterns in failed, is an error.
    """
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log = folder / f"{name}.log"
    log.write_text(output)
    if done.returncode != 0 or re.search("(?im)" + "|".join([*FAILED, *failed]), output):
        raise SimulationError(f"ngspice failed, see {log}")
    return output
