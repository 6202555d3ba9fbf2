import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATE = ROOT / "cells" / "generate"

# generator: (its inputs, the schematics it writes)
GENERATORS = {
    "amplifier.py": (["amplifier.json"], ["opamp.sch", "difference_network.sch"]),
    "rectifier.py": ([], ["rectifier_core.sch", "tail_inject.sch"]),
    "balun.py": ([], ["lattice_balun.sch"]),
}


@pytest.mark.parametrize("generator", sorted(GENERATORS))
def test_committed_schematics_are_generated(generator, tmp_path):
    inputs, written = GENERATORS[generator]
    command = [sys.executable, str(GENERATE / generator), *(str(GENERATE / name) for name in inputs), str(tmp_path)]
    subprocess.run(command, check=True, cwd=ROOT)
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "cells" / name).read_text(), name
