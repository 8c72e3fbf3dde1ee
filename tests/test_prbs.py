import itertools

import pytest

from elam.prbs import PERIOD, pam4_symbols, prbs7, symbols_to_bits


def runs(bits):
    """Lengths of the runs of each bit value over one period, taken cyclically."""
    start = next(index for index in range(len(bits)) if bits[index] != bits[index - 1])
    rotated = bits[start:] + bits[:start]
    lengths = {0: [], 1: []}
    for value, group in itertools.groupby(rotated):
        lengths[value].append(len(list(group)))
    return lengths


def test_first_bits_from_all_ones_seed():
    assert prbs7(14) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_period_is_127():
    bits = prbs7(3 * PERIOD)
    assert bits[:PERIOD] == bits[PERIOD:2 * PERIOD] == bits[2 * PERIOD:]
    assert len(set(bits[:PERIOD])) == 2


def test_taps_are_seven_and_six():
    bits = prbs7(2 * PERIOD)
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, len(bits)))
    assert not all(bits[n] == bits[n - 7] ^ bits[n - 1] for n in range(7, len(bits)))


def test_run_lengths_and_balance():
    bits = prbs7(PERIOD)
    lengths = runs(bits)
    assert sum(bits) == 64
    assert lengths[1].count(7) == 1 and max(lengths[1]) == 7
    assert lengths[0].count(6) == 1 and max(lengths[0]) == 6
    assert lengths[1].count(1) == lengths[0].count(1) == 16


def test_other_seeds_are_phases_of_the_same_sequence():
    reference = prbs7(PERIOD)
    doubled = reference + reference
    for seed in (0x01, 0x2A, 0x55):
        bits = prbs7(PERIOD, seed=seed)
        assert bits != reference
        assert any(doubled[shift:shift + PERIOD] == bits for shift in range(PERIOD))


def test_seed_is_the_last_seven_bits_sent():
    bits = prbs7(20)
    seed = int("".join(map(str, bits[:7])), 2)
    assert prbs7(13, seed=seed) == bits[7:]


@pytest.mark.parametrize("count, seed", [(-1, 0x7F), (2.5, 0x7F), (10, 0), (10, 0x80), (10, True)])
def test_prbs7_rejects_bad_arguments(count, seed):
    with pytest.raises(ValueError):
        prbs7(count, seed)


def test_symbols_take_msb_first():
    assert pam4_symbols([0, 0, 0, 1, 1, 0, 1, 1]) == [0, 1, 2, 3]
    assert symbols_to_bits([0, 1, 2, 3]) == [0, 0, 0, 1, 1, 0, 1, 1]


def test_127_symbols_are_two_periods():
    symbols = pam4_symbols(prbs7(4 * PERIOD))
    assert len(pam4_symbols(prbs7(2 * PERIOD))) == PERIOD
    assert symbols[:PERIOD] == symbols[PERIOD:]
    assert sorted(set(symbols)) == [0, 1, 2, 3]


def test_msb_stream_is_prbs7():
    msb = [level >> 1 for level in pam4_symbols(prbs7(4 * PERIOD))]
    assert all(msb[n] == msb[n - 7] ^ msb[n - 6] for n in range(7, len(msb)))


def test_round_trip():
    bits = prbs7(2 * PERIOD, seed=0x13)
    assert symbols_to_bits(pam4_symbols(bits)) == bits


def test_odd_bit_count_fails():
    with pytest.raises(ValueError, match="odd"):
        pam4_symbols(prbs7(PERIOD))


@pytest.mark.parametrize("bits", [[0, 2], [1, -1], [0.5, 1], [True, 0], ["1", "0"]])
def test_garbled_bits_fail(bits):
    with pytest.raises(ValueError, match="bit"):
        pam4_symbols(bits)


@pytest.mark.parametrize("levels", [[4], [-1], [1.5], [None]])
def test_garbled_levels_fail(levels):
    with pytest.raises(ValueError, match="symbol"):
        symbols_to_bits(levels)
