"""Closed form of the MASH1-1 and the DTC code."""

import numpy as np

MODULUS = 1 << 24
P_INTEGER = 9
MIDSCALE = 128


def mash_closed_form(frac, steps):
    """Ratio offsets and second residues of a MASH1-1 started from zero."""
    n = np.arange(steps, dtype=np.int64)

    # Take both residues as running sums of the word
    residue1 = ((n + 1) * frac) % MODULUS
    residue2 = np.cumsum(residue1) % MODULUS

    # Read the output from the second difference of r2
    padded = np.concatenate(([0, 0], residue2))
    shaped = padded[2:] - 2 * padded[1:-1] + padded[:-2]
    scaled = frac - shaped
    if np.any(scaled % MODULUS):
        raise ArithmeticError("MASH output is not an integer")
    offset = scaled // MODULUS
    return offset, residue2


def edge_error_16(residue2):
    """E[n] = r2[n-1] - r2[n] floored to 16 fraction bits, as the logic forms it."""
    previous = np.concatenate(([0], residue2[:-1]))
    return (previous - residue2) >> 8


def cubic_term(error, cubic):
    """h E (E^2 - 3/8) on 8 fraction bits of E, in codes with 8 fraction bits."""
    short = int(error) >> 8
    shape = ((short * short) >> 8) - 96
    return (cubic * ((short * shape) >> 8)) >> 8


def dtc_codes(errors, gain, enable=True, cubic=None):
    """Codes 128 + g*E after first-order error feedback on 8 fraction bits.

    With a cubic coefficient h the term h E (E^2 - 3/8) is added first.
    """
    codes = np.empty(len(errors), dtype=np.int64)
    residue = 0
    for i, error in enumerate(errors):
        if not enable:
            codes[i] = MIDSCALE
            continue
        scaled = (gain * int(error)) >> 16
        if cubic is not None:
            scaled += cubic_term(error, cubic)
        level = (MIDSCALE << 8) + scaled + residue
        codes[i] = min(max(level >> 8, 0), 255)
        residue = level & 0xFF
    return codes


def expected_sequences(frac, gain, steps, lead, enable=True, cubic=None):
    """The p and code that the logic shows after each falling edge of clk_div.

    The logic forms y[n] and E[n] one falling edge after its first stage
    adds step n. The code of a step leaves two edges later, and its p
    leaves 2 - lead edges later.
    """
    offset, residue2 = mash_closed_form(frac, steps)
    errors = edge_error_16(residue2)
    p_fill = 3 - lead
    p_values = np.concatenate(([0] * p_fill, offset[:steps - p_fill])) + P_INTEGER
    errors = np.concatenate(([0] * 3, errors[:steps - 3]))
    return p_values, dtc_codes(errors, gain, enable, cubic)


def edge_residual_steps(p_values, codes, frac, gain, lead):
    """Divider edge error minus the DTC correction, in code steps.

    Both sequences are read after each falling edge from the release on.
    A p shown after falling edge i sets the divider period that ends lead + 1
    rising edges later, and the code shown after falling edge j is applied
    at the next rising edge, so code j meets the periods of p 0 to j - lead.
    The first 3 - lead values of p only fill the pipeline.
    """
    p_values = np.asarray(p_values, dtype=np.int64)
    codes = np.asarray(codes, dtype=np.int64)

    # Sum the period errors against the ideal fractional divider
    period_error = (p_values - P_INTEGER) * MODULUS - frac
    period_error[:3 - lead] = 0
    edge_error = np.cumsum(period_error)

    # Pair code j with the edge that ends the period of p j - lead
    count = len(codes)
    shifted = np.concatenate(([0] * lead, edge_error))[:count]
    return shifted / MODULUS * gain / 256.0 - (codes - MIDSCALE)
