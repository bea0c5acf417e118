import math

import numpy as np
import pytest

from measure import model_fit, records
from measure.waves import MeasurementError
from helpers import card_parameters

# a code's bandwidth rises by 12^(1/15) a step from 333 Hz
BANDWIDTHS = [333.3 * 12 ** (code / 15) for code in range(16)]


def test_code_follows_the_tone_with_margin():
    for margin in records.MARGINS:
        rises = records.code_rises(BANDWIDTHS, margin)
        time = np.linspace(0, records.DURATION_S, 2001)
        codes = records.code_at(time, rises)
        tone = records.chirp_frequency(time)
        for when, code, frequency in zip(time, codes, tone):
            covered = [index for index, width in enumerate(BANDWIDTHS) if width >= margin * frequency * (1 + 1e-9)]
            expected = covered[0] if covered else 15
            near_edge = any(rise is not None and abs(when - rise) < 1e-6 for rise in rises)
            assert code == expected or near_edge


def test_code_starts_at_zero_and_reaches_fifteen():
    rises = records.code_rises(BANDWIDTHS, 2)
    assert records.code_at([0.0], rises)[0] == 0
    assert records.code_at([records.DURATION_S], rises)[0] == 15
    # with m = 1, code 15 covers the tone up to 4 kHz, so its pin 14 rises only once the tone passes f(14)
    assert records.code_rises(BANDWIDTHS, 1)[14] == pytest.approx(records.DURATION_S * math.log(BANDWIDTHS[14] / 100) / math.log(40))


def test_falling_bandwidths_fail():
    with pytest.raises(MeasurementError, match="rise with the code"):
        records.code_rises(BANDWIDTHS[::-1], 1)


def test_code_sources_hold_each_pin():
    text = records.code_sources([0.0, 1.5] + [None] * 13, 1.2)
    assert "Va0 a0 0 1.2\n" in text
    assert "Va1 a1 0 pwl(0 0 1.5 0 1.500001 1.2)" in text
    assert "Va14 a14 0 0\n" in text
    assert "Va16 a16 0 0" in text


def test_tone_gain_and_current_fraction():
    time = np.linspace(0, 0.5, 200001)
    # 3 dB down and lagging by 40 degrees, on an offset
    out = 1.65 + 10 ** (17 / 20) * records.LEVEL_VRMS * math.sqrt(2) * np.sin(records.chirp_phase(time) - math.radians(40))
    current = np.where(time < 0.25, 10e-6, 30e-6)
    figures = records.chirp_figures(time, out, current, 40e-6)
    assert figures["mean_loss_db"] == pytest.approx(3.0, abs=0.01)
    assert figures["worst_loss_db"] == pytest.approx(3.0, abs=0.01)
    assert 100 < figures["worst_hz"] < 100 * 40 ** (0.5 / records.DURATION_S)
    assert figures["fraction"] == pytest.approx((10 * 0.2 + 30 * 0.25) / 0.45 / 40, rel=0.01)


def test_worst_loss_is_found_late_and_early():
    time = np.linspace(0, 0.5, 200001)
    clean = records.LEVEL_VRMS * math.sqrt(2) * 10 * np.sin(records.chirp_phase(time))
    for dip in (0.13, 0.41):
        # 6 dB down for one window
        out = np.where((time >= dip) & (time < dip + records.WINDOW_S), clean / 2, clean)
        figures = records.chirp_figures(time, out, np.full_like(time, 1e-6), 1e-6)
        assert figures["worst_loss_db"] == pytest.approx(6.02, abs=0.3)
        assert figures["worst_hz"] == pytest.approx(records.chirp_frequency(dip + records.WINDOW_S / 2), rel=0.02)


def test_unknown_corner_and_missing_fit_fail(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as stop:
        records.main(["chirp", "--corners", "nokit"])
    assert stop.value.code == 1
    assert "unknown corner nokit" in capsys.readouterr().err
    monkeypatch.setattr(records, "FIT_FOLDER", tmp_path)
    with pytest.raises(MeasurementError, match="no fit"):
        records.read_corner("typical")


def write_card(folder, corner, commit):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / corner / "model_card.sp").write_text(model_fit.model_card(card_parameters(), commit))


def test_fit_commits_are_read_from_the_cards(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "FIT_FOLDER", tmp_path)
    write_card(tmp_path, "typical", "9414edc")
    write_card(tmp_path, "slow_cold", "9414edc-dirty")
    assert records.fit_commits(["slow_cold", "typical"]) == {"slow_cold": "9414edc-dirty", "typical": "9414edc"}


def test_a_card_without_its_commit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "FIT_FOLDER", tmp_path)
    write_card(tmp_path, "typical", None)
    with pytest.raises(MeasurementError, match="typical/model_card.sp: model card: its first line names no commit"):
        records.fit_commits(["typical"])
    with pytest.raises(MeasurementError, match="no fit"):
        records.fit_commits(["fast_hot"])


@pytest.mark.parametrize("changed, named", [({"doc/chirp.md", "doc/chirp.png"}, "75f269d"),
                                             ({"doc/chirp.md", "circuits/rdac.sp"}, "75f269d-dirty")])
def test_record_files_alone_leave_the_commit_clean(monkeypatch, changed, named):
    monkeypatch.setattr(records, "tree_commit", lambda: "75f269d-dirty")
    monkeypatch.setattr(records, "changed_files", lambda: changed)
    assert records.commit() == named


def test_run_line_names_the_record_and_its_fits(monkeypatch):
    monkeypatch.setattr(records, "tree_commit", lambda: "75f269d")
    same = records.run_line("make chirp", {"typical": "9414edc", "slow_cold": "9414edc", "fast_hot": "9414edc"})
    assert "from commit 75f269d by `make chirp`, with the model fitted at commit 9414edc at every corner." in same
    one = records.run_line("make thd_record", {"fast_hot": "9414edc"})
    assert one.endswith("with the model fitted at commit 9414edc at fast_hot.")
    mixed = records.run_line("make noise_record", {"typical": "9414edc", "fast_hot": "770338d-dirty"})
    assert mixed.endswith("fitted at commits 9414edc (typical), 770338d-dirty (fast_hot).")
    monkeypatch.setattr(records, "tree_commit", lambda: None)
    with pytest.raises(MeasurementError, match="can't name the commit"):
        records.run_line("make chirp", {"typical": "9414edc"})
