"""Phase measurement of the embedded TDC, as the logic decodes it.

The TDC word, sampled at each rising edge of ref_clk, is
q = {b[5:0], a[5:0], ph[7:0]}: ph[k] is ring phase k (ph[k] rises k*T/8 after
ph[0] and is high for half a DCO cycle), a is counter A (it increments just
after each rise of ph0), b is register B (A captured at each rise of ph4).

decode() is bit-exact with rtl/phase_decode.sv; sample() is the ideal TDC word
of a DCO phase, its inverse on clean words. Phases are in DCO cycles; Phi is in
eighths of a cycle, mod 512 (the architecture, "Phase measurement").
"""
import math

PHASES = 8           # ring phases: theta in eighths of a DCO cycle
COUNT_BITS = 6       # predivider: divide by 64
COUNT_MOD = 1 << COUNT_BITS
PHI_MOD = PHASES * COUNT_MOD   # 512


def ideal_ph(theta):
    """Ideal ring pattern at theta: ph[theta], ph[theta-1], ph[theta-2], ph[theta-3] high."""
    return sum(1 << ((theta - k) % PHASES) for k in range(4))


def window(ph, c):
    """W(c) = ph[c] + ph[c-1] + ph[c-2] + ph[c-3]: agreement of ph with ideal_ph(c).

    Hamming distance = popcount(ph) + 4 - 2*W(c), so the best theta has the largest W.
    """
    return sum((ph >> ((c - k) % PHASES)) & 1 for k in range(4))


def decode_theta(ph):
    """theta of largest W(c); ties: prefer c whose c-1 also ties, then the lowest c.

    One metastable boundary pair (ph[c+1], ph[c-3] both high or both low) ties c with
    c+1 and gives c+1, whose counter changed half a DCO cycle earlier.
    """
    W = [window(ph, c) for c in range(PHASES)]
    best = [c for c in range(PHASES) if W[c] == max(W)]
    later = [c for c in best if (c - 1) % PHASES in best]
    return min(later or best)


def decode(q):
    """TDC word -> (theta, count, Phi).

    count = B + 1 if theta < 4 else A (mod 64);  Phi = 8*count + theta (mod 512).
    """
    ph = q & 0xFF
    a = (q >> 8) & (COUNT_MOD - 1)
    b = (q >> (8 + COUNT_BITS)) & (COUNT_MOD - 1)
    theta = decode_theta(ph)
    count = (b + 1) % COUNT_MOD if theta < 4 else a
    Phi = (PHASES * count + theta) % PHI_MOD
    return theta, count, Phi


def sample(phase, b_late=False, a_late=False):
    """Ideal TDC word for a DCO phase (cycles since a ph0 rise, counted from 0).

    A = number of ph0 rises so far (mod 64); B = A at the last ph4 rise.
    b_late / a_late: the register that changed at the last ph4 / ph0 rise still
    shows its old value (it has not settled at the sampling instant).
    """
    whole = math.floor(phase)
    theta = math.floor((phase - whole) * PHASES) % PHASES
    a = whole % COUNT_MOD
    b = math.floor(phase - 0.5) % COUNT_MOD
    if a_late and theta == 0:
        a = (a - 1) % COUNT_MOD
    if b_late and theta == 4:
        b = (b - 1) % COUNT_MOD
    return (b << (8 + COUNT_BITS)) | (a << 8) | ideal_ph(theta)
