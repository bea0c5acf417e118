"""Input-referred noise by device group, from the per-generator spectra of the noise_split testbench."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import noise
from .benches import own_bandwidth
from .model_bench import tree_commit
from .records import changed_files
from .waves import MeasurementError, figure, printed_figures, read_table

CODES = (0, 15)
TOP = 15
VOICE_BAND_HZ = (20.0, 4000.0)
LOW_HZ = 20.0
CLOSURE_LIMIT = 1e-6
DOCUMENT = "doc/noise_split.md"

# device groups, matched on the whole instance path
GROUPS = (
    ("quad", "Input quad", r"xdut\.xdda\.x(inp|inn|fbp|fbn)", True),
    ("mirror", "Mirror devices", r"xdut\.xdda\.x(mirror|mirrorout)", True),
    ("degeneration", "Degeneration resistors", r"xdut\.xdda\.x(degen|degenout)", False),
    ("rs", "RS string and switches", r"xdut\.xrdac\.x(rs|ss)\w*", True),
    ("rf", "RF string and switches", r"xdut\.xrdac\.x(rf|sf)\w*", True),
    ("source", "2.2 kohm source", r"rsource", True),
)
REST = ("rest", "Rest of the circuit")
GROUP_NAMES = [key for key, *_ in GROUPS] + [REST[0]]
LABELS = {key: label for key, label, *_ in GROUPS} | {REST[0]: REST[1]}
PHRASES = {"quad": "the input quad", "mirror": "the mirror pair", "degeneration": "the degeneration pair",
           "rs": "the RS string with its switches", "rf": "the RF string with its switches", "source": "the source resistance",
           "rest": "the rest of the circuit"}

# generator names as ngspice labels them: PSP 103 and r3_cmc through OSDI, and the built-in resistor
FLICKER = {"flicker", "body 1/f noise", "1overf"}
WHITE = {"idid", "ididedge", "igig", "igd", "igs", "ibd", "ibs", "rgate", "rdrain", "rsource", "rbulk", "rwell",
         "rjund", "rjuns", "body thermal noise", "end 1 resistance thermal noise", "end 2 resistance thermal noise",
         "end 1 parasitic shot noise", "end 2 parasitic shot noise", "thermal"}


def read_raw(path):
    """Names and a (points, variables) array from a real binary raw file that ngspice's write gives."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such raw file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: no binary section (set filetype=binary before write)")
    header = blob[:marker].decode(errors="replace")
    variables = re.search(r"^No\. Variables:\s*(\d+)\s*$", header, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", header, re.M)
    flags = re.search(r"^Flags:\s*(.*)$", header, re.M)
    if not variables or not points or "Variables:\n" not in header:
        raise MeasurementError(f"{path}: a header without its variable and point counts")
    if not flags or flags[1].split() != ["real"]:
        raise MeasurementError(f"{path}: not a real plot (flags {flags[1] if flags else 'missing'})")
    count, length = int(variables[1]), int(points[1])
    rows = header.split("Variables:\n", 1)[1].splitlines()
    names = []
    for index, row in enumerate(rows):
        fields = row.strip("\n").split("\t")
        if len(fields) < 4 or fields[1] != str(index):
            raise MeasurementError(f"{path}: unreadable variable line {row!r}")
        names.append(fields[2])
    if len(names) != count:
        raise MeasurementError(f"{path}: {len(names)} variables listed, {count} in the count")
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != count * length * 8:
        raise MeasurementError(f"{path}: {len(body)} bytes of data, {count * length * 8} expected")
    data = np.frombuffer(body, dtype="<f8").reshape(length, count)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value that is not finite")
    return names, data


def instance(device):
    """Instance path of an ngspice device name: n.xdut.xdda.xinp.nsg13_hv_pmos is xdut.xdda.xinp."""
    parts = device.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else device


def generators(names, data, where=""):
    """Output noise power by device and kind, {device: {"white": array, "flicker": array}}, with the frequency, the
    output and the input spectra. Every device total and the output total are checked against their generators."""
    columns = {name: index for index, name in enumerate(names)}
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in columns:
            raise MeasurementError(f"{where}: no vector {needed}")
    frequency, output, referred = (data[:, columns[name]] for name in ("frequency", "onoise_spectrum", "inoise_spectrum"))
    if np.any(output <= 0) or np.any(referred <= 0):
        raise MeasurementError(f"{where}: a noise total that is not positive")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{where}: frequencies that do not rise")

    contributions = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    present = set(contributions)
    owners = {name: [name[:match.start()] for match in re.finditer("_", name) if name[:match.start()] in present]
              for name in contributions}
    totals = {owner for found in owners.values() for owner in found}
    if not totals:
        raise MeasurementError(f"{where}: no device spectra; the noise command needs its summary argument")

    devices = {}
    for index, name in enumerate(names):
        if name not in present or name in totals:
            continue
        if not owners[name]:
            raise MeasurementError(f"{where}: generator {name} belongs to no device")
        owner = owners[name][-1]
        source = name[len(owner) + 1:]
        if source in FLICKER:
            kind = "flicker"
        elif source in WHITE:
            kind = "white"
        else:
            raise MeasurementError(f"{where}: generator {source!r} of {owner} is neither a known white nor flicker term")
        device = devices.setdefault(owner.removeprefix("onoise_"), {"white": np.zeros_like(frequency),
                                                                     "flicker": np.zeros_like(frequency)})
        device[kind] = device[kind] + data[:, index] ** 2

    floor = CLOSURE_LIMIT * output ** 2
    for total in totals:
        device = devices.get(total.removeprefix("onoise_"))
        if device is None:
            raise MeasurementError(f"{where}: device {total} has no generators")
        if np.any(np.abs(device["white"] + device["flicker"] - data[:, columns[total]] ** 2) > floor):
            raise MeasurementError(f"{where}: the generators of {total} do not add up to its total")
    summed = sum(device["white"] + device["flicker"] for device in devices.values())
    if np.any(np.abs(summed - output ** 2) > floor):
        raise MeasurementError(f"{where}: the devices do not add up to onoise_spectrum")
    return frequency, output, referred, devices


def group_of(device):
    path = instance(device)
    for key, _, pattern, _ in GROUPS:
        if re.fullmatch(pattern, path):
            return key
    return REST[0]


def band_power(frequency, power, low, high):
    """Integral of a power density from low to high, by the noise testbench's own rule."""
    return noise.integrated(frequency, np.sqrt(np.maximum(power, 0.0)), low, high) ** 2


def split(frequency, output, referred, devices, low, high, where=""):
    """Each group's input noise power in the band, white and flicker apart, with the band's total and device counts."""
    gain = (output / referred) ** 2
    powers = {key: {"white": 0.0, "flicker": 0.0} for key in GROUP_NAMES}
    counts = dict.fromkeys(GROUP_NAMES, 0)
    for device, kinds in devices.items():
        key = group_of(device)
        counts[key] += 1
        for kind, spectrum in kinds.items():
            powers[key][kind] += band_power(frequency, spectrum / gain, low, high)
    if missing := [key for key, _, _, required in GROUPS if required and not counts[key]]:
        raise MeasurementError(f"{where}: no device in group {', '.join(missing)}")
    total = band_power(frequency, referred ** 2, low, high)
    return powers, total, counts


def shares(powers, total):
    """Percent of the total input power, {group: {"white", "flicker"}}."""
    if total <= 0:
        raise MeasurementError("a total noise power that is not positive")
    return {key: {kind: 100 * value / total for kind, value in kinds.items()} for key, kinds in powers.items()}


def closure(powers, total):
    """Sum of the groups against the total, as a fraction (0 closes exactly)."""
    return sum(sum(kinds.values()) for kinds in powers.values()) / total - 1


def largest(powers):
    """The group with the largest input noise power."""
    if not powers:
        raise MeasurementError("no groups to compare")
    return max(powers, key=lambda key: sum(powers[key].values()))


def code_split(folder, code):
    folder = Path(folder)
    where = f"noise_{code}"
    names, data = read_raw(folder / f"noise_{code}.raw")
    frequency, output, referred, devices = generators(names, data, where)
    if code == TOP:
        low, high = VOICE_BAND_HZ
    else:
        low, high = LOW_HZ, own_bandwidth(read_table(folder / f"gain_{code}.txt"), f"gain_{code}")
    powers, total, counts = split(frequency, output, referred, devices, low, high, where)
    error = closure(powers, total)
    if abs(error) > CLOSURE_LIMIT:
        raise MeasurementError(f"{where}: the groups add up to {error * 1e6:+.1f} ppm of the total")
    return {"code": code, "band": (low, high), "powers": powers, "total": total, "closure": error, "counts": counts}


def figures(results):
    lines = []
    for result in results:
        code = result["code"]
        lines += [figure(f"noise_uvrms_code{code}", result["total"] ** 0.5 * 1e6),
                  figure(f"band_top_hz_code{code}", result["band"][1]),
                  figure(f"closure_ppm_code{code}", result["closure"] * 1e6)]
        for key, kinds in shares(result["powers"], result["total"]).items():
            lines += [figure(f"{key}_{kind}_pct_code{code}", value) for kind, value in kinds.items()]
    return lines


def bench_totals(folder):
    """The noise testbench's readings that the split must close on, in Vrms by code."""
    values = printed_figures(folder)
    names = {TOP: "noise_uvrms", 0: "noise_own_band_uvrms_code0"}
    if missing := [name for name in names.values() if name not in values]:
        raise MeasurementError(f"{folder}: the noise testbench printed no {', '.join(missing)}")
    return {code: values[name] * 1e-6 for code, name in names.items()}


def made_by(command):
    name = tree_commit()
    if name is None:
        return f"Generated by `{command}` with measure/noise_split.py, in a copy of the tree that git can't name."
    if name.endswith("-dirty") and not changed_files() - {DOCUMENT}:
        name = name.removesuffix("-dirty")
    return f"Generated by `{command}` with measure/noise_split.py from commit {name}. Do not edit it by hand."


def document(results, bench, command):
    lines = ["# Input noise by device", "",
             made_by(command), "",
             "The noise_split testbench runs the circuit of the noise testbench (the schematic netlist at the typical "
             "corner, through sign-off) at codes 0 and 15 and keeps the spectrum of every noise generator. Each "
             "generator's output spectrum is referred to the input through the closed-loop gain that the analysis "
             "gives (onoise over inoise at every frequency) and integrated by the noise testbench's own rule. Code 15 "
             "is integrated from 20 Hz to 4 kHz and code 0 from 20 Hz to its own -3 dB frequency. Flicker is the sum "
             "of the generators that the device models name as flicker (PSP's flicker, r3_cmc's body 1/f noise, the "
             "resistor's 1overf), and white is every other generator.", "",
             "A group is matched on the instance path. The RS and RF groups hold their strings' switches, and the "
             "rest holds the bias, tails, output load, second stage, current DAC, level shifters, switch supply and "
             "the MIM capacitors' series resistance.", ""]
    for result in results:
        low, high = result["band"]
        table = shares(result["powers"], result["total"])
        top = largest(result["powers"])
        lines += [f"## Code {result['code']}, {low:g} Hz to {high:.0f} Hz", "",
                  f"The input noise is {result['total'] ** 0.5 * 1e6:.3f} uVrms, and {PHRASES[top]} is its largest part.", "",
                  "| Group | Devices | White (%) | Flicker (%) | Total (%) |", "|---|---|---|---|---|"]
        for key in GROUP_NAMES:
            white, flicker = table[key]["white"], table[key]["flicker"]
            lines.append(f"| {LABELS[key]} | {result['counts'][key]} | {white:.2f} | {flicker:.2f} | {white + flicker:.2f} |")
        white = sum(kinds["white"] for kinds in table.values())
        flicker = sum(kinds["flicker"] for kinds in table.values())
        lines += [f"| All | {sum(result['counts'].values())} | {white:.2f} | {flicker:.2f} | {white + flicker:.2f} |", ""]
    lines += ["## Closure", "",
              "The groups must add up to the split's own total within 1 ppm of power. The split's total is compared with "
              "the noise testbench's figure of the same code and band (noise_uvrms at code 15, "
              "noise_own_band_uvrms_code0 at code 0), which it prints to six digits.", "",
              "| Code | Sum of the groups (uVrms) | Split total (uVrms) | Closure (ppm of power) | Noise testbench (uVrms) | Difference (%) |",
              "|---|---|---|---|---|---|"]
    for result in results:
        code, total = result["code"], result["total"]
        summed = total * (1 + result["closure"])
        difference = 100 * (total ** 0.5 / bench[code] - 1)
        lines.append(f"| {code} | {summed ** 0.5 * 1e6:.4f} | {total ** 0.5 * 1e6:.4f} | {result['closure'] * 1e6:+.3f} | "
                     f"{bench[code] * 1e6:.4f} | {difference:+.4f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise_split", description="Input noise by device group.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder of noise_split")
    parser.add_argument("--noise-run", type=Path, help="run folder of the noise testbench, for the closure")
    parser.add_argument("--document", type=Path, help="the markdown file to write")
    parser.add_argument("--command", default="make noise_split", help="the command named in the document")
    parser.add_argument("--tolerance", type=float, default=0.01, help="largest difference from the noise testbench, percent")
    args = parser.parse_args(argv)
    try:
        results = [code_split(args.folder, code) for code in CODES]
        if args.document:
            if not args.noise_run:
                raise MeasurementError("--document needs --noise-run")
            bench = bench_totals(args.noise_run)
            for result in results:
                difference = 100 * abs(result["total"] ** 0.5 / bench[result["code"]] - 1)
                if difference > args.tolerance:
                    raise MeasurementError(f"code {result['code']}: the split reads {difference:.3f}% away from the noise testbench")
            args.document.write_text(document(results, bench, args.command))
        else:
            print("\n".join(figures(results)))
    except MeasurementError as error:
        parser.exit(1, f"Error: noise_split: {error}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
