import random

import pytest

from rxbench import prbs


def test_first_bits_from_the_all_ones_seed():
    # b[n] = b[n-6] xor b[n-7] with b[-7..-1] = 1, worked by hand
    assert prbs.prbs7(16, seed=0x7F) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def test_recurrence_holds_over_two_periods():
    bits = prbs.prbs7(254)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 254))


def test_period_is_127():
    bits = prbs.prbs7(254)
    assert bits[127:] == bits[:127]
    assert sum(bits[:127]) == 64
    # 127 is prime, so the only shorter period would be a constant stream
    assert len(set(bits[:127])) == 2


def test_zero_seed_is_refused():
    with pytest.raises(prbs.PrbsError):
        prbs.prbs7(10, seed=0)


def test_clean_stream_at_any_phase():
    bits = prbs.prbs7(400)[45:345]
    assert prbs.count_errors(bits) == (0, 45)


def test_planted_single_error_counts_one():
    bits = prbs.prbs7(300)[10:]
    bits[150] ^= 1
    assert prbs.count_errors(bits) == (1, 10)


def test_error_in_the_first_bits_does_not_move_the_phase():
    bits = prbs.prbs7(270)
    bits[2] ^= 1
    bits[200] ^= 1
    assert prbs.count_errors(bits) == (2, 0)


def test_numpy_style_integers_are_bits():
    import numpy as np
    bits = np.array(prbs.prbs7(64), dtype=np.int64)
    assert prbs.count_errors(bits) == (0, 0)


@pytest.mark.parametrize("bits", [
    [],
    None,
    [0, 1] * 5,
    [0, 1] * 100,
    [0] * 200,
    [1 - b for b in prbs.prbs7(200)],
    [random.Random(7).getrandbits(1) for _ in range(300)],
])
def test_missing_or_garbled_stream_raises(bits):
    with pytest.raises(prbs.PrbsError):
        prbs.count_errors(bits)


@pytest.mark.parametrize("bad", [2, 0.5, "1", None])
def test_a_value_that_is_not_a_bit_raises(bad):
    bits = prbs.prbs7(64)
    bits[20] = bad
    with pytest.raises(prbs.PrbsError):
        prbs.count_errors(bits)
