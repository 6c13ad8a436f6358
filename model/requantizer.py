"""Error-feedback requantizer of the dual-quantization loop, bit-true to rtl/dq_requant.sv."""

T_OUTER = 8            # outer DAC step in units
A_LIMIT = 8            # |A| bound that keeps |c| within 15 half units
B_LIMIT = 127          # noise-shaping state saturates here
THRESHOLD_400 = 1600   # 4 units at the scale of 400
CHOP_SEED = 0x2B6D1F35
CHOP_BITS = 7          # one a comparator


def chop_step(lfsr):
    """Seven steps of PRBS31 (x^31 + x^28 + 1): the next state and the chop word, bit j for comparator j."""
    word = 0
    for j in range(CHOP_BITS):
        bit = ((lfsr >> 30) ^ (lfsr >> 27)) & 1
        lfsr = ((lfsr << 1) | bit) & 0x7FFFFFFF
        word |= bit << j
    return lfsr, word


class Requantizer:
    """NTF_D = (1 - z^-1)^2 / (1 - 0.35 z^-1)^2 with exact integer states.

    A is the running sum of T d - v and B the running sum of A. The tri-level
    decision quantizes v - 1.3 A[n-1] - 0.4225 B[n-2], scaled by 400 so that
    every term is an integer.

    A step is one clock cycle. Its sample v was taken at the rising edge with the swaps
    of chop_applied, and chop is left holding the word registered on the falling edge for
    the next sample. Reset clears both words and loads the seed.
    """

    def __init__(self):
        self.reset()

    def reset(self):
        self.a_prev = 0
        self.b_prev = 0
        self.b_prev2 = 0
        self.saturated = False
        self.lfsr = CHOP_SEED
        self.chop = 0
        self.chop_applied = 0

    def step(self, v):
        if v not in (-7, -5, -3, -1, 1, 3, 5, 7):
            raise ValueError(f"flash code {v} is not odd within +/-7")
        self.chop_applied = self.chop

        w400 = 400 * v - 520 * self.a_prev - 169 * self.b_prev2
        d = 1 if w400 >= THRESHOLD_400 else (-1 if w400 < -THRESHOLD_400 else 0)

        # bound A so that the correction stays in range
        a = self.a_prev + T_OUTER * d - v
        if a > A_LIMIT:
            d -= 1
        elif a < -A_LIMIT:
            d += 1
        a = self.a_prev + T_OUTER * d - v

        c = -(a + self.a_prev)
        b = self.b_prev + a
        if b > B_LIMIT or b < -B_LIMIT:
            self.saturated = True
            b = max(-B_LIMIT, min(B_LIMIT, b))

        self.b_prev2 = self.b_prev
        self.b_prev = b
        self.a_prev = a

        # falling edge
        self.lfsr, self.chop = chop_step(self.lfsr)
        return d, c, a
