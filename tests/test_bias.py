import tomllib
from pathlib import Path

import pytest

from precella import bias

ROOT = Path(__file__).resolve().parents[1]


def test_resistor_follows_the_model_card():
    # tc1 = -1.47e-3 - 5e-7 * 2000 and tc2 = 2.7e-6 give +17.8 % and -21.6 %
    assert bias.TC1 == pytest.approx(-2.47e-3)
    assert bias.resistance_ratio(27) == 1
    assert bias.resistance_ratio(-40) == pytest.approx(1.178, abs=5e-4)
    assert bias.resistance_ratio(125) == pytest.approx(0.784, abs=5e-4)


def test_current_scale_by_hand():
    # 398.15 / 300.15 = 1.3265, and over R(125 C) / R(27 C) = 0.7839 it is 1.692
    assert bias.current_scale(27) == 1
    assert bias.current_scale(125) == pytest.approx(1.3265, abs=1e-4)
    assert bias.current_scale(125, silicon=True) == pytest.approx(1.692, abs=1e-3)
    assert bias.current_scale(-40) == pytest.approx(0.7768, abs=1e-4)
    assert bias.current_scale(-40, silicon=True) == pytest.approx(0.6596, abs=1e-4)


def test_below_absolute_zero_is_refused():
    with pytest.raises(ValueError, match="absolute zero"):
        bias.current_scale(-300)


def test_primitive_corners_carry_the_bias_current():
    config = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())
    assert config["corner"]
    for corner in config["corner"]:
        params = corner["params"]
        assert params["iscale"] == pytest.approx(bias.current_scale(corner["temp"]), abs=1e-4), corner["name"]
        assert params["iscale_si"] == pytest.approx(bias.current_scale(corner["temp"], silicon=True),
                                                    abs=1e-4), corner["name"]
