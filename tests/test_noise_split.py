import math
from pathlib import Path

import numpy as np
import pytest

from measure import benches, noise_split
from measure.waves import MeasurementError
from helpers import write_raw, write_table

FREQUENCY = np.logspace(1, math.log10(20e3), 133)
GAIN = 10 / np.abs(1 + 1j * FREQUENCY / 50e3)
WHITE_BAND = 4000.0 - 20.0
FLICKER_BAND = math.log(4000.0 / 20.0)

# input powers over 20 Hz to 4 kHz in V^2, (device, generator): power, flicker as 1/f
CONTRIBUTIONS = {
    ("n.xdut.xdda.xinp.nsg13_hv_pmos", "idid"): 4e-12,
    ("n.xdut.xdda.xinp.nsg13_hv_pmos", "flicker"): 2e-12,
    ("n.xdut.xdda.xfbn.nsg13_hv_pmos", "flicker"): 1e-12,
    ("n.xdut.xdda.xmirror.nsg13_hv_nmos", "idid"): 1.5e-12,
    ("n.xdut.xdda.xmirror.nsg13_hv_nmos", "flicker"): 0.5e-12,
    ("n.xdut.xdda.xdegen.nr1", "body thermal noise"): 0.3e-12,
    ("n.xdut.xdda.xdegen.nr1", "body 1/f noise"): 0.2e-12,
    ("n.xdut.xrdac.xrs_fixed.nr1", "body thermal noise"): 0.25e-12,
    ("n.xdut.xrdac.xss3n.nsg13_hv_nmos", "idid"): 0.05e-12,
    ("n.xdut.xrdac.xrf14_1.nr1", "end 1 resistance thermal noise"): 0.1e-12,
    ("rsource", "thermal"): 0.08e-12,
    ("rsource", "1overf"): 0.0,
    ("n.xdut.xidac.xbase.nsg13_hv_nmos", "igig"): 0.02e-12,
}
TOTAL = sum(CONTRIBUTIONS.values())
EXPECTED = {"quad": (4.0, 3.0), "mirror": (1.5, 0.5), "degeneration": (0.3, 0.2), "rs": (0.3, 0.0), "rf": (0.1, 0.0),
            "source": (0.08, 0.0), "rest": (0.02, 0.0)}


def input_power(device_generator, power):
    if device_generator[1] in noise_split.FLICKER:
        return power / FLICKER_BAND / FREQUENCY
    return np.full_like(FREQUENCY, power / WHITE_BAND)


def write_split(folder, code=15, contributions=None, mislabel=None, top_hz=None):
    """A noise_{code}.raw with every generator's output spectrum and each device's total, and its gain table."""
    contributions = CONTRIBUTIONS if contributions is None else contributions
    columns = {}
    devices = {}
    for (device, generator), power in contributions.items():
        spectrum = input_power((device, generator), power) * GAIN ** 2
        columns[f"onoise_{device}_{generator}"] = np.sqrt(spectrum)
        devices[device] = devices.get(device, 0) + spectrum
    for device, spectrum in devices.items():
        columns[f"onoise_{device}"] = np.sqrt(spectrum * (4 if device == mislabel else 1))
    output = sum(devices.values())
    names = ["frequency", "inoise_spectrum", *sorted(columns), "onoise_spectrum"]
    data = np.column_stack([FREQUENCY, np.sqrt(output) / GAIN, *(columns[name] for name in sorted(columns)), np.sqrt(output)])
    write_raw(folder / f"noise_{code}.raw", names, data)
    response = 10 / (1 + 1j * FREQUENCY / (top_hz or 50e3))
    write_table(folder / f"gain_{code}.txt", {"frequency": FREQUENCY, "v(out)": response, "v(src)": np.ones_like(response)})


def test_known_shares_at_the_top_code(tmp_path):
    write_split(tmp_path)
    result = noise_split.code_split(tmp_path, 15)
    assert result["band"] == (20.0, 4000.0)
    assert result["total"] == pytest.approx(TOTAL, rel=1e-3)
    assert abs(result["closure"]) < 1e-9
    table = noise_split.shares(result["powers"], result["total"])
    for key, (white, flicker) in EXPECTED.items():
        assert table[key]["white"] == pytest.approx(100 * white * 1e-12 / TOTAL, abs=0.02), key
        assert table[key]["flicker"] == pytest.approx(100 * flicker * 1e-12 / TOTAL, abs=0.02), key
    assert result["counts"] == {"quad": 2, "mirror": 1, "degeneration": 1, "rs": 2, "rf": 1, "source": 1, "rest": 1}


def test_bottom_code_uses_its_own_band(tmp_path):
    write_split(tmp_path, code=0, top_hz=300.0)
    result = noise_split.code_split(tmp_path, 0)
    top = benches.own_bandwidth(noise_split.read_table(tmp_path / "gain_0.txt"), "gain_0")
    assert result["band"] == (20.0, top)
    assert 290 < top < 310
    white, flicker = (top - 20) / WHITE_BAND, math.log(top / 20) / FLICKER_BAND
    expected = {key: (w * white + f * flicker) * 1e-12 for key, (w, f) in EXPECTED.items()}
    total = sum(expected.values())
    assert result["total"] == pytest.approx(total, rel=1e-3)
    table = noise_split.shares(result["powers"], result["total"])
    for key, power in expected.items():
        assert sum(table[key].values()) == pytest.approx(100 * power / total, abs=0.02), key


def test_figures_name_every_group_and_close(tmp_path):
    for code in noise_split.CODES:
        write_split(tmp_path, code=code, top_hz=300.0 if code == 0 else None)
    lines = dict(line.split(" = ") for line in noise_split.figures([noise_split.code_split(tmp_path, code) for code in noise_split.CODES]))
    assert float(lines["noise_uvrms_code15"]) == pytest.approx(math.sqrt(TOTAL) * 1e6, rel=1e-3)
    assert float(lines["source_white_pct_code15"]) == pytest.approx(100 * 0.08e-12 / TOTAL, abs=0.01)
    assert abs(float(lines["closure_ppm_code0"])) < 1e-3
    total = sum(float(value) for name, value in lines.items() if name.endswith("_pct_code15"))
    assert total == pytest.approx(100.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(3.0, 1.0), (1.0, 3.0)])
def test_largest_group_in_both_orders(first, second):
    powers = {"quad": {"white": first, "flicker": 0.5}, "mirror": {"white": second, "flicker": 0.5}}
    assert noise_split.largest(powers) == ("quad" if first > second else "mirror")


@pytest.mark.parametrize("white, flicker", [(2.0, 1.0), (1.0, 2.0)])
def test_largest_adds_white_and_flicker(white, flicker):
    powers = {"quad": {"white": white, "flicker": flicker}, "rs": {"white": 2.5, "flicker": 0.0}}
    assert noise_split.largest(powers) == "quad"


def test_closure_keeps_its_sign():
    powers = {"quad": {"white": 1.0, "flicker": 0.5}, "rs": {"white": 0.5, "flicker": 0.0}}
    assert noise_split.closure(powers, 2.2) == pytest.approx(-0.2 / 2.2)
    assert noise_split.closure(powers, 1.8) == pytest.approx(0.2 / 1.8)


def test_instance_paths():
    assert noise_split.instance("n.xdut.xdda.xinp.nsg13_hv_pmos") == "xdut.xdda.xinp"
    assert noise_split.instance("r.xdut.xrdac.xcf1.r1") == "xdut.xrdac.xcf1"
    assert noise_split.instance("rsource") == "rsource"
    assert noise_split.group_of("n.xdut.xdda.xmirrorout.nsg13_hv_nmos") == "mirror"
    assert noise_split.group_of("n.xdut.xdda.xmaster.nsg13_hv_pmos") == "rest"
    assert noise_split.group_of("r.xdut.xrdac.xcf1.r1") == "rest"


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such raw file"):
        noise_split.code_split(tmp_path, 15)


ASCII_RAW = """Title: * noise_split written in ascii
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+01
\t1.0e-08
\t1.0e-07

 1\t2.0e+04
\t1.0e-08
\t1.0e-07
"""


def test_ascii_raw_fails(tmp_path):
    (tmp_path / "noise_15.raw").write_text(ASCII_RAW)
    with pytest.raises(MeasurementError, match="no binary section"):
        noise_split.read_raw(tmp_path / "noise_15.raw")


def test_truncated_raw_fails(tmp_path):
    write_split(tmp_path)
    path = tmp_path / "noise_15.raw"
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasurementError, match="bytes of data"):
        noise_split.read_raw(path)


def test_complex_raw_fails(tmp_path):
    write_raw(tmp_path / "noise_15.raw", ["frequency", "inoise_spectrum"], np.ones((2, 2)), flags="complex")
    with pytest.raises(MeasurementError, match="not a real plot"):
        noise_split.read_raw(tmp_path / "noise_15.raw")


def test_unknown_generator_fails(tmp_path):
    write_split(tmp_path, contributions=CONTRIBUTIONS | {("n.xdut.xdda.xinp.nsg13_hv_pmos", "popcorn"): 1e-13})
    with pytest.raises(MeasurementError, match="'popcorn'"):
        noise_split.code_split(tmp_path, 15)


def test_device_total_unlike_its_generators_fails(tmp_path):
    write_split(tmp_path, mislabel="n.xdut.xdda.xmirror.nsg13_hv_nmos")
    with pytest.raises(MeasurementError, match="xmirror.*do not add up"):
        noise_split.code_split(tmp_path, 15)


def test_empty_required_group_fails(tmp_path):
    contributions = {key: value for key, value in CONTRIBUTIONS.items() if "xinp" not in key[0] and "xfbn" not in key[0]}
    write_split(tmp_path, contributions=contributions)
    with pytest.raises(MeasurementError, match="no device in group quad"):
        noise_split.code_split(tmp_path, 15)


def test_no_device_spectra_fails(tmp_path):
    data = np.column_stack([FREQUENCY, np.full_like(FREQUENCY, 1e-8), np.full_like(FREQUENCY, 1e-7)])
    write_raw(tmp_path / "noise_15.raw", ["frequency", "inoise_spectrum", "onoise_spectrum"], data)
    with pytest.raises(MeasurementError, match="summary argument"):
        noise_split.code_split(tmp_path, 15)


def test_garbled_bench_log_fails(tmp_path):
    (tmp_path / "post.log").write_text("noise_uvrms = 3.99\nnoise_own_band_uvrms_code0 = abc\n")
    with pytest.raises(MeasurementError, match="has the value 'abc', not a number"):
        noise_split.bench_totals(tmp_path)
    (tmp_path / "post.log").write_text("noise_uvrms = 3.99\n")
    with pytest.raises(MeasurementError, match="noise_own_band_uvrms_code0"):
        noise_split.bench_totals(tmp_path)


def test_command_fails_on_an_empty_folder(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        noise_split.main([str(tmp_path)])
    assert stop.value.code == 1
    assert "Error: noise_split" in capsys.readouterr().err
