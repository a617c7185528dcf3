# ---------------------------------------------------------------------------
# ringdown.py : band of the tank from a transient ring-down
# ---------------------------------------------------------------------------

import dataclasses
import pathlib
import re

import numpy as np

from nilgai_shift import ngspice
from nilgai_shift.obt import band, tank

DECK       = "ringdown.sp"
CODE       = 8
CORNER     = "tt"
STEP_S     = 0.5e-12
STOP_S     = 3.0e-9
SKIPPED    = 2          # periods after the kick
MEASURED   = 20         # periods counted
TOLERANCE  = 0.02       # relative, ring-down against the .ac band
TAIL_A     = 0.3e-3     # the pair's tail, below its start at this code and corner
KICKS_A    = (0.1e-3, 0.3e-3)
AGREEMENT  = 0.005      # relative, between the kicks
KICK_PARAM = re.compile(r"^\.param kick_a=\S+$", re.MULTILINE)
WIDTH_PARAM = re.compile(r"^\.param kick_w=\S+$", re.MULTILINE)
AC_DECK    = "ringdown_ac.sp"


class RingdownError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Kick:
    current_a: float
    delay_s:   float
    edge_s:    float
    width_s:   float

    @property
    def end_s(self) -> float:
        return self.delay_s + 2 * self.edge_s + self.width_s


# The lowest band alone has a Q of a few, too few periods to count, so the pair
# sits on a tail that cancels most of the tank's loss without starting it. The
# next resonance up (near twice the band) then has the higher Q of the two and
# would take over the count, so the runner sets the width so that the pulse's
# spectrum has its first null on it. The width below is only the deck's default.
# The kicks stay a few mV at the pair, in its small-signal range.
KICK = Kick(current_a=0.1e-3, delay_s=20e-12, edge_s=10e-12, width_s=50e-12)


# ---------------------------------------------------------------------------
# Frequency from zero crossings
# ---------------------------------------------------------------------------

def zero_crossings(time: np.ndarray, values: np.ndarray) -> np.ndarray:
    """Times where VALUES changes sign, by linear interpolation; zeros are stepped over."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise RingdownError(f"{time.size} times against {values.size} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise RingdownError("a time or value is not finite")
    if np.any(np.diff(time) <= 0):
        raise RingdownError("the times do not rise")
    signed = np.flatnonzero(values != 0)
    found = []
    for before, after in zip(signed[:-1], signed[1:]):
        low, high = values[before], values[after]
        if np.sign(low) == np.sign(high):
            continue
        if after == before + 1:
            found.append(time[before] + (time[after] - time[before]) * low / (low - high))
        else:
            found.append(0.5 * (time[before + 1] + time[after - 1]))
    return np.array(found)


def frequency(time: np.ndarray, values: np.ndarray, start_s: float,
              skipped: int = SKIPPED, measured: int = MEASURED) -> dict:
    """Frequency over MEASURED periods, after SKIPPED periods from START_S.

    A period is two zero crossings, so the count starts at crossing 2 SKIPPED
    after START_S and runs over 2 MEASURED crossings.
    """
    crossings = zero_crossings(time, values)
    crossings = crossings[crossings > start_s]
    first, last = 2 * skipped, 2 * skipped + 2 * measured
    if crossings.size <= last:
        raise RingdownError(f"{crossings.size} zero crossings after {start_s * 1e9:g} ns, "
                            f"{last + 1} needed for {skipped} periods skipped and {measured} "
                            f"counted")
    span = crossings[last] - crossings[first]
    return {"frequency_hz": measured / span, "from_s": float(crossings[first]),
            "to_s": float(crossings[last]), "periods": measured}


# ---------------------------------------------------------------------------
# Run and comparison
# ---------------------------------------------------------------------------

def with_kick(bench: str, current_a: float, width_s: float | None = None) -> str:
    """BENCH with its one kick parameter set to CURRENT_A, and its width to WIDTH_S."""
    found = len(KICK_PARAM.findall(bench))
    if found != 1:
        raise RingdownError(f"{found} '.param kick_a=' lines in the bench, expected one")
    bench = KICK_PARAM.sub(f".param kick_a={current_a:g}", bench)
    if width_s is None:
        return bench
    found = len(WIDTH_PARAM.findall(bench))
    if found != 1:
        raise RingdownError(f"{found} '.param kick_w=' lines in the bench, expected one")
    return WIDTH_PARAM.sub(f".param kick_w={width_s:.6g}", bench)


def null_width(next_hz: float, edge_s: float = KICK.edge_s) -> float:
    """Flat width of the trapezoid pulse whose spectrum has its first null at NEXT_HZ."""
    if not (np.isfinite(next_hz) and next_hz > 0):
        raise RingdownError(f"next resonance {next_hz} Hz is not a frequency")
    width = 1 / next_hz - edge_s
    if width <= 0:
        raise RingdownError(f"no pulse with {edge_s * 1e12:g} ps edges has its first null at "
                            f"{next_hz / 1e9:.4g} GHz")
    return width


def decaying(frequency_hz: np.ndarray, admittance: np.ndarray, where: str) -> list[dict]:
    """The band and the next parallel resonance up, each with Re(Y) there.

    The band may grow slowly, as a small-signal oscillation whose frequency is
    still the band's, but the next resonance up must decay, or it would take
    over the count; a ring-down in which it does not is refused.
    """
    try:
        found = [crossing.frequency_hz for crossing in band.crossings(frequency_hz, admittance.imag)
                 if crossing.slope == band.PARALLEL][:2]
        rows = [{"frequency_hz": value,
                 "real_s": band.at(frequency_hz, admittance, value).real} for value in found]
    except band.BandError as error:
        raise RingdownError(f"{where}: {error}") from error
    for row in rows[1:]:
        if not row["real_s"] > 0:
            raise RingdownError(f"{where}: at {row['frequency_hz'] / 1e9:.4g} GHz Re(Y) is "
                                f"{row['real_s'] * 1e3:.3g} mS: the pair on {TAIL_A * 1e3:g} mA "
                                f"starts the next resonance up, which would take over the count")
    return rows


def run(folder: pathlib.Path, ac_bench: str, bench: str, corner: ngspice.Corner, cell: str,
        lines: str) -> dict:
    """The ring-down at CORNER: the circuit's .ac alone first, for its band and the next
    resonance up; then the transient at each kick with the pulse's first null on that
    resonance, its frequency from the zero crossings of vd."""
    ac_folder = folder / "ac"
    output = ngspice.run(ac_folder, AC_DECK, tank.deck(ac_bench, corner, cell, lines))
    where = f"{corner.name}: code {CODE}: {ac_folder / AC_DECK}"
    try:
        vrf = tank.printed(output, where, [f"vrf{CODE}_v"])[f"vrf{CODE}_v"]
        sweep = tank.read_sweep(ac_folder / "ringac.raw", ["y"], where)
    except tank.TankError as error:
        raise RingdownError(str(error)) from error
    resonances = decaying(sweep["frequency"], sweep["y"], where)
    ac_hz = ac_band(sweep["frequency"], sweep["y"], where)
    if len(resonances) < 2:
        raise RingdownError(f"{where}: no parallel resonance above the band in the sweep")
    width = null_width(resonances[1]["frequency_hz"])

    jobs = [(folder / f"kick{index}", DECK,
             tank.deck(with_kick(bench, current, width), corner, cell, lines))
            for index, current in enumerate(KICKS_A)]
    outputs = ngspice.run_all(jobs)
    kicks = []
    for (job_folder, *_), current in zip(jobs, KICKS_A):
        path = job_folder / "ringdown.raw"
        try:
            waves = ngspice.read_raw(path, ["time", "vd"])
            found = frequency(waves["time"].real, waves["vd"].real,
                              KICK.delay_s + 2 * KICK.edge_s + width)
        except (ngspice.NgspiceError, RingdownError) as error:
            raise RingdownError(f"{corner.name}: code {CODE}: {path}: {error}") from error
        kicks.append({"kick_a": current, **found})
    spread = abs(kicks[-1]["frequency_hz"] / kicks[0]["frequency_hz"] - 1)
    if spread > AGREEMENT:
        raise RingdownError(f"{where}: the kicks of {KICKS_A[0] * 1e3:g} and "
                            f"{KICKS_A[-1] * 1e3:g} mA ring {100 * spread:.2f} % apart, more "
                            f"than {100 * AGREEMENT:g} %")
    return {"vrf_v": vrf, "ac_hz": ac_hz, "resonances": resonances, "kick_width_s": width,
            "kicks": kicks, "kick_spread": spread, **kicks[0]}


def ac_band(frequency_hz: np.ndarray, admittance: np.ndarray, where: str) -> float:
    """Band of ADMITTANCE by the band finder."""
    try:
        return band.find(frequency_hz, admittance).frequency_hz
    except band.BandError as error:
        raise RingdownError(f"{where}: {error}") from error


def compare(ringing_hz: float, ac_hz: float, tolerance: float = TOLERANCE) -> dict:
    """The ring-down's frequency against the .ac band."""
    if not (np.isfinite(ringing_hz) and np.isfinite(ac_hz) and ac_hz > 0):
        raise RingdownError(f"ring-down {ringing_hz} Hz against .ac {ac_hz} Hz")
    change = ringing_hz / ac_hz - 1
    return {"ringdown_hz": ringing_hz, "ac_hz": ac_hz, "change": change,
            "tolerance": tolerance, "holds": bool(abs(change) <= tolerance)}
