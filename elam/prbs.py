import numbers

PERIOD = 127


def prbs7(count, seed=0x7F):
    """PRBS7 bits of x^7 + x^6 + 1 from a Fibonacci register.

    The seed holds the seven bits sent before the first one, newest in bit 0.
    Each new bit is bit 6 xor bit 5 of the register, so b[n] = b[n-7] ^ b[n-6],
    and it is sent and shifted in at bit 0. Other seeds give the same sequence
    at another phase.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"prbs7: count must be a non-negative integer, got {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed <= 0x7F:
        raise ValueError(f"prbs7: seed must be an integer from 1 to 127, got {seed!r}")

    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pam4_symbols(bits):
    """Levels 0..3 from consecutive bit pairs, MSB first (level = 2 MSB + LSB)."""
    bits = _integers("pam4_symbols", "bit", bits, 1)
    if len(bits) % 2:
        raise ValueError(f"pam4_symbols: odd number of bits ({len(bits)})")
    return [2 * bits[index] + bits[index + 1] for index in range(0, len(bits), 2)]


def symbols_to_bits(levels):
    """Bit pairs, MSB first, from levels 0..3."""
    bits = []
    for level in _integers("symbols_to_bits", "symbol", levels, 3):
        bits += [level >> 1, level & 1]
    return bits


def _integers(caller, noun, values, largest):
    checked = []
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value <= largest:
            raise ValueError(f"{caller}: {noun} {index} is {value!r}, not an integer 0..{largest}")
        checked.append(int(value))
    return checked
