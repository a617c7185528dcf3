# ---------------------------------------------------------------------------
# touchstone.py : Touchstone files of the sparam bench
# ---------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import skrf

from nilgai_shift import ngspice

CODES  = 16
NAMES  = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
PREFIX = "sparam_code"


class TouchstoneError(Exception):
    pass


def network_from_raw(path: pathlib.Path, reference_ohm: float = 50.0) -> skrf.Network:
    """Two-port S-parameters of one code from the raw file the bench wrote."""
    waves = ngspice.read_raw(path, ["frequency", *NAMES])
    hertz = np.real(waves["frequency"])
    if hertz.size < 2 or np.any(np.diff(hertz) <= 0):
        raise TouchstoneError(f"{path}: frequencies do not rise ({hertz.size} points)")
    s = np.empty((hertz.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = (waves[name] for name in NAMES)
    return skrf.Network(frequency=skrf.Frequency.from_f(hertz, unit="hz"), s=s,
                        z0=reference_ohm, name=path.stem)


def read(path: pathlib.Path) -> skrf.Network:
    """A Touchstone two-port; a missing, truncated or garbled file is refused."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: no Touchstone file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"{path}: garbled Touchstone file: {error}") from error
    if network.nports != 2 or network.frequency.npoints < 2:
        raise TouchstoneError(f"{path}: expected a two-port over two or more frequencies, "
                              f"found {network.nports} ports and {network.frequency.npoints} points")
    if not np.all(np.isfinite(network.s)):
        raise TouchstoneError(f"{path}: S-parameters that are not finite")
    return network


def write_all(folder: pathlib.Path, codes: int = CODES) -> list[pathlib.Path]:
    """sparam_codeNN.s2p for every code's raw file in FOLDER, each read back."""
    folder = pathlib.Path(folder)
    written = []
    for code in range(codes):
        try:
            network = network_from_raw(folder / f"sp{code}.raw")
        except ngspice.NgspiceError as error:
            raise TouchstoneError(str(error)) from error
        network.name = f"{PREFIX}{code:02d}"
        network.write_touchstone(str(folder / network.name))
        path = folder / f"{network.name}.s2p"
        again = read(path)
        if not np.allclose(again.s, network.s, rtol=1e-6, atol=1e-9):
            raise TouchstoneError(f"{path}: reads back different from what was written")
        written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python -m nilgai_shift.rtps.touchstone RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        written = write_all(pathlib.Path(args[0]))
    except TouchstoneError as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1
    print(f"touchstone_files = {len(written)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
