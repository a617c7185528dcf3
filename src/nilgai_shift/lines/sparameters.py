# ---------------------------------------------------------------------------
# sparameters.py : S-parameters of a subcircuit from ngspice
# ---------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import skrf

from nilgai_shift import ngspice
from nilgai_shift.lines.netlist import NAME, NetlistError

REFERENCE_OHM = 50.0
DECK          = "sp.sp"
RAW           = "sp.raw"


def _frequencies(frequencies_hz) -> np.ndarray:
    values = np.atleast_1d(np.asarray(frequencies_hz, dtype=float))
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise NetlistError(f"frequencies {values.tolist()} must be finite and positive")
    steps = np.diff(values)
    if np.any(steps <= 0) or not np.allclose(steps, steps[:1], rtol=1e-9, atol=0):
        raise NetlistError(f"frequencies {values.tolist()} must rise in equal steps for one .sp lin")
    return values


def _names(ports: int) -> list[str]:
    return [f"s_{i}_{j}" for i in range(1, ports + 1) for j in range(1, ports + 1)]


def deck(netlist: str, subckt: str, ports: int, frequencies_hz,
         reference_ohm: float = REFERENCE_OHM) -> str:
    """An .sp deck with a port source on each signal pin of SUBCKT, its last pin grounded."""
    if not isinstance(subckt, str) or not NAME.match(subckt):
        raise NetlistError(f"subcircuit name {subckt!r} is not a SPICE name")
    if isinstance(ports, bool) or not isinstance(ports, int) or ports < 1:
        raise NetlistError(f"ports {ports!r} must be a whole number of at least 1")
    if not math.isfinite(reference_ohm) or reference_ohm <= 0:
        raise NetlistError(f"port impedance {reference_ohm} must be finite and positive")
    values = _frequencies(frequencies_hz)
    sources = [f"Vport{k} t{k} 0 dc 0 ac 1 portnum {k} z0 {reference_ohm:.6e}"
               for k in range(1, ports + 1)]
    pins = " ".join(f"t{k}" for k in range(1, ports + 1))
    vectors = " ".join(_names(ports))
    return "\n".join([
        f"* sparameters : {subckt}, {ports} ports",
        netlist.rstrip("\n"),
        *sources,
        f"Xdut {pins} 0 {subckt}",
        ".control",
        "set num_threads=1",
        f"sp lin {values.size} {values[0]:.9e} {values[-1]:.9e}",
        f"write {RAW} {vectors}",
        ".endc",
        ".end",
    ]) + "\n"


def read(path: pathlib.Path, ports: int, frequencies_hz,
         reference_ohm: float = REFERENCE_OHM) -> skrf.Network:
    """The S_i_j vectors of an ngspice .sp raw file as a network."""
    values = _frequencies(frequencies_hz)
    waves = ngspice.read_raw(path, ["frequency", *_names(ports)])
    scale = np.real(waves["frequency"])
    if scale.shape != values.shape or not np.allclose(scale, values, rtol=1e-6, atol=0):
        raise ngspice.NgspiceError(f"{path}: frequencies {scale.tolist()} are not {values.tolist()}")
    s = np.zeros((values.size, ports, ports), dtype=complex)
    for i in range(ports):
        for j in range(ports):
            wave = waves[f"s_{i + 1}_{j + 1}"]
            if wave.shape != values.shape:
                raise ngspice.NgspiceError(f"{path}: s_{i + 1}_{j + 1} holds {wave.size} points, "
                                           f"not {values.size}")
            s[:, i, j] = wave
    return skrf.Network(frequency=skrf.Frequency.from_f(values, unit="hz"), s=s,
                        z0=reference_ohm, name=path.parent.name)


def simulate(folder: pathlib.Path, netlist: str, subckt: str, ports: int, frequencies_hz,
             reference_ohm: float = REFERENCE_OHM) -> skrf.Network:
    """Run the .sp deck of SUBCKT in FOLDER (made anew) and read its S-parameters."""
    folder = pathlib.Path(folder)
    text = deck(netlist, subckt, ports, frequencies_hz, reference_ohm)
    ngspice.run(folder, DECK, text)
    return read(folder / RAW, ports, frequencies_hz, reference_ohm)
