import numpy as np
import pytest

from slotdriver.prbs import align, prbs7, words


def test_period_and_recurrence():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert np.count_nonzero(bits[:127]) == 64
    n = np.arange(7, len(bits))
    assert np.array_equal(bits[n], bits[n - 6] ^ bits[n - 7])

    # 127 is prime, so a shorter period could only be a constant stream
    assert len(set(bits[:127])) == 2


def test_seed_gives_first_bits_lsb_first():
    assert list(prbs7(7, state=0x01)) == [1, 0, 0, 0, 0, 0, 0]
    assert list(prbs7(7, state=0x40)) == [0, 0, 0, 0, 0, 0, 1]
    assert list(prbs7(16)) == [1] * 7 + [0] * 6 + [1, 0, 0]


def test_every_seed_is_a_phase_of_one_sequence():
    reference = prbs7(254)
    phases = set()
    for state in range(1, 128):
        found = align(prbs7(127, state))
        assert found.errors == 0
        phases.add(found.offset)
        assert np.array_equal(prbs7(20, state), reference[found.offset:found.offset + 20])
    assert len(phases) == 127


def test_words_pack_earliest_bit_at_bit_0():
    assert words(1) == [0x207F]
    stream = prbs7(16 * 9)
    packed = words(9)
    assert len(packed) == 9
    for index, word in enumerate(packed):
        assert [(word >> k) & 1 for k in range(16)] == list(stream[16 * index:16 * index + 16])
    assert words(2, state=0x01)[0] & 0x7F == 0x01


def test_align_finds_shift_and_error_count():
    stream = np.tile(prbs7(127), 4)
    received = stream[40:340].copy()
    found = align(received)
    assert (found.offset, found.errors, found.checked) == (40, 0, 300)

    received[[3, 150, 299]] ^= 1
    found = align(received)
    assert (found.offset, found.errors, found.checked) == (40, 3, 300)

    later = align(stream[90:390])
    assert later.offset == 90


def test_align_counts_errors_in_the_first_bits_too():
    received = np.tile(prbs7(127), 2)[5:205].copy()
    received[:4] ^= 1
    found = align(received)
    assert (found.offset, found.errors) == (5, 4)


def test_align_refuses_bad_input():
    with pytest.raises(ValueError):
        align(prbs7(13))
    with pytest.raises(ValueError):
        align(np.array([0, 1, 2] * 10))
    with pytest.raises(ValueError):
        align(np.zeros((2, 20), dtype=int))
    with pytest.raises(ValueError):
        prbs7(10, state=0)
    with pytest.raises(ValueError):
        prbs7(10, state=128)
