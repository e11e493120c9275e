# KLayout autorun macro

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SCRIPT = """
import klayout.db as db
library = db.Library.library_by_name("censusgate")
layout = db.Layout()
cell = layout.create_cell("unit_mos", "censusgate", {"type": "p", "w": 0.5, "l": 5.0})
print("library", library is not None, "cell", cell.bbox())
isolated = layout.create_cell("isolated_nmos", "censusgate", {"w": 0.5, "l": 5.0, "gates": 2})
print("isolated", isolated.bbox())
"""


def test_macro_registers_the_library_in_klayout(tmp_path):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    script = tmp_path / "probe.py"
    script.write_text(SCRIPT)
    environment = dict(os.environ, KLAYOUT_PATH=str(ROOT / "klayout" / "tech"), HOME=str(tmp_path))
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True,
                            env=environment, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "library True cell (-310,-310;5990,810)" in result.stdout, result.stdout + result.stderr

    # Expect the isolated nMOS the build draws
    from censusgate.pcells import IsolatedGeometry
    from censusgate.rules import load
    rules = load()
    outer = IsolatedGeometry(rules, 500, 5000, 2, IsolatedGeometry.least_ring(rules)).outer()
    assert f"isolated {outer}" in result.stdout, result.stdout + result.stderr
