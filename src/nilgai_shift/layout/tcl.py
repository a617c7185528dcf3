# ---------------------------------------------------------------------------
# tcl.py : builder of Magic Tcl scripts
# ---------------------------------------------------------------------------

GRID_UM = 0.005


def snap(value: float) -> float:
    return round(round(value / GRID_UM) * GRID_UM, 3)


def number(value) -> str:
    if isinstance(value, str) and " " in value:
        return "{" + value + "}"
    if isinstance(value, float):
        return f"{snap(value):g}"
    return str(value)


class Script:
    """Tcl lines, with a record of what they paint, label and place, in um."""

    def __init__(self):
        self.lines: list[str] = []
        self.painted: list[tuple[str, tuple[float, float, float, float]]] = []
        self.labels: list[tuple[str, str, tuple[float, float, float, float]]] = []
        self.placed: list[tuple[str, float, float, str]] = []

    def line(self, text: str) -> None:
        self.lines.append(text)

    def gencell(self, name: str, device: str, **parameters) -> None:
        words = " ".join(f"{key} {number(value)}" for key, value in parameters.items())
        self.line(f"magic::gencell sg13g2::{device} {name} {words}")
        self.line(f'puts "DEVICE {name} [instance list celldef {name}]"')

    def place(self, cell: str, x: float, y: float, orientation: str = "0") -> None:
        turn = "" if orientation == "0" else f"{orientation} "
        self.line(f"getcell {cell} {turn}child 0 0 parent {number(float(x))} {number(float(y))}")
        self.placed.append((cell, snap(x), snap(y), orientation))

    def box(self, x1: float, y1: float, x2: float, y2: float) -> None:
        corners = " ".join(number(float(value)) for value in (x1, y1, x2, y2))
        self.line(f"box values {corners}")

    def paint(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> None:
        self.box(x1, y1, x2, y2)
        self.line(f"paint {layer}")
        self.painted.append((layer, (snap(x1), snap(y1), snap(x2), snap(y2))))

    def label(self, text: str, layer: str, x1: float, y1: float, x2: float, y2: float,
              index: int | None) -> None:
        self.box(x1, y1, x2, y2)
        self.line(f"label {text} c {layer}")
        if index is not None:
            self.line(f"port make {index}")
        self.labels.append((text, layer, (snap(x1), snap(y1), snap(x2), snap(y2))))

    def done(self) -> None:
        self.line('puts "NILGAI DONE"')
        self.line("quit -noprompt")

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"
