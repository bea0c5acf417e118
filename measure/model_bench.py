"""Block runs at one corner, the fit of every code, and the model against the whole transistor circuit."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import loop, model_fit
from .waves import MeasurementError, column, figure, read_table

ROOT = Path(__file__).resolve().parents[1]
TOP = 15
FEEDBACK_MISFIT = 0.02
AMPLIFIER_MISFIT = 0.05
NOISE_MISFIT_DB = 1.5
NOISE_BAND_HZ = (20.0, 4e3)
LOG_FAULTS = re.compile(r"(?im)^\s*(error\b.*|fatal\b.*)|simulation\(s\) aborted|timestep too small|"
                        r"transient op started|unable to open input file|no such command")


def core_subcircuit(text):
    """The astmic_core subcircuit, as it stands in the top level."""
    match = re.search(r"(?ims)^\.subckt\s+astmic_core\b.*?^\.ends\s+astmic_core\b[^\n]*", text)
    if not match:
        raise MeasurementError("circuits/astmic.sp has no .subckt astmic_core ... .ends astmic_core")
    return match[0] + "\n"


def log_faults(text):
    """Lines of an ngspice log that void its run; a transient operating point counts, since it is no DC solution."""
    return [match[0].strip() for match in LOG_FAULTS.finditer(text)]


def simulate(folder, deck):
    log = folder / f"{deck}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(ROOT / "benches" / f"{deck}.sp")], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    faults = log_faults(log.read_text(errors="replace"))
    if done.returncode != 0 or faults:
        reason = faults[0] if faults else f"exit status {done.returncode}"
        raise MeasurementError(f"{deck}: {reason} (see {log})")


def tree_commit(root=ROOT):
    """The commit of the tree, as git describe names it (-dirty with uncommitted changes), or None where git
    can't name one, as in a copy of the tree without its history."""
    # git must not climb to a repository that holds the tree, so the ceiling is the tree's parent
    ceiling = os.environ | {"GIT_CEILING_DIRECTORIES": str(Path(root).resolve().parent)}
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True, env=ceiling)
    except OSError:
        return None
    name = done.stdout.strip()
    return name if done.returncode == 0 and name else None


def compile_model(folder):
    done = subprocess.run(["openvaf", str(ROOT / "models" / "astmic.va"), "-o", str(folder / "astmic.osdi")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"openvaf failed on models/astmic.va: {done.stderr.strip() or done.stdout.strip()}")


def _table(folder, stem, rows=2):
    return read_table(folder / f"{stem}.txt", rows=rows), stem


def _mean_tail(table, name, where):
    values = column(table, name, where)
    return float(np.mean(values[len(values) // 2:]))


def fit(folder, supply):
    """Every parameter of the model from the block tables in folder, with the lines to print."""
    parameters = {key: [] for key in model_fit.PER_CODE}
    capacitances, leakages, lines = [], [], []
    worst = {"feedback": 0.0, "amplifier": 0.0, "noise": 0.0}
    for code in model_fit.CODES:
        table, where = _table(folder, f"rdac_{code}")
        rf, cf, rs, misfit = model_fit.feedback(column(table, "frequency", where).real, column(table, "i(vout)", where),
                                                column(table, "i(vvcm)", where), where=where)
        parameters["rs"].append(rs)
        parameters["rf"].append(rf)
        capacitances.append(cf)
        worst["feedback"] = max(worst["feedback"], misfit)

        table, where = _table(folder, f"open_loop_{code}")
        gain = column(table, "v(out)", where) / column(table, "v(inp)", where)
        a0, wp1, misfit = model_fit.amplifier(column(table, "frequency", where).real, gain, where=where)
        parameters["a0"].append(a0)
        parameters["wp1"].append(wp1)
        worst["amplifier"] = max(worst["amplifier"], misfit)

        # each code's noise is fitted up to its own bandwidth, where the feedback network's noise leaves the input
        top = min(NOISE_BAND_HZ[1], 1 / (2 * math.pi * rf * cf))
        table, where = _table(folder, f"noise_{code}")
        en, fc, misfit = model_fit.noise(column(table, "frequency", where).real, column(table, "inoise_spectrum", where).real,
                                         NOISE_BAND_HZ[0], top, where=where)
        parameters["en"].append(en)
        parameters["fc"].append(fc)
        worst["noise"] = max(worst["noise"], misfit)

        table, where = _table(folder, f"supply_{code}", rows=1)
        logic, logic_where = _table(folder, f"logic_{code}")
        iq = -float(column(table, "i(vvdd)", where)[0]) - _mean_tail(logic, "i(vvdd)", logic_where)
        leakages.append(-_mean_tail(logic, "i(vvdl)", logic_where))
        if iq <= 0:
            raise MeasurementError(f"{where}: the analog supply sinks current")
        parameters["iq"].append(iq)

        lines += [figure(f"rs_kohm_code{code}", rs / 1e3), figure(f"rf_kohm_code{code}", rf / 1e3),
                  figure(f"cf_pf_code{code}", cf * 1e12), figure(f"a0_db_code{code}", 20 * math.log10(a0)),
                  figure(f"fp1_hz_code{code}", wp1 / (2 * math.pi)), figure(f"en_nv_code{code}", en * 1e9),
                  figure(f"fc_hz_code{code}", fc), figure(f"iq_ua_code{code}", iq * 1e6)]

    parameters["cf"] = float(np.mean(capacitances))
    spread = (max(capacitances) - min(capacitances)) / parameters["cf"]
    lows, highs = [], []
    for code in (0, TOP):
        table, where = _table(folder, f"swing_{code}")
        low, high = model_fit.swing(column(table, "v(out)", where), supply, where=where)
        lows.append(low)
        highs.append(high)
    parameters["swing_low"], parameters["swing_high"] = max(lows), max(highs)
    parameters["ivdl"] = max(leakages)

    lines += [figure("cf_pf", parameters["cf"] * 1e12), figure("cf_spread_pct", 100 * spread),
              figure("swing_low_v", parameters["swing_low"]), figure("swing_high_v", parameters["swing_high"]),
              figure("ivdl_na", parameters["ivdl"] * 1e9),
              figure("feedback_misfit_pct", 100 * worst["feedback"]), figure("amplifier_misfit_pct", 100 * worst["amplifier"]),
              figure("noise_misfit_db", worst["noise"])]
    poor = [f"feedback admittances off by {100 * worst['feedback']:.2g}% (at most {100 * FEEDBACK_MISFIT:g}%)"] * (worst["feedback"] > FEEDBACK_MISFIT)
    poor += [f"open-loop gain off by {100 * worst['amplifier']:.2g}% (at most {100 * AMPLIFIER_MISFIT:g}%)"] * (worst["amplifier"] > AMPLIFIER_MISFIT)
    poor += [f"noise density off by {worst['noise']:.2g} dB (at most {NOISE_MISFIT_DB:g} dB)"] * (worst["noise"] > NOISE_MISFIT_DB)
    poor += [f"CF differs by {100 * spread:.2g}% between codes (at most {100 * FEEDBACK_MISFIT:g}%)"] * (spread > FEEDBACK_MISFIT)
    if poor:
        raise MeasurementError("poor fit: " + "; ".join(poor))
    return parameters, lines


def gain_at(folder, stem):
    table, where = _table(folder, stem, rows=1)
    frequency = column(table, "frequency", where).real
    if not np.isclose(frequency[0], 1e3):
        raise MeasurementError(f"{where}: the run is at {frequency[0]:g} Hz, not 1 kHz")
    return float(loop.db(column(table, "v(out)", where) / column(table, "v(src)", where))[0])


def gain_on_sweep(table, where, frequency_hz):
    """Gain in dB at frequency_hz, interpolated on the log-frequency axis of a sweep, with the sweep's frequencies."""
    frequency = column(table, "frequency", where).real
    response = column(table, "v(out)", where) / column(table, "v(src)", where)
    return loop.at_frequency(frequency, loop.db(response), frequency_hz), frequency


def bottom_comparison(transistor, model, frequency_hz):
    """Gains of the transistors and the model at frequency_hz, from two tables of the same sweep. Both are read
    through the same interpolation, so its error cancels in their difference."""
    core, core_frequency = gain_on_sweep(*transistor, frequency_hz)
    fitted, fitted_frequency = gain_on_sweep(*model, frequency_hz)
    if fitted_frequency.shape != core_frequency.shape or not np.allclose(fitted_frequency, core_frequency):
        raise MeasurementError(f"{model[1]}: the model's sweep is not the transistors' ({transistor[1]})")
    return core, fitted


def run(folder):
    folder = Path(folder)
    for name, key in (("header.sp", "SIGNOFF_HEADER"), ("netlist.sp", "SIGNOFF_NETLIST")):
        if key not in os.environ:
            raise MeasurementError(f"{key} is not set; the model bench runs under signoff")
        (folder / name).unlink(missing_ok=True)
        (folder / name).symlink_to(os.environ[key])
    supply = float(os.environ["SIGNOFF_VDD"])
    (folder / "core.sp").write_text(core_subcircuit((ROOT / "circuits" / "astmic.sp").read_text()))
    compile_model(folder)

    for deck in ("model_rdac", "model_amplifier", "model_closed", "model_logic", "model_core"):
        simulate(folder, deck)
    parameters, lines = fit(folder, supply)
    (folder / "model_card.sp").write_text(model_fit.model_card(parameters, tree_commit()))
    simulate(folder, "model_gain")

    transistor, model = gain_at(folder, "core"), gain_at(folder, "model")
    # f(0) is the fitted model's, because a whole circuit that is broken may have no -3 dB frequency of its own
    bottom_hz = model_fit.code_bandwidth(parameters, 0)
    bottom_transistor, bottom_model = bottom_comparison(_table(folder, "core_bottom"), _table(folder, "model_bottom"), bottom_hz)
    return [figure("gain_error_db", abs(model - transistor)), figure("gain_transistor_db", transistor),
            figure("gain_model_db", model),
            figure("gain_error_bottom_db", abs(bottom_model - bottom_transistor)), figure("gain_bottom_transistor_db", bottom_transistor),
            figure("gain_bottom_model_db", bottom_model), figure("f3db_bottom_hz", bottom_hz),
            *lines]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model_bench", description="Fit the model at one corner and compare it with the transistors.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise MeasurementError("no run folder: give one or set SIGNOFF_DIR")
        lines = run(args.folder)
    except MeasurementError as error:
        parser.exit(1, f"Error: model: {error}\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
