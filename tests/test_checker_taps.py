import re
from pathlib import Path

import pytest

CHECKER = Path(__file__).resolve().parent.parent / "rtl" / "elam_checker.sv"
PATTERNS = {7: 6, 15: 14, 31: 28}


def lsb_taps(source):
    """The checker's LSB taps for each pattern order, entry j for symbol j of a half word."""
    taps = {}
    for order in PATTERNS:
        match = re.search(rf"LSB_TAPS_{order} = \{{([^}}]*)\}};", source)
        if match is None:
            raise ValueError(f"no LSB_TAPS_{order} in the checker")
        values = re.findall(r"31'h([0-9A-Fa-f]+)", match.group(1))
        if len(values) != 8:
            raise ValueError(f"LSB_TAPS_{order} holds {len(values)} entries, not 8")
        # the concatenation lists entry 7 first
        taps[order] = [int(value, 16) for value in reversed(values)]
    return taps


def prbs_bits(order, short, count):
    """b[n] = b[n-order] ^ b[n-short] from the all-ones state, as the transmit part runs it."""
    bits = [1] * order
    for _ in range(count):
        bits.append(bits[-order] ^ bits[-short])
    return bits[order:]


def predicted_lsbs(taps, msb, newest):
    """LSBs of the eight symbols ending at index newest, symbol j being newest - j."""
    return [sum(msb[newest - i] for i in range(31) if taps[j] >> i & 1) % 2 for j in range(8)]


@pytest.mark.parametrize("order", sorted(PATTERNS))
def test_lsb_taps_give_the_sent_lsbs(order):
    taps = lsb_taps(CHECKER.read_text())[order]
    bits = prbs_bits(order, PATTERNS[order], 6000)
    msb, lsb = bits[0::2], bits[1::2]
    for newest in range(40, len(msb), 8):
        assert predicted_lsbs(taps, msb, newest) == [lsb[newest - j] for j in range(8)]


def test_swapped_taps_are_caught():
    taps = lsb_taps(CHECKER.read_text())[15]
    swapped = [taps[1], taps[0]] + taps[2:]
    bits = prbs_bits(15, 14, 2000)
    msb, lsb = bits[0::2], bits[1::2]
    assert predicted_lsbs(swapped, msb, 100) != [lsb[100 - j] for j in range(8)]


def test_missing_or_short_taps_fail():
    source = CHECKER.read_text()
    with pytest.raises(ValueError):
        lsb_taps(source.replace("LSB_TAPS_31 =", "LSB_TAPS_30 ="))
    with pytest.raises(ValueError):
        lsb_taps(source.replace("31'h00480020, ", "", 1))
