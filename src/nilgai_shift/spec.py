# ---------------------------------------------------------------------------
# spec.py : corners and limits of the specification file
# ---------------------------------------------------------------------------

import pathlib
import tomllib

from nilgai_shift.ngspice import Corner


class SpecError(Exception):
    pass


def _read(path: pathlib.Path) -> dict:
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise SpecError(f"{path}: cannot read: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML: {error}") from error


def corners(path: pathlib.Path) -> list[Corner]:
    """The corners of the specification, in its order, tt first."""
    found = []
    for index, entry in enumerate(_read(path).get("corner", []), 1):
        try:
            found.append(Corner(name=entry["name"], process=entry["process"],
                                vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                                res=entry.get("res", "typ"), cap=entry.get("cap", "typ"),
                                hbt=entry.get("hbt", "typ")))
        except (KeyError, TypeError, ValueError) as error:
            raise SpecError(f"{path}: corner {index}: cannot read: {error!r}") from error
    if not found or found[0].name != "tt":
        raise SpecError(f"{path}: expected the corners to begin with tt")
    return found


def limit(path: pathlib.Path, row: str, bound: str) -> float:
    """The MIN or MAX bound of one row of the specification."""
    for entry in _read(path).get("spec", []):
        if entry.get("name") == row:
            value = entry.get(bound)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SpecError(f"{path}: row {row} has no numeric {bound}")
            return float(value)
    raise SpecError(f"{path}: no row {row}")
