"""The kit's poly resistor makes thermal noise in .noise, so noise figures can be trusted."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23


def test_rppd_thermal_noise(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert models.is_dir(), f"IHP SG13G2 kit not found under {pdk_root}"

    # The kit's resistors are OSDI models, loaded here as the kit's own start-up file does.
    osdi = "\n".join(f"osdi '{models / 'osdi' / name}'" for name in ("psp103.osdi", "r3_cmc.osdi"))
    (tmp_path / ".spiceinit").write_text(f"set sourcepath = ( {models / 'models'} )\n{osdi}\n")
    shutil.copy(CASES / "rppd_noise.sp", tmp_path)

    run = subprocess.run(["ngspice", "-b", "rppd_noise.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and not re.search(r"(?im)^error", output), output
    resistance = float(re.search(r"resistance = (\S+)", output)[1])
    density = float(re.search(r"onoise_spectrum\[1\] = (\S+)", output)[1])

    expected = (4 * BOLTZMANN * 300.15 * resistance) ** 0.5
    assert resistance == pytest.approx(590, rel=0.05)
    assert density == pytest.approx(expected, rel=0.03)
