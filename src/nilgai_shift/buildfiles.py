# ---------------------------------------------------------------------------
# buildfiles.py : JSON files that the flow steps leave in build/
# ---------------------------------------------------------------------------

import json
import pathlib


class BuildFileError(Exception):
    pass


def read_json(path: pathlib.Path, hint: str = ""):
    """The whole JSON file; a missing or garbled one is refused, naming the step to run."""
    try:
        return json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        ending = f"; {hint}" if hint else ""
        raise BuildFileError(f"{path}: cannot read: {error.strerror}{ending}") from error
    except json.JSONDecodeError as error:
        raise BuildFileError(f"{path}: garbled: {error}") from error
