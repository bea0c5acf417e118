import math

import numpy as np
import pytest

from measure import model_bench, model_fit
from measure.waves import MeasurementError
from helpers import write_table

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


def card_parameters():
    parameters = {key: [float(code + 1) for code in range(16)] for key in model_fit.PER_CODE}
    return parameters | {"cf": 44e-12, "swing_low": 0.1, "swing_high": 0.2, "ivdl": 1e-12}


def test_model_card_round_trip():
    parameters = card_parameters()
    read = model_fit.read_model_card(model_fit.model_card(parameters))
    assert sorted(read) == sorted(parameters)
    for key, value in parameters.items():
        assert read[key] == pytest.approx(value, rel=1e-6)


def test_model_card_without_a_code_fails():
    parameters = card_parameters()
    parameters["rf"] = parameters["rf"][:15]
    with pytest.raises(MeasurementError, match="not one a code"):
        model_fit.model_card(parameters)
    text = model_fit.model_card(card_parameters()).replace("rs_7=", "rs_7x=")
    with pytest.raises(MeasurementError, match="rs"):
        model_fit.read_model_card(text)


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
