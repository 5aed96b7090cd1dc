import pytest

from pucon import kit


def test_header_names_the_corner_files():
    text = kit.header("ff", 1.89, 125.0, "high", 1.1, "check")
    assert ".temp 125" in text and ".param vdd=1.89" in text and ".param wire=1.1" in text
    assert "parameters_fet_ff.spice" in text and "parameters_res_high.spice" in text
    assert "res_high__cap_high.spice" in text and "corners/ff/specialized_cells.spice" in text
    # the other passive corner's files are not read
    assert "_low" not in text and "low__" not in text


def test_typical_passives_use_the_kits_nom_parameters():
    text = kit.header("tt", 1.8, 27.0, "typical", 1.0, "check")
    assert "parameters_cap_nom.spice" in text and "res_typical__cap_typical.spice" in text


def test_unknown_corners_fail():
    with pytest.raises(FileNotFoundError):
        kit.header("nokit", 1.8, 27.0, "typical", 1.0, "check")
    with pytest.raises(ValueError):
        kit.header("tt", 1.8, 27.0, "middling", 1.0, "check")


def test_missing_models_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        kit.header("tt", 1.8, 27.0, "typical", 1.0, "check")
