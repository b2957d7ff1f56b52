"""PRBS7 and PRBS11, Gray-coded PAM4 symbols, driver segment streams and slicer thermometer codes."""

GRAY = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
BITS = {level: pair for pair, level in GRAY.items()}


def _checked(values, allowed, what):
    values = list(values)
    for value in values:
        if isinstance(value, bool) or value not in allowed:
            raise ValueError(f"{what} value {value!r} is not one of {sorted(allowed)}")
    return [int(value) for value in values]


def prbs7(count, seed=0x7F):
    """count bits of PRBS7, x^7 + x^6 + 1, period 127.

    The seed is the 7-bit shift register, stage 1 in bit 0 and stage 7 in bit 6. Each step the
    XOR of stages 7 and 6 is shifted in at stage 1 and is the output bit, so the default seed
    starts with six zeros and the sequence holds one run of seven ones each period.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"bit count {count!r} is not a whole number")
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed < 128:
        raise ValueError(f"seed {seed!r} is not a nonzero 7-bit state")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def prbs11(count, seed=0x7FF):
    """count bits of PRBS11, x^11 + x^9 + 1, period 2047, for the aggressors.

    The seed is the 11-bit shift register, stage 1 in bit 0 and stage 11 in bit 10; each step the
    XOR of stages 11 and 9 is shifted in at stage 1 and is the output bit. A PRBS7 from another seed
    is the victim's own pattern moved in time, so the aggressors take a longer sequence.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"bit count {count!r} is not a whole number")
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed < 2048:
        raise ValueError(f"seed {seed!r} is not a nonzero 11-bit state")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 10) ^ (state >> 8)) & 1
        state = ((state << 1) | new) & 0x7FF
        bits.append(new)
    return bits


def gray_levels(bits):
    """Level indices 0..3 from bits taken in pairs, b1 first."""
    bits = _checked(bits, {0, 1}, "bit")
    if len(bits) % 2:
        raise ValueError(f"odd bit count {len(bits)}")
    return [GRAY[pair] for pair in zip(bits[0::2], bits[1::2])]


def level_bits(levels):
    """Bits, b1 first, of each level index."""
    return [bit for level in _checked(levels, set(BITS), "level") for bit in BITS[level]]


def segment_streams(levels):
    """(msb, lsb) segment streams: MSB = b1, LSB = b1 xor b0, 1 for a segment pulling up."""
    pairs = [BITS[level] for level in _checked(levels, set(BITS), "level")]
    return [b1 for b1, _ in pairs], [b1 ^ b0 for b1, b0 in pairs]


def thermometer(levels):
    """Three slicer streams: level > 0, level > 1, level > 2."""
    levels = _checked(levels, set(BITS), "level")
    return tuple([int(level > rank) for level in levels] for rank in range(3))


def levels_from_thermometer(t0, t1, t2):
    """Level indices from three slicer streams.

    A bubble (a higher slicer up with a lower one down) decodes to -1, which matches no sent
    symbol and so counts as an error in the comparison instead of being rounded to a level.
    """
    streams = [_checked(stream, {0, 1}, "slicer") for stream in (t0, t1, t2)]
    if len({len(stream) for stream in streams}) != 1:
        raise ValueError(f"slicer streams differ in length: {[len(stream) for stream in streams]}")
    levels = []
    for code in zip(*streams):
        level = sum(code)
        levels.append(level if list(code) == [1] * level + [0] * (3 - level) else -1)
    return levels
