# ---------------------------------------------------------------------------
# ngspice_run.py : one batch ngspice run for the tests
# ---------------------------------------------------------------------------

import os
import pathlib
import shutil
import subprocess

from nilgai_shift import kit as kits

KIT       = "ihp-sg13g2"
TIMEOUT_S = 300                           # hang guard only


def run(folder: pathlib.Path, name: str, text: str) -> subprocess.CompletedProcess:
    """Write the deck into its own folder beside the kit's .spiceinit and run it."""
    folder.mkdir()
    shutil.copy(kits.kit_root(KIT) / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / name).write_text(text)
    # The shell's PDK may name another kit, and the .spiceinit reads it.
    return subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                          timeout=TIMEOUT_S,
                          env={**os.environ, "PDK": KIT, "PDK_ROOT": str(kits.pdk_root())})
