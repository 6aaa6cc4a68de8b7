"""One ngspice deck run in a bench's run folder."""

import re
import subprocess

# Deck lines that the command benches share: the untrimmed code with pd low,
# and the load. {vdd} is left to the deck, or filled by the bench's format.
TRIM_CODE_16 = """* trim code 16, through 1 kohm
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* power-down low at 0.3 vdd, the pin's highest low level, through 1 kohm
epd pd_level 0 vdd 0 0.3
rpd pd_level pd 1k
"""

LOAD = """* load: 100 ohm differential, centre tap open, 100 fF a pin
rlp outp lmid 50 noisy=0
rln lmid outn 50 noisy=0
clp outp 0 100f
cln outn 0 100f
"""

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
