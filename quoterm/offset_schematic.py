"""Input-referred offset before trim, simulated on the schematic core whatever netlist signoff supplies."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

BENCH = """* quoterm input-referred offset before trim, schematic core
.include {header}
{cells}
.include {root}/spice/quoterm.spice

* supply and bias
vdd vdd 0 {{vdd}}
ibias vdd ibias 100u

* trim code 16, through 1 kohm
vt4 t4 0 {{vdd}}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* source: 50 ohm a side, centre tap open
* A 2 mV differential step at 300 ns gives the DC gain in the same run.
vsp sp mid pwl(0 0 300n 0 301n 1m)
vsn mid sn pwl(0 0 300n 0 301n 1m)
rmid mid 0 1g
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd 0 quoterm

* load: 100 ohm differential, centre tap open, 100 fF a pin
rlp outp lmid 50
rln lmid outn 50
clp outp 0 100f
cln outn 0 100f

.control
set num_threads=1
tran 1n 600n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran vout0 avg vout from=250n to=300n
meas tran vin0 avg vin from=250n to=300n
meas tran vout1 avg vout from=550n to=600n
meas tran vin1 avg vin from=550n to=600n
let dc_gain = (vout1 - vout0) / (vin1 - vin0)
let vos_mv = 1000 * vout0 / dc_gain
print dc_gain vos_mv
.endc
.end
"""


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    # The extracted core splits each RF device into its fingers, and the kit
    # draws the length once per instance, so the sigma would read low there.
    # The cells are therefore taken from spice/ and $SIGNOFF_NETLIST is left out.
    cells = sorted((ROOT / "spice").glob("quoterm_*.spice"))
    if not cells:
        sys.exit(f"offset_schematic: no cell netlists in {ROOT / 'spice'}")
    deck = BENCH.format(header=os.environ["SIGNOFF_HEADER"], root=ROOT,
                        cells="\n".join(f".include {cell}" for cell in cells))
    (folder / "offset_schematic.sp").write_text(deck)

    label = f"offset_schematic: schematic core, cells from {', '.join(cell.name for cell in cells)}"
    done = subprocess.run(["ngspice", "-b", "offset_schematic.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "offset_schematic.log").write_text(label + "\n" + output)
    print(label, file=sys.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|fatal|interrupted", output):
        sys.exit(f"offset_schematic: ngspice failed, see {folder / 'offset_schematic.log'}")

    figures = dict(re.findall(r"(?m)^(dc_gain|vos_mv) = (\S+)$", output))
    if sorted(figures) != ["dc_gain", "vos_mv"]:
        sys.exit(f"offset_schematic: expected dc_gain and vos_mv in the log, got {sorted(figures)}")
    for name in ("dc_gain", "vos_mv"):
        print(f"{name} = {float(figures[name]):.6g}")


if __name__ == "__main__":
    main()
