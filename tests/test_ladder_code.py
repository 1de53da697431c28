import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ladder_code  # noqa: E402


@pytest.mark.parametrize("code, bits", [
    (0, "10000000"), ("+0", "10000000"), ("-0", "01111111"), (-0.0, "01111111"),
    (5, "10000101"), (-5, "01111010"), (127, "11111111"), (-127, "00000000"),
    (64, "11000000"), (-64, "00111111"), (-1, "01111110")])
def test_known_bits(code, bits):
    assert ladder_code.ladder_bits(code) == [int(bit) for bit in bits]


def test_steps_are_monotonic():
    codes = ["-0"] + list(range(-127, 0)) + list(range(128))
    ladders = sorted(ladder_code.ladder_code(code) for code in codes)
    assert ladders == list(range(256))
    assert ladder_code.ladder_code(0) - ladder_code.ladder_code("-0") == 1
    assert ladder_code.ladder_code(1) - ladder_code.ladder_code(-1) == 3


@pytest.mark.parametrize("bad", [128, -128, 2.5, "x", "-", "", None, True, float("nan"), "1.0"])
def test_bad_codes_raise(bad):
    with pytest.raises(ladder_code.CodeError):
        ladder_code.ladder_bits(bad)


def test_sign_and_magnitude():
    assert ladder_code.sign_and_magnitude("-0") == (0, 0)
    assert ladder_code.sign_and_magnitude(-17) == (0, 17)
    assert ladder_code.sign_and_magnitude(17) == (1, 17)


def test_pin_names():
    assert ladder_code.pin_names("ep") == [f"ep_t{bit}" for bit in range(7, -1, -1)]
