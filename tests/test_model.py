import math
import subprocess

import numpy as np
import pytest

from measure import model_bench, model_fit
from measure.waves import MeasurementError
from helpers import card_parameters, write_table

FREQUENCY = np.logspace(0, 5, 51)
OMEGA = 2 * math.pi * FREQUENCY


def test_feedback_values():
    rf, cf, rs, misfit = model_fit.feedback(FREQUENCY, 1 / 900e3 + 1j * OMEGA * 44e-12, np.full(51, 1 / 100e3 + 0j))
    assert rf == pytest.approx(900e3, rel=1e-6)
    assert cf == pytest.approx(44e-12, rel=1e-6)
    assert rs == pytest.approx(100e3, rel=1e-6)
    assert misfit < 1e-9


def test_feedback_with_reversed_current_fails():
    with pytest.raises(MeasurementError, match="not positive"):
        model_fit.feedback(FREQUENCY, -(1 / 900e3 + 1j * OMEGA * 44e-12), np.full(51, 1 / 100e3 + 0j))


def test_amplifier_pole_and_gain():
    a0, wp1, misfit = model_fit.amplifier(FREQUENCY, 5e4 / (1 + 1j * FREQUENCY / 16.0))
    assert a0 == pytest.approx(5e4, rel=1e-6)
    assert wp1 == pytest.approx(2 * math.pi * 16.0, rel=1e-6)
    assert misfit < 1e-9


def test_inverted_amplifier_fails():
    with pytest.raises(MeasurementError, match="inverted"):
        model_fit.amplifier(FREQUENCY, -5e4 / (1 + 1j * FREQUENCY / 16.0))


def test_noise_white_and_flicker():
    density = 50e-9 * np.sqrt(1 + 1000.0 / FREQUENCY)
    en, fc, misfit = model_fit.noise(FREQUENCY, density, 20.0, 4e3)
    assert en == pytest.approx(50e-9, rel=1e-6)
    assert fc == pytest.approx(1000.0, rel=1e-6)
    assert misfit < 1e-6


def test_noise_band_outside_sweep_fails():
    with pytest.raises(MeasurementError, match="fewer than 3 points"):
        model_fit.noise(FREQUENCY, np.full(51, 50e-9), 2e5, 4e5)


def test_swing_distances_keep_their_rails():
    assert model_fit.swing([1.65, 3.1, 1.65, 0.05], 3.3) == pytest.approx((0.05, 0.2))


def test_bandwidth_of_ideal_network():
    # |1 + 9 / (1 + jx)|^2 = 100 / 10^0.3 at the 3 dB point
    level = 100 * 10 ** -0.3
    expected = math.sqrt((100 - level) / (level - 1)) / (2 * math.pi * 900e3 * 44e-12)
    assert model_fit.bandwidth(100e3, 900e3, 44e-12, 1e9, 1e3) == pytest.approx(expected, rel=1e-3)
    assert 20 * math.log10(abs(model_fit.closed_loop(20.0, 100e3, 900e3, 44e-12, 1e9, 1e3))) == pytest.approx(20.0, abs=1e-3)


def test_model_card_round_trip():
    parameters = card_parameters()
    text = model_fit.model_card(parameters, "3d20412-dirty")
    read = model_fit.read_model_card(text)
    assert sorted(read) == sorted(parameters)
    for key, value in parameters.items():
        assert read[key] == pytest.approx(value, rel=1e-6)
    assert model_fit.card_commit(text) == "3d20412-dirty"


def test_model_card_without_a_code_fails():
    parameters = card_parameters()
    parameters["rf"] = parameters["rf"][:15]
    with pytest.raises(MeasurementError, match="not one a code"):
        model_fit.model_card(parameters, "3d20412")
    text = model_fit.model_card(card_parameters(), "3d20412").replace("rs_7=", "rs_7x=")
    with pytest.raises(MeasurementError, match="rs"):
        model_fit.read_model_card(text)


def test_card_without_a_named_commit_is_of_unknown_age():
    text = model_fit.model_card(card_parameters(), None)
    assert model_fit.read_model_card(text)["cf"] == pytest.approx(44e-12)
    with pytest.raises(MeasurementError, match="names no commit"):
        model_fit.card_commit(text)
    # a card from before the stamp
    with pytest.raises(MeasurementError, match="names no commit"):
        model_fit.card_commit(text.split("\n", 1)[1])
    with pytest.raises(MeasurementError, match="without spaces"):
        model_fit.model_card(card_parameters(), "3d20412 with changes")


def test_tree_commit_is_the_one_git_describes(tmp_path):
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=model_bench.ROOT, capture_output=True, text=True)
    assert described.returncode == 0
    assert model_bench.tree_commit() == described.stdout.strip()
    assert model_bench.tree_commit(tmp_path) is None


def write_blocks(folder, swings):
    """Tables of an ideal preamplifier at every code; swings maps code 0 and 15 to (lowest, highest) out."""
    for code in range(16):
        scale = 12 ** ((15 - code) / 15)
        rs, rf = 100e3 * scale, 900e3 * scale
        write_table(folder / f"rdac_{code}.txt", {"frequency": FREQUENCY, "i(vout)": 1 / rf + 1j * OMEGA * 44e-12,
                                                  "i(vvcm)": np.full(51, 1 / rs + 0j)})
        write_table(folder / f"open_loop_{code}.txt", {"frequency": FREQUENCY, "v(out)": 5e4 / (1 + 1j * FREQUENCY / (16 / scale)),
                                                       "v(inp)": np.ones(51, complex)})
        write_table(folder / f"noise_{code}.txt", {"frequency": FREQUENCY, "inoise_spectrum": 50e-9 * np.sqrt(scale) * np.sqrt(1 + 500 / FREQUENCY)})
        write_table(folder / f"supply_{code}.txt", {"vdd": [3.3], "i(vvdd)": [-40e-6 / scale]})
        write_table(folder / f"logic_{code}.txt", {"time": [0, 1e-6, 2e-6], "i(vvdd)": [-1e-9] * 3, "i(vvdl)": [-2e-12] * 3})
    time = np.linspace(0, 20e-3, 201)
    for code, (low, high) in swings.items():
        out = 1.65 + (high - 1.65) * np.clip(np.sin(2 * math.pi * 50 * time), 0, None) + (1.65 - low) * np.clip(np.sin(2 * math.pi * 50 * time), None, 0)
        write_table(folder / f"swing_{code}.txt", {"time": time, "v(inp)": 1.65 + 0.25 * np.sin(2 * math.pi * 50 * time),
                                                   "v(vcm)": np.full(201, 1.65), "v(out)": out})


@pytest.mark.parametrize("swings", [{0: (0.05, 3.2), 15: (0.15, 3.25)}, {0: (0.15, 3.25), 15: (0.05, 3.2)}])
def test_fit_takes_the_tighter_swing_in_both_orders(tmp_path, swings):
    write_blocks(tmp_path, swings)
    parameters, lines = model_bench.fit(tmp_path, 3.3)
    assert parameters["swing_low"] == pytest.approx(0.15, abs=1e-3)
    assert parameters["swing_high"] == pytest.approx(0.1, abs=1e-3)
    assert parameters["rs"][0] == pytest.approx(1.2e6, rel=1e-6)
    assert parameters["wp1"][15] == pytest.approx(2 * math.pi * 16, rel=1e-6)
    assert parameters["iq"][15] == pytest.approx(40e-6 + 1e-9, rel=1e-6)
    assert parameters["ivdl"] == pytest.approx(2e-12)
    assert "en_nv_code15 = 50" in lines


def test_fit_with_a_missing_code_fails(tmp_path):
    write_blocks(tmp_path, {0: (0.05, 3.2), 15: (0.05, 3.2)})
    (tmp_path / "noise_9.txt").unlink()
    with pytest.raises(MeasurementError, match="noise_9.txt: no such table"):
        model_bench.fit(tmp_path, 3.3)


def test_fit_with_a_poor_amplifier_fails(tmp_path):
    write_blocks(tmp_path, {0: (0.05, 3.2), 15: (0.05, 3.2)})
    two_poles = 5e4 / ((1 + 1j * FREQUENCY / 16) * (1 + 1j * FREQUENCY / 2e3))
    write_table(tmp_path / "open_loop_4.txt", {"frequency": FREQUENCY, "v(out)": two_poles, "v(inp)": np.ones(51, complex)})
    with pytest.raises(MeasurementError, match="poor fit: open-loop gain"):
        model_bench.fit(tmp_path, 3.3)


def test_core_is_read_from_the_top_level():
    text = model_bench.core_subcircuit((model_bench.ROOT / "circuits" / "astmic.sp").read_text())
    assert text.startswith(".subckt astmic_core")
    assert "xdda vdd vss inp inn fb vcm out ibias itest dda" in text
    assert "xsequencer" not in text
    with pytest.raises(MeasurementError, match="no .subckt astmic_core"):
        model_bench.core_subcircuit(".subckt astmic vdd\n.ends astmic\n")


def test_transient_operating_point_voids_a_run():
    assert model_bench.log_faults("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") == []
    assert model_bench.log_faults("Warning: source stepping failed\nNote: Transient op started\n") == ["Transient op started"]
    assert model_bench.log_faults("Error: no such vector v(out)\n")


def test_command_without_signoff_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit) as stop:
        model_bench.main([str(tmp_path)])
    assert stop.value.code == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def bottom_tables(folder, transistor_hz, model_hz, model_gain=10.0):
    frequency = np.logspace(1, 4, 151)
    for stem, corner, gain in (("core_bottom", transistor_hz, 10.0), ("model_bottom", model_hz, model_gain)):
        write_table(folder / f"{stem}.txt", {"frequency": frequency, "v(out)": gain / (1 + 1j * frequency / corner),
                                             "v(src)": np.ones(151, complex)})
    return model_bench._table(folder, "core_bottom"), model_bench._table(folder, "model_bottom")


def test_bottom_comparison_of_equal_responses(tmp_path):
    transistor, model = model_bench.bottom_comparison(*bottom_tables(tmp_path, 330.0, 330.0), 330.0)
    assert transistor == pytest.approx(20 - 10 * math.log10(2), abs=0.002)
    assert model == pytest.approx(transistor, abs=1e-6)


@pytest.mark.parametrize("model_hz, model_gain", [(660.0, 10.0), (165.0, 10.0), (330.0, 5.0)])
def test_bottom_comparison_sees_the_model_pole_and_gain(tmp_path, model_hz, model_gain):
    transistor, model = model_bench.bottom_comparison(*bottom_tables(tmp_path, 330.0, model_hz, model_gain), 330.0)
    assert transistor == pytest.approx(20 - 10 * math.log10(2), abs=0.002)
    assert model == pytest.approx(20 * math.log10(model_gain / abs(1 + 330j / model_hz)), abs=0.002)
    assert abs(model - transistor) > 2.0


def test_bottom_comparison_on_other_sweeps_fails(tmp_path):
    core, _ = bottom_tables(tmp_path, 330.0, 330.0)
    write_table(tmp_path / "model_bottom.txt", {"frequency": np.logspace(1, 4, 31), "v(out)": np.full(31, 10 + 0j),
                                                "v(src)": np.ones(31, complex)})
    with pytest.raises(MeasurementError, match="not the transistors'"):
        model_bench.bottom_comparison(core, model_bench._table(tmp_path, "model_bottom"), 330.0)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        model_bench.bottom_comparison(core, core, 20e3)
    (tmp_path / "core_bottom.txt").unlink()
    with pytest.raises(MeasurementError, match="no such table"):
        model_bench._table(tmp_path, "core_bottom")


def test_bottom_frequency_is_the_fitted_models(tmp_path):
    write_blocks(tmp_path, {0: (0.05, 3.2), 15: (0.05, 3.2)})
    parameters, _ = model_bench.fit(tmp_path, 3.3)
    # 10.8 Mohm and 44 pF, less a few percent for a loop gain of about 20 there
    level = 100 * 10 ** -0.3
    expected = math.sqrt((100 - level) / (level - 1)) / (2 * math.pi * 10.8e6 * 44e-12)
    assert model_fit.code_bandwidth(parameters, 0) == pytest.approx(expected, rel=0.05)
    assert model_fit.code_bandwidth(parameters, 15) / model_fit.code_bandwidth(parameters, 0) == pytest.approx(12, rel=0.02)
