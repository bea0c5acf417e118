"""The figures of each testbench, from the tables that its deck writes in its run folder."""

import argparse
import math
import os
from pathlib import Path

import numpy as np

from . import dac, loop, noise, tone
from .waves import MeasurementError, column, figure, read_table

CODES = range(16)
TOP = 15


def _tables(folder, stem):
    """One table a code, all 16 of them."""
    return [read_table(Path(folder) / f"{stem}_{code}.txt") for code in CODES]


def _closed_loop(table, where, source="v(src)"):
    return column(table, "frequency", where).real, column(table, "v(out)", where) / column(table, source, where)


def gain(folder, **_):
    lines, gains = [], []
    for code, table in enumerate(_tables(folder, "gain")):
        frequency, response = _closed_loop(table, f"gain_{code}")
        gains.append(loop.at_frequency(frequency, loop.db(response), 20.0))
        lines.append(figure(f"f3db_hz_code{code}", loop.corner_frequency(frequency, response, 20.0)))
    return [figure("gain_min_db", min(gains)), figure("gain_max_db", max(gains)), *lines]


def gain_spread(folder, codes=CODES, nominal_db=20.0, **_):
    """The 20 Hz gain of the listed codes that lies furthest from nominal_db, with its sign kept."""
    gains = []
    for code in codes:
        frequency, response = _closed_loop(read_table(Path(folder) / f"gain_{code}.txt"), f"gain_{code}")
        gains.append(loop.at_frequency(frequency, loop.db(response), 20.0))
    worst = max(gains, key=lambda gain: abs(gain - nominal_db))
    return [figure("gain_worst_db", worst), *(figure(f"gain_db_code{code}", gain) for code, gain in zip(codes, gains))]


def rejection(folder, code):
    """(frequency, input-referred supply rejection in dB) of one code: the gain from the source over the gain from
    the ripple on vdd."""
    signal, supply = f"psrr_signal_{code}", f"psrr_supply_{code}"
    frequency, through_signal = _closed_loop(read_table(Path(folder) / f"{signal}.txt"), signal)
    ripple_frequency, through_supply = _closed_loop(read_table(Path(folder) / f"{supply}.txt"), supply, "v(supply)")
    if ripple_frequency.shape != frequency.shape or not np.allclose(ripple_frequency, frequency):
        raise MeasurementError(f"psrr: the source and ripple runs of code {code} are on other frequencies")
    return frequency, loop.db(through_signal) - loop.db(through_supply)


PSRR_POINTS = ((100.0, "100hz"), (217.0, "217hz"), (1e3, "1khz"))


def psrr(folder, codes=(0, TOP), **_):
    """Supply rejection at 100 Hz, 217 Hz (a radio's burst rate) and 1 kHz at each code, and the worst of the codes
    at 1 kHz."""
    lines, worst = [], []
    for code in codes:
        frequency, rejection_db = rejection(folder, code)
        points = {name: loop.at_frequency(frequency, rejection_db, point) for point, name in PSRR_POINTS}
        lines += [figure(f"psrr_{name}_code{code}_db", value) for name, value in points.items()]
        worst.append(points["1khz"])
    if not worst:
        raise MeasurementError("psrr: no codes to read")
    return [figure("psrr_1khz_db", min(worst)), *lines]


def own_bandwidth(table, where):
    """A code's own -3 dB frequency against its gain at 20 Hz, the top of that code's noise band."""
    frequency, response = _closed_loop(table, where)
    return loop.corner_frequency(frequency, response, 20.0)


def noise_figures(folder, signal_vrms=80e-3, **_):
    gains, spectra = _tables(folder, "gain"), _tables(folder, "noise")
    totals = []
    for code in CODES:
        top = own_bandwidth(gains[code], f"gain_{code}")
        where = f"noise_{code}"
        totals.append(noise.integrated(column(spectra[code], "frequency", where), column(spectra[code], "inoise_spectrum", where), 20.0, top))
    spectrum = spectra[TOP]
    top_noise = noise.integrated(column(spectrum, "frequency", "noise_15"), column(spectrum, "inoise_spectrum", "noise_15"), 20.0, 4000.0)
    return [figure("noise_uvrms", top_noise * 1e6),
            figure("noise_spread_db", 20 * math.log10(max(totals) / min(totals))),
            figure("dynamic_range_db", 20 * math.log10(signal_vrms / top_noise)),
            *(figure(f"noise_own_band_uvrms_code{code}", value * 1e6) for code, value in enumerate(totals))]


def thd(folder, frequency=1e3, periods=4, stem="thd", **_):
    table = read_table(Path(folder) / f"{stem}.txt")
    return [figure("thd_pct", tone.thd(column(table, "time", stem), column(table, "v(out)", stem), frequency, periods))]


def stability(folder, codes=CODES, **_):
    """Worst margin over the codes and both loads; the test-pin load must read the lower margin."""
    codes = list(codes)
    if not codes:
        raise MeasurementError("no codes to read")
    worst = {}
    for load in ("out", "test"):
        margins = {}
        for code in codes:
            stem = f"loop_{load}_{code}"
            voltage = read_table(Path(folder) / f"{stem}_v.txt")
            current = read_table(Path(folder) / f"{stem}_i.txt")
            frequency = column(voltage, "frequency", stem).real
            tv = -column(voltage, "v(amp)", stem) / column(voltage, "v(out)", stem)
            injected = column(current, "i(vinject)", stem)
            ti = injected / (1 - injected)
            margins[code] = loop.phase_margin(frequency, loop.double_injection(tv, ti))
        worst[load] = margins
    lines = [figure("phase_margin_deg", min(min(margins.values()) for margins in worst.values()))]
    for load, margins in worst.items():
        if TOP in margins:
            lines.append(figure(f"pm_{load}_top_deg", margins[TOP]))
        if 0 in margins:
            lines.append(figure(f"pm_{load}_bottom_deg", margins[0]))
        lines.append(figure(f"pm_{load}_worst_deg", min(margins.values())))
    lines.append(figure("test_pin_lowers_margin", float(all(worst["test"][code] < worst["out"][code] for code in codes))))
    return lines


def _window_means(time, value, starts, length):
    return [float(np.mean(tone.uniform(time, value, start, start + length, 200)[1])) for start in starts]


def _ratio_figures(currents, name):
    error, code = dac.worst_ratio_error(currents)
    return [figure("ratio_error_pct", error), figure("worst_code", code),
            *(figure(f"{name}_na_code{code}", value * 1e9) for code, value in enumerate(currents))]


def dac_sweep(folder, stem="idac_ratio", vector="i(vmaster)", **_):
    """Current for each code from one DC sweep over the codes (STEM.txt)."""
    table = read_table(Path(folder) / f"{stem}.txt")
    codes, currents = column(table, "v-sweep", stem), column(table, vector, stem)
    if codes.shape != (len(CODES),) or not np.allclose(codes, CODES):
        raise MeasurementError(f"{stem}: the sweep must step the codes 0 to 15, not {codes.tolist()}")
    return _ratio_figures(currents, "current")


def rising_edges(time, wave):
    """Times where wave rises through half its largest value."""
    high = wave > 0.5 * np.max(wave)
    starts = np.flatnonzero(~high[:-1] & high[1:])
    return [float(np.interp(0.5 * np.max(wave), wave[index:index + 2], time[index:index + 2])) for index in starts]


def thermometer_code(table, time, start, stop, level):
    """The code on the sequencer's 15 thermometer outputs over a window; a code with a bubble fails."""
    bits = [np.mean(tone.uniform(time, column(table, f"v(xdut.a{index})", "dac"), start, stop, 50)[1]) > level / 2
            for index in range(len(CODES) - 1)]
    code = sum(bits)
    if bits != [index < code for index in range(len(bits))]:
        raise MeasurementError(f"dac: the thermometer code {''.join(str(int(bit)) for bit in bits)} has a bubble")
    return code


def dac_readout(folder, settle=0.6, **_):
    """Current into the test pin at each of the 16 codes that 16 rising clock edges step through
    (1 to 15, then 0 again), averaged over the last part of each code's time, which is one clock
    period (the run's end for the last code) less the settle fraction of a period."""
    table = read_table(Path(folder) / "dac.txt")
    time, current, clock = (column(table, name, "dac") for name in ("time", "i(vtester)", "v(clk)"))
    edges = rising_edges(time, clock)
    if len(edges) != len(CODES):
        raise MeasurementError(f"dac: {len(edges)} rising clock edges in the table, not {len(CODES)}")
    period = float(np.min(np.diff(edges)))
    if time[-1] < edges[-1] + period:
        raise MeasurementError(f"dac: the run ends at {time[-1]:.4g} s, before the last code has settled")

    level = np.max(clock)
    currents = np.zeros(len(CODES))
    for count, end in enumerate(edges[1:] + [float(time[-1])], start=1):
        start, stop = end - (1 - settle) * period, end - 0.01 * period
        code = count % len(CODES)
        read = thermometer_code(table, time, start, stop, level)
        if read != code:
            raise MeasurementError(f"dac: the sequencer reads {read} after rising edge {count}, not {code}")
        currents[code] = _window_means(time, current, [start], stop - start)[0]

    start = edges[0] - (1 - settle) * period
    if start < time[0] or thermometer_code(table, time, start, edges[0], level) != 0:
        raise MeasurementError("dac: the sequencer does not read 0 before the first clock edge")
    reset = _window_means(time, current, [start], 0.99 * (edges[0] - start))[0]

    return _ratio_figures(currents, "itest") + [figure("itest_na_reset", reset * 1e9), figure("clock_period_us", period * 1e6)]


def system(folder, tone_hz, top_start, bottom_start, span, steps, bubble_start, thermometer_start, clicks=(), **_):
    """Tone gain and power at the top code, the bottom-code current ratio, the tone's move on a code step, the bubbled
    code, and the click and vsw's droop of each code step made with the tone stopped."""
    table = read_table(Path(folder) / "system.txt")
    time, out, source = (column(table, name, "system") for name in ("time", "v(out)", "v(src)"))
    supply, logic = column(table, "v(vdd)", "system"), column(table, "v(vdl)", "system")
    analog, digital = -column(table, "i(vvdd)", "system"), -column(table, "i(vvdl)", "system")

    def mean(values, start):
        return _window_means(time, values, [start], span)[0]

    out_peak, out_phase = tone.amplitude(time, out, tone_hz, top_start, top_start + span)
    in_peak, in_phase = tone.amplitude(time, source, tone_hz, top_start, top_start + span)
    top_current, bottom_current = mean(analog, top_start), mean(analog, bottom_start)
    power = mean(supply * analog, top_start) + mean(logic * digital, top_start)
    lines = [figure("gain_db", 20 * math.log10(out_peak / in_peak)),
             figure("power_uw", power * 1e6),
             figure("current_ratio", bottom_current / top_current),
             figure("top_current_ua", top_current * 1e6),
             figure("bottom_current_ua", bottom_current * 1e6)]
    moves = [step_excursion(time, out, tone_hz, when, span) * 1e3 for _, when in steps]
    lines += [figure(f"tone_move_mv_{name}", move) for (name, _), move in zip(steps, moves)]
    lines.append(figure("tone_move_mv", max(moves)))
    bubble, thermometer = mean(analog, bubble_start), mean(analog, thermometer_start)
    lines.append(figure("bubble_current_error_pct", 100 * (bubble / thermometer - 1)))

    if clicks:
        switch_supply = column(table, "v(xdut.xcore.vsw)", "system")
        lines.append(figure("vsw_drop_top_mv", mean(supply - switch_supply, top_start) * 1e3))
        figures = {name: (click(time, out, when), droop(time, switch_supply, when)) for name, when in clicks}
        for name, ((filtered, raw), sag) in figures.items():
            lines += [figure(f"click_mv_{name}", filtered * 1e3), figure(f"click_raw_mv_{name}", raw * 1e3),
                      figure(f"vsw_droop_mv_{name}", sag * 1e3)]
        lines += [figure("click_mv", max(filtered for (filtered, _), _ in figures.values()) * 1e3),
                  figure("vsw_droop_mv", max(sag for _, sag in figures.values()) * 1e3)]
    return lines


def step_excursion(time, out, tone_hz, when, span, window=0.5e-3):
    """Peak of out less the tone fitted after settling, over the window that follows a code step."""
    settled = when + span / 2
    peak, phase = tone.amplitude(time, out, tone_hz, settled, settled + span / 2)
    offset = float(np.mean(tone.uniform(time, out - tone.fitted(time, tone_hz, peak, phase), settled, settled + span / 2, 400)[1]))
    grid, wave = tone.uniform(time, out, when, when + window, 2000)
    return float(np.max(np.abs(wave - tone.fitted(grid, tone_hz, peak, phase, offset))))


def lowpass(time, value, start, stop, corner_hz=20e3, step=10e-9):
    """(grid, value through a second-order Butterworth low-pass at corner_hz), on an even grid of step from start to
    stop, settled at value(start) when it begins. The grid must be fine enough to keep the area of the switch spikes."""
    grid, wave = tone.uniform(time, value, start, stop, int(round((stop - start) / step)))
    warp = math.tan(math.pi * corner_hz * step)
    norm = 1 / (1 + math.sqrt(2) * warp + warp ** 2)
    b0 = warp ** 2 * norm
    b1, b2 = 2 * b0, b0
    a1, a2 = 2 * (warp ** 2 - 1) * norm, (1 - math.sqrt(2) * warp + warp ** 2) * norm

    # bilinear biquad, transposed direct form II, on the distance from the first sample
    moved = wave - wave[0]
    filtered = np.empty_like(moved)
    first = second = 0.0
    for index, sample in enumerate(moved):
        result = b0 * sample + first
        first = b1 * sample - a1 * result + second
        second = b2 * sample - a2 * result
        filtered[index] = result
    return grid, filtered + wave[0]


def click(time, out, when, settle=2e-3, window=0.5e-3, lead=20e-6):
    """(filtered, raw) peak distance of out from its settled level over the window after a code step: out through the
    audio band's 20 kHz low-pass, and out as simulated. The settled level is out's mean over the window that begins
    settle after the step."""
    settled = float(np.mean(tone.uniform(time, out, when + settle, when + settle + window, 400)[1]))
    grid, filtered = lowpass(time, out, when - lead, when + window)
    raw = np.asarray(out)[_after_step(time, when, window)]
    return float(np.max(np.abs(filtered[grid >= when] - settled))), float(np.max(np.abs(raw - settled)))


def droop(time, supply, when, window=0.5e-3):
    """How far a supply falls below its level at a code step, over the window after it."""
    supply = np.asarray(supply)
    return float(np.interp(when, time, supply) - np.min(supply[_after_step(time, when, window)]))


def _after_step(time, when, window):
    """The simulated points within window after a step at when."""
    time = np.asarray(time)
    inside = (time >= when) & (time <= when + window)
    if when < time[0] or not np.any(inside):
        raise MeasurementError(f"no time point in the {window:g} s after the step at {when:g} s")
    return inside


def demo(folder, **_):
    """Gain at 20 Hz and 1 kHz (demo_CODE.txt) and analog supply current (supply_CODE.txt, an operating point) a code."""
    rows = []
    for code in CODES:
        frequency, response = _closed_loop(read_table(Path(folder) / f"demo_{code}.txt"), f"demo_{code}")
        supply = read_table(Path(folder) / f"supply_{code}.txt", rows=1)
        current = -float(column(supply, "i(vvdd)", f"supply_{code}")[0])
        if current <= 0:
            raise MeasurementError(f"supply_{code}: the analog supply sinks current")
        gain = loop.db(response)
        rows.append((code, loop.at_frequency(frequency, gain, 20.0), loop.at_frequency(frequency, gain, 1e3), current * 1e6))
    return rows


def demo_table(rows):
    lines = ["code  gain 20 Hz (dB)  gain 1 kHz (dB)  supply (uA)"]
    lines += [f"{code:>4}  {low:>15.3f}  {high:>15.3f}  {current:>11.2f}" for code, low, high, current in rows]
    return lines


def _quantity(text):
    """A number with an optional SPICE scale suffix (1k, 100u, 5m)."""
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1:] in scale else float(text)


def _codes(text):
    """A comma-separated list of codes, each 0 to 15."""
    codes = [int(item) for item in text.split(",")]
    if any(code not in CODES for code in codes):
        raise argparse.ArgumentTypeError(f"codes run from 0 to 15: {text}")
    return codes


def _clicks(text):
    """Named step times, as 0to15:56m,15to0:59m."""
    steps = []
    for item in text.split(","):
        name, separator, when = item.partition(":")
        if not separator or not name:
            raise argparse.ArgumentTypeError(f"a click is NAME:TIME, not {item}")
        steps.append((name, _quantity(when)))
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure", description="Print a bench's figures from its run folder.")
    parser.add_argument("bench", choices=["gain", "gain_spread", "psrr", "noise", "thd", "stability", "dac", "system", "demo"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--frequency", type=_quantity, default=1e3, help="tone frequency, Hz")
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--stem", help="table name (thd: thd, dac with --sweep: idac_ratio)")
    parser.add_argument("--codes", type=_codes, default=CODES, help="stability: the codes that the deck ran, as 0,15")
    parser.add_argument("--vector", default="i(vmaster)", help="dac with --sweep: the current read")
    parser.add_argument("--sweep", action="store_true", help="dac: one DC sweep over the codes in place of the clocked run")
    parser.add_argument("--timeline", help="system: top,bottom,span,step0to15,step14to15,bubble,thermometer in seconds")
    parser.add_argument("--clicks", type=_clicks, default=(), help="system: code steps with the tone stopped, as 0to15:56m,15to0:59m")
    parser.add_argument("--table", action="store_true", help="demo: a table for the terminal instead of figures")
    args = parser.parse_args(argv)
    try:
        if args.bench == "demo":
            rows = demo(args.folder)
            lines = demo_table(rows) if args.table else [
                figure(f"{name}_code{code}", value) for code, *values in rows
                for name, value in zip(("gain_20hz_db", "gain_1khz_db", "supply_ua"), values)]
        elif args.bench == "dac":
            lines = dac_sweep(args.folder, stem=args.stem or "idac_ratio", vector=args.vector) if args.sweep else dac_readout(args.folder)
        elif args.bench == "system":
            if not args.timeline:
                raise MeasurementError("system needs --timeline")
            top, bottom, span, full, last, bubble, thermometer = map(_quantity, args.timeline.split(","))
            lines = system(args.folder, args.frequency, top, bottom, span, [("0to15", full), ("14to15", last)], bubble, thermometer,
                           clicks=args.clicks)
        elif args.bench == "stability":
            lines = stability(args.folder, codes=args.codes)
        elif args.bench == "psrr":
            lines = psrr(args.folder)
        else:
            lines = {"gain": gain, "gain_spread": gain_spread, "noise": noise_figures, "thd": thd}[args.bench](
                args.folder, frequency=args.frequency, periods=args.periods, stem=args.stem or "thd")
    except (MeasurementError, ValueError) as error:
        parser.exit(1, f"Error: {args.bench}: {error}\n")
    print("\n".join(lines))
    return 0
