#!/usr/bin/env python3
"""Loop coefficients of the modulator and the component values of both integrators."""
import numpy as np

# TARGET NTF
TS = 1 / 32e6
BAND = 500e3
NTF_POLES = [1.0, -0.6, 0.2]         # denominator, out-of-band gain near 2.2
ZERO_RAD = 2 * np.pi * BAND * TS / np.sqrt(3)   # optimal pair for order 2, at 289 kHz
T_OUTER = 8                          # outer DAC step in units

# DAC TIMING, IN CLOCK PERIODS AFTER THE SAMPLING EDGE
# Half a period to the falling edge, plus the clock-to-switch delay of each path at tt.
DELAY_OUTER = 0.5 + 0.49e-9 / TS     # clkbuf, retiming flip-flop and gate drive in dac_tri
DELAY_INNER = 0.5 + 0.75e-9 / TS     # logic clock-to-output, pin bridge and dac_inner drivers

# RC CENTRING
# Every rppd-cmim product moves between 0.81 and 1.21 of nominal. The loop is scaled so that
# the drawn values sit at RC_CENTRE of the design point, which balances the two ends.
RC_CENTRE = 1.0

# SCALING
FULL_SCALE = 0.5                     # V differential peak at code +7
UNIT_IN = FULL_SCALE / 7             # V differential per unit at the input
UNIT_STATE = 0.025                   # V differential per unit at both integrator outputs
VREF_DIFF = 0.5                      # VREFP - VREFN
R_IN = 20e3                          # ohm per side
C2 = 4.0e-12                         # F per side
CMIM_DENSITY = 1.5e-3                # F/m2, 1.5 fF/um2


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series, for the small state matrices here."""
    norm = max(np.abs(matrix).sum(axis=1).max(), 1e-30)
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1)
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def state_matrices(k12, k_inner, rho, resonator, k1=1.0):
    """x' = A x + B v for x = (x1, x2) and one unit of feedback v on both paths; y = C x + D v.

    The integ2 output is y = x2 + rho i2, where i2 = k12 x1 - k_inner v is the integ2 input current,
    and the resonator feeds -resonator y into integ1.
    """
    c_row = np.array([rho * k12, 1.0])
    d_term = -rho * k_inner
    a = np.array([[0.0, 0.0], [k12, 0.0]]) - np.outer([resonator, 0.0], c_row)
    b = np.array([-k1 - resonator * d_term, -k_inner])
    return a, b, c_row, d_term


def step_matrices(a, b, length):
    """Exact update over a step of constant input: x -> phi x + gamma v."""
    augmented = np.zeros((3, 3))
    augmented[:2, :2] = a * length
    augmented[:2, 2] = b * length
    full = expm(augmented)
    return full[:2, :2], full[:2, 2]


def pulse_response(coefficients, delay=DELAY_INNER, count=24):
    """-y at t = 1 .. count for a unit feedback pulse over [delay, delay + 1]."""
    a, b, c_row, d_term = state_matrices(*coefficients)
    edges = sorted({delay, delay + 1.0} | set(range(count + 1)))
    state = np.zeros(2)
    samples = []
    for start, stop in zip(edges[:-1], edges[1:]):
        level = 1.0 if delay <= start < delay + 1.0 else 0.0
        phi, gamma = step_matrices(a, b, stop - start)
        state = phi @ state + gamma * level
        if float(stop).is_integer() and stop >= 1:
            level_now = 1.0 if delay <= stop < delay + 1.0 else 0.0
            samples.append(-(c_row @ state + d_term * level_now))
    return np.array(samples)


def target_response(count=24):
    """Impulse response of L(z) = 1/NTF(z) - 1 at n = 1 .. count."""
    zeros = np.array([1.0, -2 * np.cos(ZERO_RAD), 1.0])
    numerator = np.array(NTF_POLES) - zeros
    response = np.zeros(count + 1)
    for n in range(count + 1):
        value = numerator[n] if n < 3 else 0.0
        value -= zeros[1] * response[n - 1] if n >= 1 else 0.0
        value -= zeros[2] * response[n - 2] if n >= 2 else 0.0
        response[n] = value
    return response[1:]


def solve_coefficients():
    """k12 (with k1 = 1), k_inner, Rz C2 / Ts and the resonator gain, fitted to the target by least squares.

    Without the resonator the match is exact (k12 0.6, k_inner 1.039, rho 0.601 at 0.5 Ts). With it, the
    resonator sees the Rz term of y, so its poles sit just inside the unit circle and the fit is close,
    not exact.
    """
    target = target_response()
    guess = np.array([0.6, 1.04, 0.6, 0.005])
    for _ in range(30):
        residual = pulse_response(guess) - target
        jacobian = np.zeros((residual.size, guess.size))
        for j in range(guess.size):
            delta = np.zeros(guess.size)
            delta[j] = 1e-6 * max(abs(guess[j]), 1e-3)
            jacobian[:, j] = (pulse_response(guess + delta) - target - residual) / delta[j]
        step = np.linalg.lstsq(jacobian, -residual, rcond=None)[0]
        guess = guess + step
        if np.max(np.abs(step)) < 1e-10:
            break
    fit_error = np.max(np.abs(pulse_response(guess) - target))
    k12, k_inner, rho, resonator = guess
    # drawn values scaled to the centre of the RC range
    centred = np.array([k12 * RC_CENTRE, k_inner * RC_CENTRE, rho / RC_CENTRE, resonator * RC_CENTRE])
    return centred, fit_error


def main():
    (k12, k_inner, rho, resonator), fit_error = solve_coefficients()
    k1 = 1.0 * RC_CENTRE
    print(f"NTF zeros   = +/-{ZERO_RAD / (2 * np.pi * TS) / 1e3:.0f} kHz, fit error {fit_error:.4f}")
    print(f"k1          = {k1:.4f}")
    print(f"k12         = {k12:.4f}")
    print(f"k_inner     = {k_inner:.4f}")
    print(f"Rz C2 / Ts  = {rho:.4f}")
    print(f"resonator   = {resonator:.5f}")

    c1 = UNIT_IN / UNIT_STATE * TS / (k1 * R_IN)
    r_dac_outer = R_IN * VREF_DIFF / (T_OUTER * UNIT_IN)
    r12 = TS / (k12 * C2)
    r_inner = VREF_DIFF * TS / (k_inner * UNIT_STATE * C2)
    rz = rho * TS / C2
    r_resonator = R_IN * (UNIT_STATE / UNIT_IN) / (resonator / k1)
    print(f"R_in             = {R_IN / 1e3:.2f} kOhm per side")
    print(f"C1               = {c1 * 1e12:.3f} pF per side, {np.sqrt(c1 / CMIM_DENSITY) * 1e6:.1f} um square")
    print(f"R_dac outer      = {r_dac_outer / 1e3:.2f} kOhm per side, path with switch")
    print(f"R_resonator      = {r_resonator / 1e3:.0f} kOhm per side, integ2 output to integ1 input")
    print(f"R12              = {r12 / 1e3:.2f} kOhm per side")
    print(f"C2               = {C2 * 1e12:.3f} pF per side, {np.sqrt(C2 / CMIM_DENSITY) * 1e6:.1f} um square")
    print(f"Rz               = {rz / 1e3:.3f} kOhm")
    print(f"R_dac inner unit = {r_inner / 1e3:.1f} kOhm per side")
    # one half unit of correction weighs half a unit of x1 through k12
    for weight in (1, 2, 4, 8):
        r_corr = VREF_DIFF * TS / (k12 * 0.5 * weight * UNIT_STATE * C2)
        print(f"R_dac corr x{weight}    = {r_corr / 1e3:.1f} kOhm per side")


if __name__ == "__main__":
    main()
