# ==============================================================================
# linearity.py    INL from a ramp, and the tester trim search
# ==============================================================================
"""Linearity of a ramp conversion and the tester's trim search.

INL is taken from the code transition levels of a ramp with at least 16
steps per LSB, found by counting the samples below each code, against the
least-squares line through them, in units of that line's LSB. The trim
search evaluates the output datapath's formula for every trim code on the
ramp's decision counts N, weighted sums S and residue codes R, and keeps the
trim with the least mean-square INL.
"""

import numpy

CODES = 1024
STEPS_PER_LSB_MIN = 16


class LinearityError(Exception):
    pass


# ------------------------------------------------------------------------------
# Output code
# ------------------------------------------------------------------------------

def output_codes(count, weighted, residue, trim, frame=(32, 1, 6)):
    """CODE = clamp(round(512 + (32 N + R - 544 - T S / 8192) / (1 - 16.5 T /
    131072)), 0, 1023), in the integers the datapath uses:
    floor((1025 Den + 64 Q) / (2 Den)) with Q = 8192 (32 N + R - 544) - T S and
    Den = 262144 - 33 T; a negative numerator gives 0.

    frame is (M, cycles without DAC, residue bits); for another frame the
    constants follow as in the datapath (rtl/assira_correction.sv)."""
    cycles, dac_free, bits = frame
    shift = cycles.bit_length() - 1
    if 1 << shift != cycles or 1024 % cycles or (1024 // cycles) % (1 << (bits - 1)):
        raise LinearityError(f"no datapath for the frame {frame}")
    lsb_count = 1024 // cycles
    lsb_residue = lsb_count >> (bits - 1)
    offset = lsb_count // 2 * (cycles - dac_free + 1) + lsb_residue * (1 << (bits - 1))
    count = numpy.asarray(count, dtype=numpy.int64)
    weighted = numpy.asarray(weighted, dtype=numpy.int64)
    residue = numpy.asarray(residue, dtype=numpy.int64)
    if not 0 <= trim <= 1023:
        raise LinearityError(f"trim {trim} outside 0 to 1023")
    quotient = (1 << (8 + shift)) * (lsb_count * count + lsb_residue * residue - offset) - trim * weighted
    denominator = (1 << 18) - (cycles + 1) * trim
    numerator = 1025 * denominator + (1 << (11 - shift)) * quotient
    codes = numerator // (2 * denominator)
    codes = numpy.where(numerator < 0, 0, codes)
    return numpy.clip(codes, 0, CODES - 1)


# ------------------------------------------------------------------------------
# Transition levels and INL
# ------------------------------------------------------------------------------

def check_ramp(levels):
    """The ramp's step, after checking that it rises evenly."""
    levels = numpy.asarray(levels, dtype=float)
    if levels.size < 2:
        raise LinearityError("a ramp needs at least two steps")
    steps = numpy.diff(levels)
    step = float(numpy.mean(steps))
    if step <= 0 or numpy.max(numpy.abs(steps - step)) > 1e-3 * step:
        raise LinearityError("the ramp does not rise in equal steps")
    return step


def transition_levels(levels, codes):
    """Transition level of every code k = 1 to 1023 that the ramp passes: the
    ramp's start plus the number of samples below k, less one half, in steps.
    Codes that the ramp never reaches or never leaves are left out."""
    step = check_ramp(levels)
    codes = numpy.asarray(codes, dtype=numpy.int64)
    if codes.size != numpy.asarray(levels).size:
        raise LinearityError("as many codes as ramp steps are needed")
    if codes.min() < 0 or codes.max() >= CODES:
        raise LinearityError("a code outside 0 to 1023")
    # counting assumes codes that rise with the input, so a converter of the
    # wrong sign must not pass as linear
    if numpy.polyfit(numpy.asarray(levels, dtype=float), codes, 1)[0] <= 0:
        raise LinearityError("the codes fall as the input rises")
    below = numpy.cumsum(numpy.bincount(codes, minlength=CODES))[:-1]
    ks = numpy.arange(1, CODES)
    inside = (below > 0) & (below < codes.size)
    return ks[inside], levels[0] + (below[inside] - 0.5) * step


def inl(levels, codes, span):
    """INL in LSB of every transition, against the best-fit line, and the
    ramp's steps per nominal LSB (VR/512, for a reference span VR)."""
    ks, transitions = transition_levels(levels, codes)
    if ks.size < CODES // 2:
        raise LinearityError(f"the ramp passes only {ks.size} transitions")
    slope, intercept = numpy.polyfit(ks, transitions, 1)
    steps_per_lsb = span / 512 / check_ramp(levels)
    if steps_per_lsb < STEPS_PER_LSB_MIN - 1e-6:
        raise LinearityError(f"{steps_per_lsb:.1f} ramp steps per LSB, fewer than {STEPS_PER_LSB_MIN}")
    return ks, (transitions - (intercept + slope * ks)) / slope, steps_per_lsb


def max_inl(levels, codes, span):
    return float(numpy.max(numpy.abs(inl(levels, codes, span)[1])))


def missing_codes(codes):
    """Codes 1 to 1022 that no step of the ramp gives."""
    seen = numpy.bincount(numpy.asarray(codes, dtype=numpy.int64), minlength=CODES)
    return int(numpy.sum(seen[1:CODES - 1] == 0))


def backward_steps(codes):
    """Steps of the ramp at which the code falls."""
    return int(numpy.sum(numpy.diff(numpy.asarray(codes, dtype=numpy.int64)) < 0))


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------

def trim_search(levels, count, weighted, residue, span, trims=range(CODES)):
    """The trim with the least mean-square INL over the ramp, the lowest one
    on a tie, with its maximum INL. Returns (trim, max_inl_lsb)."""
    best = None
    for trim in trims:
        codes = output_codes(count, weighted, residue, trim)
        try:
            errors = inl(levels, codes, span)[1]
        except LinearityError:
            continue
        score = float(numpy.mean(errors ** 2))
        if best is None or score < best[0]:
            best = (score, trim, float(numpy.max(numpy.abs(errors))))
    if best is None:
        raise LinearityError("no trim gives a usable ramp")
    return best[1], best[2]
