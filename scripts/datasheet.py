#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from a sign-off build of astmic."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import loop  # noqa: E402
from measure.benches import rejection  # noqa: E402
from measure.waves import MeasurementError, column, printed_figures, read_table  # noqa: E402

SCRIPT = "scripts/datasheet.py"
CODES = range(16)
TOP = 15
CSV_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"

# benches that are not transistor decks; every other bench simulates the core
SOURCES = {"model": "model", "logic": "RTL and gate netlist", "flow": "routed layout", "antenna": "drawn layouts",
           "layout_rules": "drawn layouts"}
CORE = "transistor core"
STATUS_WORDS = ("met", "missed", "measured", "not measured")


class DatasheetError(Exception):
    """An input that the datasheet can't be written from."""


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    corners: tuple = ()
    samples: int = 0
    own: bool = False
    source: str = ""

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    @property
    def limit(self):
        if self.min is not None and self.max is not None:
            text = f"{self.min:g} to {self.max:g}"
        elif self.min is not None:
            text = f"at least {self.min:g}"
        else:
            text = f"at most {self.max:g}"
        return f"{text} {self.unit}".strip()

    @property
    def signoff_limit(self):
        """The limit in the words of sign-off's table."""
        return ", ".join(f"at {word} {bar:.7g}" for word, bar in (("least", self.min), ("most", self.max)) if bar is not None)

    def within(self, value):
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)


@dataclass
class Sheet:
    corners: list
    typical: str
    rows: list
    extracted: list
    schematics: list
    temperatures: dict = None

    @property
    def core(self):
        """The blocks of the transistor benches, as the configuration gives them to sign-off."""
        words = []
        if self.extracted:
            words.append(f"{_and(self.extracted)} extracted from {'its layout' if len(self.extracted) == 1 else 'their layouts'}")
        if self.schematics:
            words.append(f"{_and(self.schematics)} as {'a schematic' if len(self.schematics) == 1 else 'schematics'} with estimated wire loads")
        return " and ".join(words)


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def read_rows(config_path):
    """Corners and rows of the configuration and its included limits file, the limits file's rows first."""
    config = read_toml(config_path)
    if "include" not in config:
        raise DatasheetError(f"{config_path}: no limits file is included")
    limits = read_toml(ROOT / config["include"])
    corners = [corner["name"] for corner in limits.get("corner", [])]
    typical = [corner["name"] for corner in limits.get("corner", []) if corner.get("process") == "tt"]
    if not corners or not typical:
        raise DatasheetError(f"{config['include']}: no corners, or none at the tt process")

    decks = {bench["name"] for bench in config.get("bench", []) if "deck" in bench}
    cells = list(config.get("library", {}).get("cells", []))
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    cells += [name for name in drawn if name not in cells]
    rows = []
    for own, entries in ((False, limits.get("spec", [])), (True, config.get("spec", []))):
        for entry in entries:
            row = Row(name=entry["name"], figure=entry["figure"], about=entry.get("about", entry["name"]),
                      unit=entry.get("unit", ""), min=entry.get("min"), max=entry.get("max"),
                      stretch=entry.get("stretch", False), samples=entry.get("samples", 0), own=own)
            row.corners = tuple(entry.get("corners") or ([typical[0]] if row.samples else corners))
            row.source = SOURCES.get(row.bench) or (CORE if row.bench in decks else "")
            if not row.source:
                raise DatasheetError(f"row {row.name}: bench {row.bench} is neither a deck of {config_path} nor one of {', '.join(SOURCES)}")
            rows.append(row)
    temperatures = {corner["name"]: corner.get("temp") for corner in limits["corner"]}
    if None in temperatures.values():
        raise DatasheetError(f"{config['include']}: a corner has no temp")
    return Sheet(corners, typical[0], rows, [name for name in cells if name in drawn], [name for name in cells if name not in drawn],
                 temperatures)


def read_values(build, sheet):
    """{(row, corner): [(value, qualifier)]} and {row: [netlist]} from spec/values.csv, netlists as sign-off wrote them."""
    path = Path(build) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; give the folder of a sign-off build")
    rows = {row.name: row for row in sheet.rows}
    values, netlists = {}, {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != CSV_HEADER:
        raise DatasheetError(f"{path}: the first line must be {','.join(CSV_HEADER)}")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(CSV_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(line)} fields, not {len(CSV_HEADER)}")
        name, where, text, unit, netlist = line
        if not netlist.strip():
            raise DatasheetError(f"{path}: line {number} names no netlist")
        if name not in rows:
            raise DatasheetError(f"{path}: line {number} names row {name}, which the configuration does not have")
        if unit != rows[name].unit:
            raise DatasheetError(f"{path}: line {number} gives {name} in '{unit}', the limits in '{rows[name].unit}'")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: line {number} has the value '{text}', not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number} has the value {text}")
        match = re.fullmatch(r"(\w+)(?: sample (\d+)|, (.+))?", where)
        if not match or match[1] not in sheet.corners:
            raise DatasheetError(f"{path}: line {number} is at '{where}', which names none of the corners {', '.join(sheet.corners)}")
        qualifier = "sample" if match[2] else match[3] or ""
        values.setdefault((name, match[1]), []).append((value, qualifier))
        if netlist not in netlists.setdefault(name, []):
            netlists[name].append(netlist)
    return values, netlists


def read_statuses(build, sheet):
    """{row: status as sign-off wrote it} from spec/table.md, whose rows must follow the configuration's with the same limits."""
    path = Path(build) / "spec" / "table.md"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; give the folder of a sign-off build")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: the first line must be {TABLE_HEADER}")
    body = lines[2:]
    if len(body) != len(sheet.rows):
        raise DatasheetError(f"{path}: {len(body)} rows, while the configuration has {len(sheet.rows)}; give the build of a whole sign-off run")
    statuses = {}
    for row, line in zip(sheet.rows, body):
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: the row '{line}' has {len(cells)} cells, not 8")
        about, limit, status = cells[0].replace(r"\|", "|"), cells[1], cells[7]
        if about != row.about:
            raise DatasheetError(f"{path}: the row '{about}' stands where the configuration has {row.name} ('{row.about}')")
        if limit != row.signoff_limit:
            raise DatasheetError(f"{path}: {row.name} was judged against '{limit}', while the limits file says '{row.signoff_limit}'")
        if not re.match(rf"({'|'.join(STATUS_WORDS)})( |$)", status):
            raise DatasheetError(f"{path}: {row.name} has the status '{status}'")
        statuses[row.name] = status
    return statuses


def corner_folder(build, bench, corner):
    return Path(build) / "spec" / bench / corner


def gain_responses(folder):
    """(frequency, closed-loop response) for each code from gain_K.txt."""
    responses = []
    for code in CODES:
        stem = f"gain_{code}"
        table = read_table(Path(folder) / f"{stem}.txt")
        responses.append((column(table, "frequency", stem).real, column(table, "v(out)", stem) / column(table, "v(src)", stem)))
    return responses


def corner_frequencies(folder):
    """The -3 dB frequency of each code, as the gain testbench reads it."""
    return [loop.corner_frequency(frequency, response, 20.0) for frequency, response in gain_responses(folder)]


def noise_density(folder, code):
    """Input-referred noise density (V/sqrt(Hz), source resistance included) of one code from noise_K.txt."""
    stem = f"noise_{code}"
    table = read_table(Path(folder) / f"{stem}.txt")
    return column(table, "frequency", stem).real, column(table, "inoise_spectrum", stem).real


def supply_currents(folder):
    """(vdd current, vdl current) in amperes for each code from supply.txt, or None where the run wrote none."""
    path = Path(folder) / "supply.txt"
    if not path.is_file():
        return None
    table = read_table(path)
    codes = column(table, "code", "supply")
    if codes.shape != (len(CODES),) or not np.allclose(codes, CODES):
        raise MeasurementError(f"{path}: the codes must run from 0 to 15, not {codes.tolist()}")
    analog, logic = column(table, "vdd_current", "supply"), column(table, "vdl_current", "supply")
    if np.any(analog <= 0):
        raise MeasurementError(f"{path}: the analog supply sinks current at a code")
    return analog, logic


def supply_rejection(folder):
    """{code: (frequency, rejection in dB)} at codes 0 and 15 from the psrr testbench's tables."""
    return {code: rejection(folder, code) for code in (0, TOP)}


BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
NOISE_BAND_HZ = (20.0, 4000.0)
SIGNAL_BANDWIDTH_HZ = 4000.0


def noise_efficiency(noise_vrms, current_a, temperature_c, band=NOISE_BAND_HZ):
    """Noise efficiency factor: the noise against a lone bipolar transistor's at the same total current and band."""
    kelvin = temperature_c + 273.15
    thermal_voltage = BOLTZMANN * kelvin / CHARGE
    return noise_vrms * math.sqrt(2 * current_a / (math.pi * thermal_voltage * 4 * BOLTZMANN * kelvin * (band[1] - band[0])))


def figure_of_merit(dynamic_range_db, power_w, bandwidth_hz=SIGNAL_BANDWIDTH_HZ):
    """DR + 10 log10(bandwidth / P), in dB."""
    if power_w <= 0:
        raise DatasheetError(f"a supply power of {power_w} W has no figure of merit")
    return dynamic_range_db + 10 * math.log10(bandwidth_hz / power_w)


CLICK_BUDGET_MV = 10.0
STEPS = (("0to15", "code 0 to 15"), ("15to0", "code 15 to 0"), ("14to15", "code 14 to 15"))


def bench_value(figures, name, bench, corner):
    if name not in figures:
        raise DatasheetError(f"the {bench} testbench printed no {name} at {corner}")
    return figures[name]


def step_figure(figures, name, corner):
    return bench_value(figures, name, "system", corner)


def figure_text(value):
    return f"{value:.5g}"


def cell(row, corner, values):
    """One row's figure at one corner: a value, or a range of samples, a miss in bold."""
    found = values.get((row.name, corner))
    if not found or corner not in row.corners:
        return "not run"
    numbers = [value for value, _ in found]
    text = figure_text(numbers[0]) if len(numbers) == 1 else f"{figure_text(min(numbers))} to {figure_text(max(numbers))}"
    qualifiers = {qualifier for _, qualifier in found}
    if qualifiers == {"sample"}:
        text += f" ({len(numbers)} samples)"
    elif qualifiers != {""}:
        text += f" ({', '.join(sorted(qualifiers))})"
    if not all(row.within(number) for number in numbers):
        text = f"**{text}, missed**"
    return text


def table(header, lines):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + ["| " + " | ".join(line) + " |" for line in lines]


def row_table(sheet, rows, values, netlists, statuses):
    header = ["Row", "Quantity", "Limit", *sheet.corners, "Source", "Netlist", "Sign-off"]
    return table(header, [[row.name, row.about, row.limit, *(cell(row, corner, values) for corner in sheet.corners),
                           row.source, ", ".join(netlists.get(row.name, [])) or "none", statuses[row.name]] for row in rows])


def plot_gain(responses, path):
    figure, axes = _axes()
    for code, (frequency, response) in enumerate(responses):
        axes.semilogx(frequency, loop.db(response), color=_shade(code), linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(0, 25)
    axes.set_title("closed-loop gain")
    from matplotlib import cm, colors
    scale = cm.ScalarMappable(colors.Normalize(0, TOP), "viridis")
    figure.colorbar(scale, ax=axes, label="code k", ticks=[0, 5, 10, 15])
    _save(figure, path)


def plot_noise(spectra, path):
    figure, axes = _axes()
    for code, (frequency, density) in spectra.items():
        axes.loglog(frequency, density * 1e9, color=_shade(code), label=f"code {code}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/sqrt(Hz))")
    axes.set_title("input-referred noise density, 2.2 kohm source")
    _plain_numbers(axes.yaxis)
    axes.legend()
    _save(figure, path)


def plot_supply(supplies, path):
    figure, axes = _axes()
    for corner, (analog, _) in supplies.items():
        axes.semilogy(list(CODES), analog * 1e6, marker="o", markersize=3, label=corner)
    axes.set_xlabel("code k")
    axes.set_ylabel("vdd current (uA)")
    axes.set_title("analog supply current, iref included")
    _plain_numbers(axes.yaxis)
    axes.legend()
    _save(figure, path)


def plot_rejection(curves, path):
    figure, axes = _axes()
    for code, (frequency, rejection_db) in curves.items():
        axes.semilogx(frequency, rejection_db, color=_shade(code), label=f"code {code}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.set_title("input-referred rejection of a ripple on vdd")
    axes.legend()
    _save(figure, path)


def _axes():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.grid(True, which="both", linewidth=0.3)
    return figure, axes


def _plain_numbers(axis):
    from matplotlib import ticker
    axis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axis.set_minor_formatter(ticker.FormatStrFormatter("%g"))


def _shade(code):
    from matplotlib import colormaps
    return colormaps["viridis"](code / TOP)


def _save(figure, path):
    from matplotlib import pyplot
    figure.tight_layout()
    # the script in place of matplotlib's version, so that a rerun of the same build gives the same bytes
    figure.savefig(path, metadata={"Software": SCRIPT, "Description": "generated by " + SCRIPT})
    pyplot.close(figure)


def _and(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


DESIGN = """\
## Design

astmic is a microphone preamplifier for the audio input of a low-power headset radio on IHP SG13G2. A two-stage differential difference amplifier (DDA) is wired as a non-inverting amplifier with a gain of 10 (20 dB). Its bias current and its feedback resistors RS and RF are scaled together by a 16-level thermometer code, so the loop gain, the phase margin and the distortion stay put while the supply current and the closed-loop bandwidth follow the code over 12:1. A capacitor CF across RF sets the bandwidth, which therefore tracks RF.

The code k is the number of ones on code0 to code14, from 0 to 15. The blocks follow these laws:

| Quantity | Law |
|---|---|
| Bias current | I(k) = I15 12^((k-15)/15) |
| Feedback resistors | RS(k) = 100 kohm 12^((15-k)/15), RF(k) = 9 RS(k) |
| Bandwidth | f(k) = 1 / (2 pi RF(k) CF), with CF = 44 pF |

The bias current comes from a thermometer-coded current DAC that mirrors IREF, and RS and RF are two rhigh strings from one unit strip with a transmission gate across each switched segment. A level-shifter bank takes the code from vdl to vdd, and a test mux puts the bias replica or the output onto the test pin. The feedback switches' wells and their gate drivers run from vsw, a copy of vdd low-passed inside the block by an rhigh string and gate capacitors, because a ripple on them would reach the Mohm strings and appear at fb as an input.

## Use

The DSP picks the lowest code whose f(k) is at least the bandwidth that the signal needs, times a margin that it chooses. RF and CF move with process and temperature, so f(k) is given at each corner in the code table, and a code table that must hold its bandwidth at every corner is built from the lowest of the three values. Any 15-bit word is accepted on code0 to code14, because the sequencer counts its ones. A code change moves segments of both DACs together, so the gain stays at 20 dB through the step and only the bandwidth and the supply current change.

### Supplies

The analog blocks run from vdd, and the sequencer and the inputs of the level shifters from vdl. The host feeds the reference current into iref and holds vcm at vdd/2. Every bias derives from IREF, so the circuit starts with its supplies, which may ramp in any order. Until vdl is up a level shifter may hold either state, and the code becomes valid when vdl settles. The inner switch supply vsw follows vdd with a time constant of 1.6 ms to 3.5 ms over the corners, so it settles within about 30 ms of power-up.

vcm is the signal's reference. A ripple on vcm reaches out about 9 times larger at 1 kHz, as an input's would, so the chip must decouple it. The supply rejection below is that of vdd alone.

### Normal operation

The microphone drives inp, and inn is tied to vcm in single-ended use. inp has no DC path inside the IP. The source must hold it at vcm, DC-coupled and returned to vcm as in every testbench. An AC-coupled microphone needs a bias path from inp to vcm outside the IP, which the figures do not include. The output drives the sampling capacitor of the next stage. With test_en low the test pin is pulled to vss through a weak NMOS stack, so the pad never floats.

## Pins

| Pin | Domain | Function |
|---|---|---|
| vdd, vss | 3.0 V to 3.6 V | Analog supply and ground |
| vdl | 1.08 V to 1.32 V | Logic supply |
| iref | vdd | Reference current, 0.25 uA into an NMOS diode |
| vcm | vdd | Common-mode reference at vdd/2 |
| inp, inn | vdd | Microphone input and its return, both at vcm in DC |
| out | vdd | Output, for a 5 pF sampling load |
| test | vdd | Test pin, 10 pF of pad and tester |
| code0 to code14 | vdl | Bandwidth code, any 15-bit word (its ones count is used) |
| clk | vdl | Tester clock |
| rst_n | vdl | Reset, active low |
| test_en | vdl | Test mode |
| test_sel | vdl | Bias (0) or output (1) onto test |

## Modes

| Mode | test_en | test_sel | test pin |
|---|---|---|---|
| Normal | 0 | any | pulled to vss |
| Bias readout | 1 | 0 | replica of the DDA bias current, read by a tester held at vdd/2 |
| Output readout | 1 | 1 | amplifier output |

In test mode a 4-bit counter steps the 16 codes on each rising edge of clk, whatever the code pins hold.
"""


def record_run(path):
    """The run line under the heading Run of a recorded document."""
    lines = Path(path).read_text().splitlines()
    if "## Run" not in lines:
        raise DatasheetError(f"{path}: no Run section")
    for line in lines[lines.index("## Run") + 1:]:
        if line.strip():
            return line.strip()
    raise DatasheetError(f"{path}: its Run section is empty")


def write_sheet(build, run, config, output, supply_build=None, supply_run=None):
    sheet = read_rows(config)
    values, netlists = read_values(build, sheet)
    statuses = read_statuses(build, sheet)
    folder = Path(output).parent
    stem = Path(output).stem
    lines = ["# astmic datasheet", "", f"Generated by {SCRIPT} (make datasheet) from the sign-off build of this run: {run}.", "", DESIGN]

    # code table
    frequencies = {corner: corner_frequencies(corner_folder(build, "gain", corner)) for corner in sheet.corners}
    lines += ["## Code table", "",
              f"f(k) is the -3 dB frequency of each code from the gain testbench, with {sheet.core}. "
              "The current ratio is the DAC's ideal level.", ""]
    lines += table(["k", "I(k)/I15", *(f"f(k) {corner} (Hz)" for corner in sheet.corners)],
                   [[str(code), f"{12 ** ((code - TOP) / TOP):.3f}", *(f"{frequencies[corner][code]:.0f}" for corner in sheet.corners)]
                    for code in CODES])
    lines += ["", f"Run: {run}.", ""]

    # performance
    binding = [row for row in sheet.rows if not row.own and not row.stretch]
    stretch = [row for row in sheet.rows if row.stretch]
    own = [row for row in sheet.rows if row.own and not row.stretch]
    lines += ["## Performance", "",
              f"Limits are the specification's. The transistor testbenches of this run simulate {sheet.core}. "
              "The Netlist and Sign-off columns quote sign-off's netlist and status as written, and sign-off judges a run in which "
              "any block is still a schematic as on the schematic. A figure outside its limit is printed in bold as missed, "
              "and a row that is held at fewer corners reads not run at the others. Sign-off gives the row's status over all its corners.", ""]
    lines += row_table(sheet, binding, values, netlists, statuses)
    lines += ["", f"Run: {run}.", "", "### Stretch rows", "", "These rows are printed and gate nothing.", ""]
    lines += row_table(sheet, stretch, values, netlists, statuses)
    lines += ["", f"Run: {run}.", "", "### Project rows", "", "These rows are the project's own, beyond the specification.", ""]
    lines += row_table(sheet, own, values, netlists, statuses)
    lines += ["", f"Run: {run}.", ""]

    # noise and figure of merit at the top code
    lines += ["## Noise and figure of merit", "",
              "The noise is the top code's input-referred noise from 20 Hz to 4 kHz with the 2.2 kohm source, from the noise "
              "testbench, and the dynamic range is 80 mVrms over it. The current and power are the whole supply's at the top code "
              "from the system testbench, IREF included, at the corner's own supply. The noise efficiency factor takes that current "
              "at the corner's temperature over the same band, and the figure of merit is DR + 10 log10(4 kHz / P).", ""]
    merit_rows = []
    for corner in sheet.corners:
        noise_run = printed_figures(corner_folder(build, "noise", corner))
        system_run = printed_figures(corner_folder(build, "system", corner))
        noise_uv, range_db = (bench_value(noise_run, name, "noise", corner) for name in ("noise_uvrms", "dynamic_range_db"))
        current_ua, power_uw = (bench_value(system_run, name, "system", corner) for name in ("top_current_ua", "power_uw"))
        merit_rows.append([corner, f"{noise_uv:.2f}", f"{range_db:.1f}", f"{current_ua:.1f}", f"{power_uw:.1f}",
                           f"{noise_efficiency(noise_uv * 1e-6, current_ua * 1e-6, sheet.temperatures[corner]):.1f}",
                           f"{figure_of_merit(range_db, power_uw * 1e-6):.1f}"])
    lines += table(["Corner", "Noise (uVrms)", "DR (dB)", "Current (uA)", "Power (uW)", "NEF", "FOM (dB)"], merit_rows)
    lines += ["", f"Run: {run}.", ""]

    # supply current against code
    supplies, origins = {}, {}
    for corner in sheet.corners:
        for where, name in ((build, run), (supply_build, supply_run)):
            if where is None:
                continue
            found = supply_currents(corner_folder(where, "gain", corner))
            if found is not None:
                supplies[corner], origins[corner] = found, name
                break
    lines += ["## Supply current", "",
              "The currents are those of each code's operating point in the gain testbench, which drives the level-shifter "
              "inputs directly. The vdd current includes IREF. The vdl columns are the level-shifter inputs alone: the "
              "sequencer's leakage, which draws most of the vdl pin's current, is not included.", ""]
    present = [corner for corner in sheet.corners if corner in supplies]
    lacking = [corner for corner in sheet.corners if corner not in supplies]
    if present:
        header = ["k", *(f"vdd {corner} (uA)" for corner in present), *(f"level-shifter vdl {corner} (pA)" for corner in present)]
        lines += table(header, [[str(code), *(f"{supplies[corner][0][code] * 1e6:.3f}" for corner in present),
                                 *(f"{supplies[corner][1][code] * 1e12:.3g}" for corner in present)] for code in CODES])
        lines.append("")
        for name in dict.fromkeys(origins[corner] for corner in present):
            lines.append(f"Run at {_and(corner for corner in present if origins[corner] == name)}: {name}.")
        lines.append("")
    if lacking:
        lines += [f"No supply table was found at {_and(lacking)}, neither in this run's build"
                  + (" nor in the supply build given." if supply_build else "."), ""]

    # supply rejection at each corner
    rejections = {corner: supply_rejection(corner_folder(build, "psrr", corner)) for corner in sheet.corners}
    lines += ["## Supply rejection", "",
              "The rejection is the gain from the source over the gain from a ripple in series with vdd, both to out, "
              "from the psrr testbench. vcm and IREF are the testbench's own references and carry no ripple.", ""]
    lines += table(["Frequency", "Code", *(f"{corner} (dB)" for corner in sheet.corners)],
                   [[f"{point:g} Hz", str(code), *(f"{loop.at_frequency(*rejections[corner][code], point):.1f}" for corner in sheet.corners)]
                    for point in (100.0, 217.0, 1e3) for code in (0, TOP)])
    lines += ["", f"Run: {run}.", ""]

    # code steps
    steps = {corner: printed_figures(corner_folder(build, "system", corner)) for corner in sheet.corners}
    lines += ["## Code steps", "",
              "The system testbench steps the code with the tone stopped. The click is out through a 20 kHz second-order "
              "low-pass (the audio band that the next stage keeps), its peak distance from the settled level within 0.5 ms of "
              "the step. The raw peak adds the spikes of a few ns at the switch edges, which lie far above the audio band. "
              "The droop is that of vsw. With a 200 Hz tone present, a step also moves the tone from one code's response to "
              "the other's, which is the filter's state and not a click.", ""]
    step_rows = [(f"click_mv_{name}", f"Click, {words} (mV)") for name, words in STEPS]
    step_rows += [(f"click_raw_mv_{name}", f"Raw peak, {words} (mV)") for name, words in STEPS]
    step_rows += [(f"vsw_droop_mv_{name}", f"vsw droop, {words} (mV)") for name, words in STEPS]
    step_rows += [(f"tone_move_mv_{name}", f"Tone move with the tone, {words} (mV)") for name, words in STEPS if name != "15to0"]
    lines += table(["Figure", *sheet.corners], [[words, *(f"{step_figure(steps[corner], key, corner):.2f}" for corner in sheet.corners)]
                                                 for key, words in step_rows])
    lines += ["", f"Run: {run}.", ""]
    for name, words in STEPS:
        over = [corner for corner in sheet.corners if step_figure(steps[corner], f"click_mv_{name}", corner) > CLICK_BUDGET_MV]
        if over:
            lines += [f"The click of a step from {words} exceeds the {CLICK_BUDGET_MV:g} mV budget at {_and(over)}. "
                      "The design note on the code-step click gives its cause.", ""]

    # plots
    plot_gain(gain_responses(corner_folder(build, "gain", sheet.typical)), folder / f"{stem}_gain.png")
    noise_folder = corner_folder(build, "noise", sheet.typical)
    plot_noise({code: noise_density(noise_folder, code) for code in (0, TOP)}, folder / f"{stem}_noise.png")
    lines += ["## Plots", "",
              f"![Closed-loop gain of the 16 codes]({stem}_gain.png)", "",
              f"Closed-loop gain of the 16 codes against frequency at the {sheet.typical} corner, from the gain testbench. Run: {run}.", "",
              f"![Input-referred noise density]({stem}_noise.png)", "",
              f"Input-referred noise density at codes 0 and 15 at the {sheet.typical} corner, from the noise testbench's .noise run "
              f"referred to the source, so the 2.2 kohm source resistance is included. Run: {run}.", ""]
    plot_rejection(rejections[sheet.typical], folder / f"{stem}_psrr.png")
    lines += [f"![Supply rejection]({stem}_psrr.png)", "",
              f"Input-referred supply rejection at codes 0 and 15 at the {sheet.typical} corner, from the psrr testbench. Run: {run}.", ""]
    if present:
        plot_supply({corner: supplies[corner] for corner in present}, folder / f"{stem}_supply.png")
        lines += [f"![Analog supply current against code]({stem}_supply.png)", "",
                  f"Analog supply current against code at {_and(present)}"
                  + (f" (none at {_and(lacking)})" if lacking else "") + ".", ""]

    # pictures and records made elsewhere
    lines += ["## Layout", ""]
    missing = []
    for name, words in (("layout_dda.png", "Layout of the DDA"), ("layout_idac.png", "Layout of the current DAC"),
                        ("layout_vsw.png", "Layout of the switch supply")):
        if (folder / name).is_file():
            lines += [f"![{words}]({name})", "", f"{words}, drawn from its GDS by make layout.", ""]
        else:
            missing.append(name)

    lines += ["## Model records", "",
              "The fitted Verilog-A model runs the records that are too long for CI. Each record gives its own run.", ""]
    records = [("chirp.md", "Code-stepped chirp, current fraction and gain loss (make chirp)"),
               ("model_thd.md", "THD against input level at codes 0 and 15 (make thd_record)"),
               ("model_noise.md", "Input noise of every code (make noise_record)")]
    for name, words in records:
        if (folder / name).is_file():
            lines.append(f"- [{words}]({name}). {record_run(folder / name)}")
        else:
            missing.append(name)
    lines.append("")
    if (folder / "chirp.png").is_file() and (folder / "chirp.md").is_file():
        lines += ["![Model chirp](chirp.png)", "",
                  f"Tone, code and supply current of the model chirp. Run: {record_run(folder / 'chirp.md')}", ""]
    else:
        missing.append("chirp.png")
    if missing:
        lines += [f"Not present in {folder} when this datasheet was generated: {', '.join(missing)}.", ""]

    Path(output).write_text("\n".join(lines).rstrip() + "\n")
    return lacking, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet and its plots from a sign-off build.")
    parser.add_argument("build", nargs="?", default="build/signoff/astmic", help="sign-off build folder (default build/signoff/astmic)")
    parser.add_argument("--run", required=True, help="the run that made the build, as printed in the datasheet")
    parser.add_argument("--config", default="signoff/astmic.toml")
    parser.add_argument("--output", default="doc/datasheet.md")
    parser.add_argument("--supply", help="another sign-off build that holds the gain testbench's supply tables where this one has none")
    parser.add_argument("--supply-run", help="the run that made the --supply build")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run")
    if bool(args.supply) != bool(args.supply_run):
        parser.error("--supply and --supply-run go together")
    try:
        lacking, missing = write_sheet(args.build, args.run, args.config, args.output, args.supply, args.supply_run)
    except (DatasheetError, MeasurementError) as error:
        parser.exit(1, f"Error: datasheet: {error}\n")
    if lacking:
        print(f"datasheet: no supply table at {_and(lacking)}")
    if missing:
        print(f"datasheet: not present: {', '.join(missing)}")
    print(f"datasheet: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
