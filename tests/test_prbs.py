import numpy as np
import pytest

import prbs


def test_period_and_balance():
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    # longest run of ones is seven, of zeros six
    text = "".join(map(str, bits[:127])) * 2
    assert "1111111" in text and "11111111" not in text
    assert "000000" in text and "0000000" not in text


def test_known_alignment_and_errors():
    sent = prbs.prbs7(400)
    received = sent[37:37 + 260].copy()
    assert prbs.compare(received, sent) == (0, 260, 37)
    received[[5, 100, 200]] ^= 1
    assert prbs.compare(received, sent) == (3, 260, 37)


def test_inverted_stream_is_all_wrong():
    sent = prbs.prbs7(400)
    received = 1 - sent[10:10 + 254]
    errors, bits, _ = prbs.compare(received, sent)
    assert bits == 254
    assert errors > 100


def test_bad_inputs_fail():
    sent = prbs.prbs7(300)
    with pytest.raises(ValueError):
        prbs.compare([], sent)
    with pytest.raises(ValueError):
        prbs.compare([0, 1, 2], sent)
    with pytest.raises(ValueError):
        prbs.compare(prbs.prbs7(301), sent)
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)
