"""Bit-true model of the correction stage, used to turn comparator decisions into codes.

Decision bits: d[0..15] fine, d[16] qf, d[17] if, d[18] g4r, d[19] g5r, d[20] in range.
"""

FINE = 16
QF, IF, G4R, G5R, INR = 16, 17, 18, 19, 20
WIDTH = 21


def gray_to_binary(gray):
    value = 0
    for bit in range(5, -1, -1):
        value = (value << 1) | (((value & 1) ^ (gray >> bit)) & 1)
    return value


def binary_to_gray(value):
    return value ^ (value >> 1)


def ideal_decisions(code, coarse_code=None):
    """Decisions of a perfect converter for a fine position `code` (0..63).

    `coarse_code` is where the coarse comparators see the input, so a coarse
    offset can be modelled; values outside 0..63 are out of range.
    """
    if coarse_code is None:
        coarse_code = code
    d = [0] * WIDTH
    for j in range(FINE):
        d[j] = int((code - 8 - j) % 32 < 16)
    c = coarse_code
    d[QF] = int((c - 8) % 32 < 16)
    d[IF] = int(c % 32 < 16)
    d[G4R] = int(16 <= c % 64 < 48) if 0 <= c < 64 else int(False)
    d[G5R] = int(c >= 32)
    d[INR] = int(0 <= c < 64)
    return d


def fine_bits(d):
    """g3..g0 from the circular thermometer of the fine comparators."""
    g3 = d[0]
    g2 = d[4] ^ d[12] ^ 1
    g1 = d[2] ^ d[6] ^ d[10] ^ d[14]
    g0 = d[1] ^ d[3] ^ d[5] ^ d[7] ^ d[9] ^ d[11] ^ d[13] ^ d[15]
    return g3, g2, g1, g0


def correct(d, last_code=0):
    """One corrected code and its flag from a decision vector, as the RTL computes it."""
    qf, if_, qi, ii = d[QF], d[IF], d[0], 1 - d[8]
    g5r, g4r = d[G5R], d[G4R]

    # coarse alignment
    g5 = if_ if (qf == 0 and g4r == 1) else g5r
    g4 = (if_ if g5r else 1 - if_) if qf == 1 else g4r

    # near an end the fine I decision tells which side of it the sample lies
    i_moved, q_moved = if_ != ii, qf != qi
    uncorrectable = i_moved and q_moved
    in_range = ii ^ g5 if (qf == 0 and g4 == 0 and not uncorrectable) else d[INR]
    if not in_range:
        return (63 if g5 else 0), 0
    if uncorrectable:
        return last_code, 1
    flip4 = i_moved and qf == 1
    flip5 = i_moved and qf == 0 and g4 == 1

    g3, g2, g1, g0 = fine_bits(d)
    gray = ((g5 ^ flip5) << 5) | ((g4 ^ flip4) << 4) | (g3 << 3) | (g2 << 2) | (g1 << 1) | g0
    return gray_to_binary(gray), 0
