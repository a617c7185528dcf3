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
    def __init__(self):
        self.lines: list[str] = []

    def line(self, text: str) -> None:
        self.lines.append(text)

    def gencell(self, name: str, device: str, **parameters) -> None:
        words = " ".join(f"{key} {number(value)}" for key, value in parameters.items())
        self.line(f"magic::gencell sg13g2::{device} {name} {words}")
        self.line(f'puts "DEVICE {name} [instance list celldef {name}]"')

    def place(self, cell: str, x: float, y: float) -> None:
        self.line(f"getcell {cell} child 0 0 parent {number(float(x))} {number(float(y))}")

    def box(self, x1: float, y1: float, x2: float, y2: float) -> None:
        corners = " ".join(number(float(value)) for value in (x1, y1, x2, y2))
        self.line(f"box values {corners}")

    def paint(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> None:
        self.box(x1, y1, x2, y2)
        self.line(f"paint {layer}")

    def label(self, text: str, layer: str, x1: float, y1: float, x2: float, y2: float,
              index: int) -> None:
        self.box(x1, y1, x2, y2)
        self.line(f"label {text} c {layer}")
        self.line(f"port make {index}")

    def done(self) -> None:
        self.line('puts "NILGAI DONE"')
        self.line("quit -noprompt")

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"
