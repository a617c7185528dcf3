# ---------------------------------------------------------------------------
# plots.py : pictures of the load for the designer
# ---------------------------------------------------------------------------

import pathlib

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
import skrf

from nilgai_shift import buildfiles

COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}


class PlotError(Exception):
    pass


# ---------------------------------------------------------------------------
# Chosen load
# ---------------------------------------------------------------------------

def load_curves(build: pathlib.Path, folder: pathlib.Path) -> list[pathlib.Path]:
    """C, Q, phase and loss along the control sweep, and a Smith chart."""
    curves = buildfiles.read_json(build / "load_curves.json")
    sizing = buildfiles.read_json(build / "sizing.json")
    if curves.get("axis") != "vgs":
        raise PlotError(f"{build / 'load_curves.json'}: the sweep is not in V_GS; "
                        f"run nilgai-shift size")
    table = np.array(sizing["load"]["code_table"])
    volts = np.array(curves["volts"])
    line = curves["line"]
    title = (f"rtps_load, schematic, behind the sized {line['impedance_ohm']:.1f} ohm, "
             f"{line['length_deg']:.1f} deg line of Q {line['quality']:.1f}")
    folder.mkdir(parents=True, exist_ok=True)

    # capacitance and quality
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 6))
    for corner, values in curves["corners"].items():
        colour = COLOURS.get(corner)
        top.plot(volts, values["c_ff"], color=colour, label=corner)
        bottom.plot(volts, values["q"], color=colour, label=corner)
    for axis in (top, bottom):
        for value in table:
            axis.axvline(value, color="0.85", linewidth=0.6, zorder=0)
    top.set_ylabel("C at 60 GHz (fF)")
    bottom.set_ylabel("Q at 60 GHz")
    bottom.set_xlabel("V_GS (V), vctrl = V(feed) - V_GS; grey lines: code table")
    top.legend()
    top.set_title("rtps_load, schematic, at its rf port")
    figure.tight_layout()
    written = [folder / "load_c_q.png"]
    figure.savefig(written[-1], dpi=120)
    plt.close(figure)

    # phase and loss per code
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 6))
    codes = np.arange(len(table))
    for corner, values in curves["corners"].items():
        colour = COLOURS.get(corner)
        phase = np.interp(table, volts, values["phase_deg"])
        loss = np.interp(table, volts, values["loss_db"])
        top.plot(codes, phase - phase[0], "o-", color=colour, label=corner)
        bottom.plot(codes, loss + sizing["budget"]["coupler_loss_db"]
                    + sizing["budget"]["blocks_and_obt_db"], "o-", color=colour, label=corner)
    top.set_ylabel("phase step from code 0 (deg)")
    bottom.set_ylabel("estimated insertion loss (dB)")
    bottom.set_xlabel("code")
    top.legend()
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    written.append(folder / "load_phase_loss.png")
    figure.savefig(written[-1], dpi=120)
    plt.close(figure)

    # Smith chart of the reflection behind the line
    figure, axis = plt.subplots(figsize=(6, 6))
    for corner, values in curves["corners"].items():
        gamma = 10 ** (-np.array(values["loss_db"]) / 20) * np.exp(1j * np.radians(values["phase_deg"]))
        network = skrf.Network(frequency=skrf.Frequency.from_f(np.arange(len(gamma)) + 1, unit="hz"),
                               s=gamma.reshape(-1, 1, 1), z0=50)
        network.plot_s_smith(ax=axis, color=COLOURS.get(corner), label=corner)
        marks = np.interp(table, volts, np.arange(len(volts))).round().astype(int)
        axis.plot(gamma[marks].real, gamma[marks].imag, ".", color=COLOURS.get(corner))
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    written.append(folder / "load_smith.png")
    figure.savefig(written[-1], dpi=120)
    plt.close(figure)
    return written


# ---------------------------------------------------------------------------
# Design space
# ---------------------------------------------------------------------------

def load_study(build: pathlib.Path, folder: pathlib.Path) -> list[pathlib.Path]:
    """Worst-corner phase range against worst-corner loss of every searched shape."""
    study = buildfiles.read_json(build / "study" / "load_study.json")
    folder.mkdir(parents=True, exist_ok=True)
    figure, axis = plt.subplots(figsize=(8, 6))
    groups = {
        ("imos", True):  ("tab:blue", "I-MOS, charges at 60 GHz"),
        ("imos", False): ("0.7", "I-MOS, channel too long for 60 GHz"),
        ("amos", True):  ("tab:orange", "A-MOS"),
        ("amos", False): ("tab:orange", "A-MOS"),
    }
    shown = set()
    for row in study["first_pass"]:
        key = (row["geometry"]["connection"], row["quasi_static"])
        colour, label = groups[key]
        line = row["line"]
        axis.plot(max(line["il_estimate_db"].values()), min(line["phase_range_deg"].values()),
                  "o", color=colour, markersize=4, label=None if label in shown else label)
        shown.add(label)
    chosen = study["chosen"]["line"]
    axis.plot(max(chosen["il_estimate_db"].values()), min(chosen["phase_range_deg"].values()),
              "*", color="black", markersize=14, label="chosen, whole load")
    budget = study["budget"]
    axis.axhline(budget["phase_limit_deg"], color="tab:red", linestyle="--")
    axis.axvline(budget["loss_limit_db"], color="tab:red", linestyle="--")
    axis.set_xlabel("estimated insertion loss, worst corner (dB)")
    axis.set_ylabel("phase range, worst corner (deg)")
    axis.set_title("load study: best line and instance count of each varactor shape", fontsize=10)
    axis.legend(fontsize=8)
    figure.tight_layout()
    path = folder / "load_study.png"
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return [path]


# ---------------------------------------------------------------------------
# Coupler
# ---------------------------------------------------------------------------

def coupler(build: pathlib.Path, folder: pathlib.Path) -> list[pathlib.Path]:
    """Cross-section of the synthesised coupler and its S-parameters over frequency."""
    from nilgai_shift.lines import evenodd, linecheck, models, stack
    from nilgai_shift.lines.cscpw import Geometry, ModelError

    sizing = buildfiles.read_json(build / "sizing.json")
    try:
        record = sizing["coupler"]
        geometry = Geometry(**record["geometry"])
        line = models.coupled_from(record["per_unit_length"])
        centre = sizing["design"]["frequency_ghz"] * 1e9
    except (KeyError, TypeError, ModelError, models.ModelsError) as error:
        raise PlotError(f"{build / 'sizing.json'}: no usable coupler record ({error})") from error
    folder.mkdir(parents=True, exist_ok=True)
    figure, (section, waves, phase) = plt.subplots(3, 1, figsize=(8, 11))

    # Cross-section, strips as drawn bars and the shield parts
    beol = stack.load(sizing["design"]["kit"])
    conductors, floating = linecheck.shield_conductors(geometry, beol)
    colours = ["tab:blue", "tab:blue"] + ["tab:grey"] * floating + ["tab:orange"]
    for conductor, colour in zip(conductors, colours):
        for rect in conductor:
            section.add_patch(plt.Rectangle((rect.x0, rect.y0), rect.x1 - rect.x0,
                                            rect.y1 - rect.y0, color=colour))
    section.autoscale()
    section.set_xlabel("x (um)")
    section.set_ylabel("height (um)")
    section.set_title(f"CS-CPW cross-section: W_S {geometry.strip_width} um, S {geometry.spacing} um, "
                      f"G {geometry.gap} um, W_G {geometry.ground_width} um, "
                      f"{geometry.shield} {geometry.cut} cut", fontsize=9)

    # Waves from the even and odd modes
    hertz = np.linspace(20e9, 100e9, 161)
    s = evenodd.coupler(line, list(hertz)).s
    for (row, column), name in (((1, 0), "coupled S21"), ((2, 0), "through S31"),
                                ((3, 0), "isolated S41"), ((0, 0), "return S11")):
        waves.plot(hertz / 1e9, 20 * np.log10(np.abs(s[:, row, column])), label=name)
    waves.axvline(centre / 1e9, color="k", lw=0.5)
    waves.set_ylabel("dB")
    waves.set_ylim(-50, 0)
    waves.legend(fontsize=8)
    waves.set_title(f"length {geometry.length} um, R and L held at {line.frequency_hz / 1e9:g} GHz",
                    fontsize=9)
    difference = np.degrees(np.angle(s[:, 1, 0] / s[:, 2, 0]))
    phase.plot(hertz / 1e9, np.abs(difference))
    phase.axvline(centre / 1e9, color="k", lw=0.5)
    phase.set_xlabel("frequency (GHz)")
    phase.set_ylabel("|phase S21 - phase S31| (deg)")
    figure.tight_layout()
    path = folder / "coupler.png"
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return [path]


# ---------------------------------------------------------------------------
# Phase shifter
# ---------------------------------------------------------------------------

def sparam(signoff: pathlib.Path, corners: list[str], folder: pathlib.Path,
           frequency_hz: float) -> list[pathlib.Path]:
    """S21 phase and loss against code at each corner, and S11 on a Smith chart."""
    from nilgai_shift.rtps import analysis, touchstone

    runs = {}
    for corner in corners:
        paths = sorted((signoff / "spec" / "sparam" / corner).glob(f"{touchstone.PREFIX}*.s2p"))
        if not paths:
            raise PlotError(f"{signoff / 'spec' / 'sparam' / corner}: no Touchstone files; "
                            f"run the sign-off first")
        try:
            runs[corner] = [touchstone.read(path) for path in paths]
        except touchstone.TouchstoneError as error:
            raise PlotError(str(error)) from error
    folder.mkdir(parents=True, exist_ok=True)

    figure, (phase, loss) = plt.subplots(2, 1, figsize=(7, 7), sharex=True)
    for corner, networks in runs.items():
        index = int(np.argmin(np.abs(networks[0].f - frequency_hz)))
        s21 = np.array([network.s[index, 1, 0] for network in networks])
        steps = analysis.unwrapped_phase_deg(s21)
        codes = np.arange(len(networks))
        phase.plot(codes, steps - steps[0], "o-", color=COLOURS.get(corner), label=corner)
        loss.plot(codes, analysis.loss_db(s21), "o-", color=COLOURS.get(corner), label=corner)
    phase.set_ylabel("S21 phase from code 0 (deg)")
    phase.legend()
    loss.set_ylabel("insertion loss (dB)")
    loss.set_xlabel("code")
    figure.suptitle(f"rtps60 at {frequency_hz / 1e9:g} GHz, extracted loads, from {signoff}",
                    fontsize=9)
    figure.tight_layout()
    first = folder / "sparam_codes.png"
    figure.savefig(first, dpi=110)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 6))
    for corner, networks in runs.items():
        for code, network in enumerate(networks):
            network.plot_s_smith(m=0, n=0, ax=axis, color=COLOURS.get(corner),
                                 label=corner if code == 0 else None, draw_labels=False,
                                 show_legend=code == 0)
    axis.set_title("S11, 50 to 70 GHz, every code", fontsize=9)
    second = folder / "sparam_smith.png"
    figure.savefig(second, dpi=110)
    plt.close(figure)
    return [first, second]


# ---------------------------------------------------------------------------
# Margin study
# ---------------------------------------------------------------------------

def margin_front(findings: dict, png: pathlib.Path) -> pathlib.Path:
    """Phase range at each corner against worst loss on the front, with the targets
    and the chosen point."""
    try:
        fronts, chosen, targets = findings["front"], findings["chosen"], findings["targets"]
    except KeyError as error:
        raise PlotError(f"margin study: no {error} record") from error
    png.parent.mkdir(parents=True, exist_ok=True)
    figure, axis = plt.subplots(figsize=(7, 5))
    for corner, points in fronts.items():
        if not points:
            raise PlotError(f"margin study: empty front at {corner}")
        loss, phase = zip(*points)
        axis.plot(loss, phase, marker=".", color=COLOURS.get(corner), label=f"front at {corner}")
    worst = max(entry["il_worst_db"] for entry in chosen["corners"].values())
    for corner, entry in chosen["corners"].items():
        axis.plot(worst, entry["phase_range_deg"], marker="*", markersize=12,
                  color=COLOURS.get(corner))
    axis.axhline(targets["phase_deg"], color="0.5", linestyle="--", linewidth=0.8)
    axis.axvline(targets["loss_db"], color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("worst insertion loss over the corners (dB)")
    axis.set_ylabel("phase range (deg)")
    axis.set_title("margin study: analytic phase shifter, extracted loads; star: chosen point")
    axis.legend()
    figure.tight_layout()
    figure.savefig(png, dpi=120)
    plt.close(figure)
    return png


# ---------------------------------------------------------------------------
# Test-mode tank
# ---------------------------------------------------------------------------

def tank_bands(record: dict, png: pathlib.Path) -> pathlib.Path:
    """Band frequency of each code against its 60 GHz phase step, at every corner."""
    try:
        corners = record["corners"]
        phases = record["sparam_phase_deg"]
    except (KeyError, TypeError) as error:
        raise PlotError(f"tank record: no {error}") from error
    png.parent.mkdir(parents=True, exist_ok=True)
    figure, axis = plt.subplots(figsize=(7, 5))
    for corner, entry in corners.items():
        if corner not in phases:
            raise PlotError(f"tank record: no sparam phases at {corner}")
        phase = np.array(phases[corner])
        bands = np.array([row["band_hz"] for row in entry["codes"]]) / 1e9
        if bands.size != phase.size:
            raise PlotError(f"tank record: {bands.size} bands against {phase.size} phases at "
                            f"{corner}")
        axis.plot(phase - phase[0], bands, "o-", color=COLOURS.get(corner), label=corner)
    axis.set_xlabel("S21 phase step from code 0 at 60 GHz, sparam bench (deg)")
    axis.set_ylabel("band of the test-mode tank (GHz)")
    axis.set_title("test-mode band against the 60 GHz phase, every code", fontsize=9)
    axis.legend()
    figure.tight_layout()
    figure.savefig(png, dpi=120)
    plt.close(figure)
    return png


def tank_admittance(frequency: np.ndarray, y_tank: np.ndarray, y_pair: np.ndarray,
                    band_hz: float, title: str, png: pathlib.Path) -> pathlib.Path:
    """Real and imaginary parts of Y_tank and Y_pair against frequency, the band marked."""
    png.parent.mkdir(parents=True, exist_ok=True)
    figure, (real, imaginary) = plt.subplots(2, 1, figsize=(7, 7), sharex=True)
    ghz = np.asarray(frequency) / 1e9
    for axis, part, name in ((real, np.real, "Re"), (imaginary, np.imag, "Im")):
        axis.plot(ghz, 1e3 * part(y_tank), color="tab:blue", label=f"{name} Y_tank")
        axis.plot(ghz, 1e3 * part(y_pair), color="tab:red", label=f"{name} Y_pair")
        axis.axvline(band_hz / 1e9, color="0.5", linestyle="--", linewidth=0.8)
        axis.axhline(0, color="0.7", linewidth=0.6)
        axis.set_ylabel(f"{name} Y (mS)")
        axis.legend()
    imaginary.plot(ghz, 1e3 * np.imag(y_tank + y_pair), color="0.3", linewidth=0.8,
                   label="Im (Y_tank + Y_pair)")
    imaginary.legend()
    imaginary.set_xlabel("frequency (GHz); dashed: band")
    real.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=120)
    plt.close(figure)
    return png
