# ---------------------------------------------------------------------------
# magic.py : batch runs of Magic and reading of .mag files
# ---------------------------------------------------------------------------

import dataclasses
import pathlib
import subprocess

from nilgai_shift import kit as kits


class MagicError(Exception):
    pass


# ---------------------------------------------------------------------------
# Batch run
# ---------------------------------------------------------------------------

def rcfile(kit: str) -> pathlib.Path:
    return kits.kit_root(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"


def run(script: pathlib.Path, kit: str, cwd: pathlib.Path) -> str:
    """Run one Tcl script in Magic without graphics and return its output."""
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile(kit)), str(script.resolve())]
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=600)
    except FileNotFoundError as error:
        raise MagicError(f"magic: cannot start: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"magic: {script.name} did not finish") from error
    output = done.stdout + done.stderr
    (cwd / f"{script.stem}.magic.log").write_text(output)
    if done.returncode != 0 or "NILGAI DONE" not in output:
        tail = " / ".join(output.strip().splitlines()[-3:])
        raise MagicError(f"magic: {script.name} failed: {tail}")
    return output


# ---------------------------------------------------------------------------
# .mag reader
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def touches(self, other: "Rect") -> bool:
        return (self.x1 <= other.x2 + 1e-9 and other.x1 <= self.x2 + 1e-9
                and self.y1 <= other.y2 + 1e-9 and other.y1 <= self.y2 + 1e-9)

    def union(self, other: "Rect") -> "Rect":
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1),
                    max(self.x2, other.x2), max(self.y2, other.y2))

    @property
    def centre(self) -> tuple[float, float]:
        return ((self.x1 + self.x2) / 2, (self.y1 + self.y2) / 2)


@dataclasses.dataclass
class MagCell:
    name: str
    rects: dict[str, list[Rect]]
    labels: dict[str, tuple[str, Rect]]
    bbox: Rect


def read_mag(path: pathlib.Path, lambda_um: float = 0.01) -> MagCell:
    """Read the rectangles and labels of one .mag file, in um."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MagicError(f"{path}: cannot read: {error.strerror}") from error
    if not lines or lines[0].strip() != "magic":
        raise MagicError(f"{path}: not a .mag file")
    scale, layer = lambda_um, None
    rects: dict[str, list[Rect]] = {}
    labels: dict[str, tuple[str, Rect]] = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            scale = lambda_um * int(words[1]) / int(words[2])
        elif words[0] == "<<":
            layer = words[1]
        try:
            if words[0] == "rect" and layer not in (None, "checkpaint"):
                x1, y1, x2, y2 = (int(word) * scale for word in words[1:5])
                rects.setdefault(layer, []).append(Rect(x1, y1, x2, y2))
            elif words[0] == "rlabel":
                x1, y1, x2, y2 = (int(word) * scale for word in words[2:6])
                labels[words[-1]] = (words[1], Rect(x1, y1, x2, y2))
        except (ValueError, TypeError) as error:
            raise MagicError(f"{path}: line {number}: cannot read {line.strip()!r}") from error
    if not rects:
        raise MagicError(f"{path}: holds no geometry")
    every = [rect for group in rects.values() for rect in group]
    return MagCell(path.stem, rects, labels, bounds(every))


def bounds(rects: list[Rect]) -> Rect:
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


def merged(rects: list[Rect]) -> list[Rect]:
    """Bounding boxes of the groups of touching rectangles."""
    groups = [[rect] for rect in rects]
    changed = True
    while changed:
        changed = False
        for i in range(len(groups)):
            for j in range(i + 1, len(groups)):
                if any(a.touches(b) for a in groups[i] for b in groups[j]):
                    groups[i] += groups.pop(j)
                    changed = True
                    break
            if changed:
                break
    return sorted((bounds(group) for group in groups), key=lambda box: (box.x1, box.y1))
