import os
import shutil
import subprocess
from pathlib import Path

import pytest

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def run_deck(folder, deck, library):
    """Runs DECK, a file in FOLDER, with the kit's .spiceinit copied beside it.

    A missing ngspice or kit library fails the test rather than skipping it.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the path")
    spiceinit = KIT / ".spiceinit"
    if not (KIT / "models" / library).is_file() or not spiceinit.is_file():
        pytest.fail(f"kit models not found under {KIT}")
    shutil.copy(spiceinit, Path(folder) / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(KIT.parents[2]), PDK="ihp-sg13g2")
    return subprocess.run([ngspice, "-b", deck], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
