# ---------------------------------------------------------------------------
# ngspice.py : batch ngspice runs, corners and raw files
# ---------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np
from spicelib import RawRead

from nilgai_shift import kit as kits

SEED   = 1
SUPPLY = re.compile(r"^\.param vdd=\S+$", re.MULTILINE)


class NgspiceError(Exception):
    pass


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"
    hbt:     str = "typ"

    def header(self) -> str:
        return "\n".join([
            f".lib cornerMOSlv.lib mos_{self.process}",
            f".lib cornerRES.lib res_{self.res}",
            f".lib cornerCAP.lib cap_{self.cap}",
            f".lib cornerHBT.lib hbt_{self.hbt}",
            f".temp {self.temp:g}",
            f".option seed={SEED}",
        ])


def at_supply(deck: str, vdd: float) -> str:
    """DECK with its one supply parameter set to VDD.

    The benches hold .param vdd for the typical corner; each corner replaces that
    line rather than adding a second one, which ngspice would read in its own order.
    """
    found = len(SUPPLY.findall(deck))
    if found != 1:
        raise NgspiceError(f"{found} '.param vdd=' lines in the deck, expected one")
    return SUPPLY.sub(f".param vdd={vdd:g}", deck)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run(folder: pathlib.Path, name: str, text: str, kit: str = "ihp-sg13g2") -> str:
    """Run one deck in batch in a fresh folder beside the kit's .spiceinit."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = kits.kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        shutil.copy(spiceinit, folder)
    except OSError as error:
        raise NgspiceError(f"{spiceinit}: cannot copy: {error.strerror}") from error
    (folder / name).write_text(text)
    # The shell's PDK may name another kit, and the .spiceinit reads it.
    environment = {**os.environ, "PDK": kit, "PDK_ROOT": str(kits.pdk_root()),
                   "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL, env=environment)
    except FileNotFoundError as error:
        raise NgspiceError(f"ngspice: cannot start: {error}") from error
    output = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(output)
    failed = [line for line in output.splitlines()
              if line.lower().startswith(("error", "fatal")) or "ERROR" in line]
    if done.returncode != 0 or failed:
        detail = " / ".join((failed or output.strip().splitlines())[-3:])
        raise NgspiceError(f"ngspice: {folder / name} failed: {detail}")
    return output


def run_all(jobs: list[tuple[pathlib.Path, str, str]]) -> list[str]:
    """Run independent decks side by side, each in its own folder."""
    workers = max(1, min(len(jobs), os.cpu_count() or 1))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def read_raw(path: pathlib.Path, names: list[str]) -> dict[str, np.ndarray]:
    """Complex waves of NAMES from one plot of an ngspice raw file."""
    try:
        raw = RawRead(str(path), verbose=False)
    except FileNotFoundError as error:
        raise NgspiceError(f"{path}: no raw file") from error
    except Exception as error:
        raise NgspiceError(f"{path}: garbled raw file: {error}") from error
    present = {name.lower() for name in raw.get_trace_names()}
    missing = [name for name in names if name.lower() not in present]
    if missing:
        raise NgspiceError(f"{path}: no trace {', '.join(missing[:3])}")
    try:
        waves = {name: np.asarray(raw.get_trace(name).get_wave(0), dtype=complex)
                 for name in names}
    except Exception as error:
        # spicelib reads the binary section only here, so a cut file fails here
        raise NgspiceError(f"{path}: cannot read a trace: {error}") from error
    for name, wave in waves.items():
        if wave.size == 0 or not np.all(np.isfinite(wave)):
            raise NgspiceError(f"{path}: trace {name} is empty or not finite")
    return waves
