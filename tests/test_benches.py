import numpy as np
import pytest

from measure import benches, dac, loop
from measure.waves import MeasurementError
from helpers import write_table

FREQUENCY = np.logspace(0, 8, 801)


def write_gain_tables(folder, gains_db, corner_hz=4000.0):
    for code, gain_db in enumerate(gains_db):
        response = 10 ** (gain_db / 20) / (1 + 1j * FREQUENCY / corner_hz)
        write_table(folder / f"gain_{code}.txt", {"frequency": FREQUENCY, "v(out)": response, "v(src)": np.ones_like(response)})


@pytest.mark.parametrize("low, high", [(2, 11), (11, 2)])
def test_gain_extremes_in_both_orders(tmp_path, low, high):
    gains = np.full(16, 20.0)
    gains[low], gains[high] = 19.6, 20.25
    write_gain_tables(tmp_path, gains)
    lines = dict(line.split(" = ") for line in benches.gain(tmp_path))
    assert float(lines["gain_min_db"]) == pytest.approx(19.6, abs=1e-3)
    assert float(lines["gain_max_db"]) == pytest.approx(20.25, abs=1e-3)
    assert float(lines["f3db_hz_code5"]) == pytest.approx(4000, rel=0.01)


def loop_tables(folder, load, code, gain, output_resistance, second_pole):
    """Voltage and current injection at an amplifier output driving a 1 ohm load, as ngspice would print them."""
    amplifier = gain / ((1 + 1j * FREQUENCY / 100.0) * (1 + 1j * FREQUENCY / second_pole))
    forward = 1 / (1 + amplifier + output_resistance)
    write_table(folder / f"loop_{load}_{code}_v.txt", {"frequency": FREQUENCY, "v(amp)": forward - 1, "v(out)": forward})
    node = 1 / (1 + (1 + amplifier) / output_resistance)
    write_table(folder / f"loop_{load}_{code}_i.txt", {"frequency": FREQUENCY, "i(vinject)": node * (1 + amplifier) / output_resistance})
    true_loop = amplifier / (1 + output_resistance)
    return loop.phase_margin(FREQUENCY, true_loop)


@pytest.mark.parametrize("worst_code", [0, 15])
def test_stability_finds_worst_code_and_load(tmp_path, worst_code):
    margins = {}
    for load, pole in (("out", 3e6), ("test", 2e6)):
        margins[load] = [loop_tables(tmp_path, load, code, 1e4, 0.5, pole / (2 if code == worst_code else 1)) for code in range(16)]
    lines = dict(line.split(" = ") for line in benches.stability(tmp_path))
    assert float(lines["phase_margin_deg"]) == pytest.approx(min(margins["test"]), abs=0.3)
    assert float(lines["pm_out_worst_deg"]) == pytest.approx(min(margins["out"]), abs=0.3)
    assert float(lines["test_pin_lowers_margin"]) == 1.0


def test_stability_with_a_missing_code_fails(tmp_path):
    for code in range(15):
        for load in ("out", "test"):
            loop_tables(tmp_path, load, code, 1e4, 0.5, 3e6)
    with pytest.raises(MeasurementError, match="no such table"):
        benches.stability(tmp_path)


@pytest.mark.parametrize("test_pole, out_pole", [(2e6, 3e6), (3e6, 2e6)])
def test_stability_on_two_codes_only(tmp_path, test_pole, out_pole):
    margins = {}
    for load, pole in (("out", out_pole), ("test", test_pole)):
        margins[load] = {code: loop_tables(tmp_path, load, code, 1e4, 0.5, pole / (2 if code == 0 else 1)) for code in (0, 15)}
    lines = dict(line.split(" = ") for line in benches.stability(tmp_path, codes=[15, 0]))
    worst = min(min(values.values()) for values in margins.values())
    assert float(lines["phase_margin_deg"]) == pytest.approx(worst, abs=0.3)
    assert float(lines["pm_test_top_deg"]) == pytest.approx(margins["test"][15], abs=0.3)
    assert float(lines["pm_out_bottom_deg"]) == pytest.approx(margins["out"][0], abs=0.3)
    assert float(lines["test_pin_lowers_margin"]) == float(test_pole < out_pole)


def test_stability_codes_option(tmp_path, capsys):
    for code in (0, 15):
        for load in ("out", "test"):
            loop_tables(tmp_path, load, code, 1e4, 0.5, 3e6 if load == "out" else 2e6)
    assert benches.main(["stability", str(tmp_path), "--codes", "0,15"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert "pm_out_top_deg" in lines and "pm_test_bottom_deg" in lines
    with pytest.raises(SystemExit):
        benches.main(["stability", str(tmp_path), "--codes", "0,16"])
    with pytest.raises(SystemExit):
        benches.main(["stability", str(tmp_path), "--codes", "0,7"])


def _sweep_table(folder, currents, codes=range(16)):
    write_table(folder / "idac_ratio.txt", {"v-sweep": np.asarray(codes, float), "i(vmaster)": currents})


@pytest.mark.parametrize("low, high", [(2, 9), (9, 2)])
def test_dac_sweep_in_both_orders(tmp_path, low, high):
    currents = 4e-6 * np.array([dac.ideal_ratio(code) for code in range(16)])
    currents[low] *= 0.98
    currents[high] *= 1.04
    _sweep_table(tmp_path, currents)
    lines = dict(line.split(" = ") for line in benches.dac_sweep(tmp_path))
    assert float(lines["ratio_error_pct"]) == pytest.approx(4.0, rel=1e-3)
    assert float(lines["worst_code"]) == high
    assert float(lines["current_na_code0"]) == pytest.approx(4000 / 12, rel=1e-6)


def test_dac_sweep_of_a_reversed_sweep_fails(tmp_path):
    currents = -4e-6 * np.array([dac.ideal_ratio(code) for code in range(16)])
    _sweep_table(tmp_path, currents)
    with pytest.raises(MeasurementError, match="not positive"):
        benches.dac_sweep(tmp_path)


def test_dac_sweep_of_a_short_sweep_fails(tmp_path):
    _sweep_table(tmp_path, 4e-6 * np.ones(15), codes=range(15))
    with pytest.raises(MeasurementError, match="codes 0 to 15"):
        benches.dac_sweep(tmp_path)


@pytest.mark.parametrize(
    "options, changed, factor, expected",
    [
        (["--stem", "idac_ratio", "--vector", "i(vmaster)", "--sweep"], 5, 1.02, "2"),
        (["--sweep"], 9, 0.97, "3"),
    ],
)
def test_dac_command_line_reads_a_sweep(tmp_path, capsys, options, changed, factor, expected):
    currents = 4e-6 * np.array([dac.ideal_ratio(code) for code in range(16)])
    currents[changed] *= factor
    _sweep_table(tmp_path, currents)
    assert benches.main(["dac", str(tmp_path), *options]) == 0
    assert f"ratio_error_pct = {expected}\n" in capsys.readouterr().out


def test_dac_command_line_with_a_missing_vector_fails(tmp_path):
    currents = 4e-6 * np.array([dac.ideal_ratio(code) for code in range(16)])
    _sweep_table(tmp_path, currents)
    with pytest.raises(SystemExit):
        benches.main(["dac", str(tmp_path), "--stem", "idac_ratio", "--vector", "i(vtester)", "--sweep"])


def test_step_excursion_of_known_glitch():
    time = np.linspace(0, 20e-3, 200001)
    out = 1.65 + np.sin(2 * np.pi * 200 * time)
    out += np.where((time > 10e-3) & (time < 10.05e-3), 5e-3, 0)
    assert benches.step_excursion(time, out, 200, 10e-3, 5e-3) == pytest.approx(5e-3, rel=0.02)


def test_system_figures(tmp_path):
    time = np.linspace(0, 40e-3, 80001)
    top = time < 10e-3
    source = 1.65 + 0.01 * np.sin(2 * np.pi * 200 * time)
    out = 1.65 + 0.1 * np.sin(2 * np.pi * 200 * time)
    current = np.where(top, 40e-6, 3.6e-6)
    current = np.where(time > 29.9e-3, np.where(time > 35e-3, 20e-6, 20.2e-6), current)
    write_table(tmp_path / "system.txt", {"time": time, "v(out)": out, "v(src)": source, "v(vdd)": np.full_like(time, 3.3),
                                          "v(vdl)": np.full_like(time, 1.2), "i(vvdd)": -current, "i(vvdl)": np.full_like(time, -1e-9)})
    lines = dict(line.split(" = ") for line in benches.system(tmp_path, 200, 0, 10e-3, 5e-3, [("0to15", 20e-3)], 30e-3, 35e-3))
    assert float(lines["gain_db"]) == pytest.approx(20.0, abs=1e-3)
    assert float(lines["power_uw"]) == pytest.approx(132.0, rel=1e-3)
    assert float(lines["current_ratio"]) == pytest.approx(0.09, rel=1e-3)
    assert float(lines["bubble_current_error_pct"]) == pytest.approx(1.0, rel=1e-2)


def test_command_line_fails_on_missing_tables(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        benches.main(["gain", str(tmp_path)])
    assert stop.value.code == 1
    assert "Error: gain" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        benches.main(["dac", str(tmp_path)])


@pytest.mark.parametrize("first, second", [(2e-3, 6e-3), (6e-3, 2e-3)])
def test_worst_tone_move_in_both_orders(tmp_path, first, second):
    time = np.linspace(0, 40e-3, 200001)
    source = 1.65 + 0.01 * np.sin(2 * np.pi * 200 * time)
    out = 1.65 + 0.1 * np.sin(2 * np.pi * 200 * time)
    out += np.where((time > 20e-3) & (time < 20.05e-3), first, 0)
    out += np.where((time > 30e-3) & (time < 30.05e-3), second, 0)
    current = np.full_like(time, 20e-6)
    write_table(tmp_path / "system.txt", {"time": time, "v(out)": out, "v(src)": source, "v(vdd)": np.full_like(time, 3.3),
                                          "v(vdl)": np.full_like(time, 1.2), "i(vvdd)": -current, "i(vvdl)": np.full_like(time, -1e-9)})
    steps = [("0to15", 20e-3), ("14to15", 30e-3)]
    lines = dict(line.split(" = ") for line in benches.system(tmp_path, 200, 0, 10e-3, 5e-3, steps, 35e-3, 35e-3))
    assert float(lines["tone_move_mv"]) == pytest.approx(6.0, rel=0.02)
    assert float(lines["tone_move_mv_0to15"]) == pytest.approx(first * 1e3, rel=0.02)


def test_lowpass_step_overshoots_as_butterworth():
    # a second-order Butterworth step overshoots by 4.32%
    time = np.array([0, 100e-6, 100.0001e-6, 400e-6])
    value = np.array([1.0, 1.0, 1.01, 1.01])
    grid, filtered = benches.lowpass(time, value, 50e-6, 400e-6)
    assert filtered[0] == pytest.approx(1.0)
    assert np.max(filtered) - 1.0 == pytest.approx(0.01 * 1.0432, rel=2e-3)
    assert filtered[-1] == pytest.approx(1.01, abs=1e-6)
    assert grid[np.argmax(filtered)] > 100e-6


@pytest.mark.parametrize("frequency, gain", [(1e3, 1.0), (20e3, 2 ** -0.5), (40e3, 1 / np.sqrt(17))])
def test_lowpass_passes_the_audio_band(frequency, gain):
    time = np.linspace(0, 2e-3, 400001)
    grid, filtered = benches.lowpass(time, np.sin(2 * np.pi * frequency * time), 0, 2e-3)
    late = grid > 1e-3
    assert np.max(np.abs(filtered[late])) == pytest.approx(gain, rel=5e-3)


def test_lowpass_keeps_a_spike_area():
    # a 10 ns spike of 100 mV has an area of 1 nVs, and the impulse response peaks at exp(-pi/4) w0
    time = np.array([0, 100e-6, 100.0000001e-6, 100.01e-6, 100.0100001e-6, 200e-6])
    value = np.array([0, 0, 0.1, 0.1, 0, 0])
    _, filtered = benches.lowpass(time, value, 50e-6, 200e-6, step=1e-9)
    assert np.max(filtered) == pytest.approx(1e-9 * np.exp(-np.pi / 4) * 2 * np.pi * 20e3, rel=0.01)


def test_click_of_a_known_step():
    # out settles 2 mV higher 0.1 ns after the step, with a 50 mV spike of 10 ns on the edge
    time = np.sort(np.concatenate([np.linspace(0, 14e-3, 14001), [10.0000001e-3, 10.0000101e-3, 10.0000102e-3]]))
    out = np.where(time > 10e-3, 1.652, 1.65)
    out[(time > 10e-3) & (time <= 10.0000101e-3)] = 1.70
    filtered, raw = benches.click(time, out, 10e-3)
    assert raw == pytest.approx(0.048, rel=1e-3)
    assert filtered == pytest.approx(0.002, rel=0.05)


def test_droop_of_a_known_sag():
    time = np.linspace(0, 4e-3, 4001)
    sag = np.where(time > 2e-3, 0.1 * np.exp(-(time - 2e-3) / 1e-3), 0)
    assert benches.droop(time, 3.3 - sag, 2e-3) == pytest.approx(0.1, rel=2e-3)
    assert benches.droop(time, 3.3 + sag, 2e-3) == pytest.approx(0.0, abs=1e-9)


def write_click_table(folder, first, second, sags, vsw=True):
    """Out steps by first at 20 ms and by second at 25 ms, after a tone that stops at 15 ms; vsw sags by sags[0] and
    then sags[1] in all."""
    time = np.sort(np.concatenate([np.linspace(0, 30e-3, 300001), [20.0000001e-3, 25.0000001e-3]]))
    tone = np.sin(2 * np.pi * 200 * time) * (time < 15e-3)
    out = 1.65 + 0.1 * tone + np.where(time > 20e-3, first, 0) + np.where(time > 25e-3, second, 0)
    switch_supply = 3.25 - np.where(time > 20e-3, sags[0], 0) - np.where(time > 25e-3, sags[1] - sags[0], 0)
    current = np.full_like(time, 20e-6)
    table = {"time": time, "v(out)": out, "v(src)": 1.65 + 0.01 * tone, "v(vdd)": np.full_like(time, 3.3),
             "v(vdl)": np.full_like(time, 1.2), "i(vvdd)": -current, "i(vvdl)": np.full_like(time, -1e-9)}
    if vsw:
        table["v(xdut.xcore.vsw)"] = switch_supply
    write_table(folder / "system.txt", table)


@pytest.mark.parametrize("first, second, sags", [(2e-3, 6e-3, (0.05, 0.12)), (6e-3, 2e-3, (0.12, 0.17))])
def test_worst_click_in_both_orders(tmp_path, first, second, sags):
    write_click_table(tmp_path, first, second, sags)
    clicks = [("0to15", 20e-3), ("15to0", 25e-3)]
    lines = dict(line.split(" = ") for line in benches.system(tmp_path, 200, 0, 10e-3, 5e-3, [("0to15", 5e-3)], 5e-3, 5e-3, clicks=clicks))
    assert float(lines["click_mv_0to15"]) == pytest.approx(first * 1e3, rel=1e-3)
    assert float(lines["click_mv_15to0"]) == pytest.approx(second * 1e3, rel=1e-3)
    assert float(lines["click_mv"]) == pytest.approx(6.0, rel=1e-3)
    assert float(lines["vsw_droop_mv_15to0"]) == pytest.approx((sags[1] - sags[0]) * 1e3, rel=1e-3)
    assert float(lines["vsw_droop_mv"]) == pytest.approx(max(sags[0], sags[1] - sags[0]) * 1e3, rel=1e-3)
    assert float(lines["vsw_drop_top_mv"]) == pytest.approx(50.0, rel=1e-3)


def test_click_needs_the_switch_supply(tmp_path):
    write_click_table(tmp_path, 2e-3, 4e-3, (0.05, 0.1), vsw=False)
    with pytest.raises(MeasurementError, match="vsw"):
        benches.system(tmp_path, 200, 0, 10e-3, 5e-3, [("0to15", 5e-3)], 5e-3, 5e-3, clicks=[("0to15", 17.5e-3)])


@pytest.mark.parametrize("clicks", ["0to15", "0to15:", ":56m", "0to15:56ms"])
def test_garbled_clicks_fail(tmp_path, clicks):
    with pytest.raises(SystemExit):
        benches.main(["system", str(tmp_path), "--timeline", "5m,15m,5m,20m,30m,36m,42m", "--clicks", clicks])


@pytest.mark.parametrize("text, value", [("1k", 1e3), ("200", 200.0), ("100u", 1e-4), ("5m", 5e-3)])
def test_scale_suffixes(text, value):
    assert benches._quantity(text) == pytest.approx(value)


def test_garbled_quantity_fails():
    with pytest.raises(SystemExit):
        benches.main(["thd", ".", "--frequency", "1kHz"])


def write_demo_tables(folder, corner_hz, currents_ua):
    frequency = np.array([20.0, 1e3])
    for code, current in enumerate(currents_ua):
        response = 10 / (1 + 1j * frequency / corner_hz[code])
        write_table(folder / f"demo_{code}.txt", {"frequency": frequency, "v(out)": response, "v(src)": np.ones(2)})
        write_table(folder / f"supply_{code}.txt", {"i(vvdd)": np.array([-current * 1e-6])})


def test_demo_gain_and_supply(tmp_path):
    corners = [500.0] * 15 + [4000.0]
    write_demo_tables(tmp_path, corners, np.linspace(3.6, 40.3, 16))
    rows = benches.demo(tmp_path)
    code, low, high, current = rows[0]
    assert code == 0 and low == pytest.approx(20.0, abs=0.01)
    assert high == pytest.approx(20 - 10 * np.log10(5), abs=0.01)
    assert current == pytest.approx(3.6)
    assert rows[15][3] == pytest.approx(40.3)
    assert benches.demo_table(rows)[1].split()[0] == "0"


def test_demo_refuses_a_sinking_supply(tmp_path):
    write_demo_tables(tmp_path, [4000.0] * 16, [-5.0] + [10.0] * 15)
    with pytest.raises(MeasurementError, match="supply_0"):
        benches.demo(tmp_path)


def test_demo_missing_supply_fails(tmp_path):
    write_demo_tables(tmp_path, [4000.0] * 16, [10.0] * 16)
    (tmp_path / "supply_7.txt").unlink()
    with pytest.raises(MeasurementError, match="supply_7"):
        benches.demo(tmp_path)


@pytest.mark.parametrize("bottom, top, worst", [(19.9, 20.25, 20.25), (19.75, 20.1, 19.75)])
def test_gain_spread_keeps_the_sign_of_the_worst(tmp_path, bottom, top, worst):
    gains = np.full(16, 20.0)
    gains[0], gains[15] = bottom, top
    write_gain_tables(tmp_path, gains)
    lines = dict(line.split(" = ") for line in benches.gain_spread(tmp_path))
    assert float(lines["gain_worst_db"]) == pytest.approx(worst, abs=1e-3)


def test_gain_spread_missing_code_fails(tmp_path):
    write_gain_tables(tmp_path, np.full(16, 20.0))
    (tmp_path / "gain_15.txt").unlink()
    with pytest.raises(MeasurementError, match="gain_15"):
        benches.gain_spread(tmp_path)


def write_psrr_tables(folder, supply_gains, codes=(0, 15)):
    """A gain of 10 from the source and a ripple gain rising with frequency from supply_gains[code] at 1 kHz."""
    frequency = np.logspace(1, 4, 61)
    for code in codes:
        write_table(folder / f"psrr_signal_{code}.txt", {"frequency": frequency, "v(out)": np.full(61, 10 + 0j), "v(src)": np.ones(61, complex)})
        ripple = supply_gains[code] * 1j * frequency / 1e3
        write_table(folder / f"psrr_supply_{code}.txt", {"frequency": frequency, "v(out)": ripple, "v(supply)": np.ones(61, complex)})


def test_psrr_of_a_known_ratio(tmp_path):
    # 10 over 0.01 at 1 kHz is 60 dB, and the ripple's gain falls tenfold at 100 Hz
    write_psrr_tables(tmp_path, {0: 0.01, 15: 0.01})
    lines = dict(line.split(" = ") for line in benches.psrr(tmp_path))
    assert float(lines["psrr_1khz_code0_db"]) == pytest.approx(60.0, abs=0.01)
    assert float(lines["psrr_100hz_code15_db"]) == pytest.approx(80.0, abs=0.01)
    assert float(lines["psrr_217hz_code0_db"]) == pytest.approx(60.0 - 20 * np.log10(0.217), abs=0.05)
    assert float(lines["psrr_1khz_db"]) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("bottom, top, worst", [(0.01, 0.002, 60.0), (0.002, 0.01, 60.0), (0.004, 0.001, 67.96)])
def test_psrr_worst_code_in_both_orders(tmp_path, bottom, top, worst):
    write_psrr_tables(tmp_path, {0: bottom, 15: top})
    lines = dict(line.split(" = ") for line in benches.psrr(tmp_path))
    assert float(lines["psrr_1khz_db"]) == pytest.approx(worst, abs=0.01)
    assert float(lines["psrr_1khz_code0_db"]) == pytest.approx(20 - 20 * np.log10(bottom), abs=0.01)
    assert float(lines["psrr_1khz_code15_db"]) == pytest.approx(20 - 20 * np.log10(top), abs=0.01)


def test_psrr_missing_or_garbled_table_fails(tmp_path, capsys):
    write_psrr_tables(tmp_path, {0: 0.01, 15: 0.01})
    (tmp_path / "psrr_supply_15.txt").unlink()
    with pytest.raises(MeasurementError, match="psrr_supply_15.txt: no such table"):
        benches.psrr(tmp_path)
    write_psrr_tables(tmp_path, {0: 0.01, 15: 0.01})
    table = tmp_path / "psrr_signal_0.txt"
    table.write_text(table.read_text().replace("1.00000000e+01", "1.0000000e+O1", 1))
    with pytest.raises(SystemExit) as stop:
        benches.main(["psrr", str(tmp_path)])
    assert stop.value.code == 1
    assert "not numbers" in capsys.readouterr().err


def test_psrr_without_the_ripple_vector_fails(tmp_path):
    write_psrr_tables(tmp_path, {0: 0.01, 15: 0.01})
    frequency = np.logspace(1, 4, 61)
    write_table(tmp_path / "psrr_supply_0.txt", {"frequency": frequency, "v(out)": np.full(61, 0.01 + 0j), "v(vdd)": np.ones(61, complex)})
    with pytest.raises(MeasurementError, match="no vector v\\(supply\\)"):
        benches.psrr(tmp_path)


@pytest.mark.parametrize("first, second", [(7, 13), (13, 7)])
def test_gain_spread_reads_every_code(tmp_path, first, second):
    gains = np.full(16, 20.0)
    gains[first], gains[second] = 19.92, 20.12
    write_gain_tables(tmp_path, gains)
    lines = dict(line.split(" = ") for line in benches.gain_spread(tmp_path))
    assert float(lines["gain_worst_db"]) == pytest.approx(20.12, abs=1e-3)
    assert float(lines[f"gain_db_code{first}"]) == pytest.approx(19.92, abs=1e-3)
    assert len([name for name in lines if name.startswith("gain_db_code")]) == 16
