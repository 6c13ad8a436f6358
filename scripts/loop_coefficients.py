#!/usr/bin/env python3
"""Print the loop coefficients and the component values of both integrators."""
import numpy as np

# TARGETS
TS = 1 / 32e6
NTF_DEN = [1.0, -0.6, 0.2]           # (1 - z^-1)^2 / (1 - 0.6 z^-1 + 0.2 z^-2)
ELD = 0.5                            # DAC pulse from 0.5 Ts to 1.5 Ts
T_OUTER = 8                          # outer DAC step in units

# SCALING
FULL_SCALE = 0.5                     # V differential peak at code +7
UNIT_IN = FULL_SCALE / 7             # V differential per unit at the input
UNIT_STATE = 0.025                   # V differential per unit at both integrator outputs
VREF_DIFF = 0.5                      # VREFP - VREFN
R_IN = 20e3                          # ohm per side
C2 = 4.0e-12                         # F per side
CMIM_DENSITY = 1.5e-3                # F/m2, 1.5 fF/um2


def loop_filter_samples(b, a, c):
    """Pulse response at t = 1, 2, 3 Ts of b/(s Ts)^2 + a/(s Ts) + c for an NRZ pulse over [ELD, 1 + ELD]."""
    def at(t):
        ramp = np.clip(t - ELD, 0, 1)
        double = np.where(t < ELD, 0, np.where(t < 1 + ELD, (t - ELD) ** 2 / 2, 0.5 + (t - 1 - ELD)))
        pulse = ((t >= ELD) & (t < 1 + ELD)).astype(float)
        return b * double + a * ramp + c * pulse
    return at(np.array([1.0, 2.0, 3.0]))


def solve_coefficients():
    """Match the CT loop to L(z) = 1/NTF(z) - 1 by impulse invariance."""
    # L(z) = (1.4 z^-1 - 0.8 z^-2) / (1 - z^-1)^2 for the default NTF
    numerator = np.array([0.0, 2 + NTF_DEN[1], NTF_DEN[2] - 1])
    target = np.zeros(4)
    for n in range(1, 4):
        target[n] = sum(numerator[k] * (n - k + 1) for k in range(1, 3) if n - k >= 0)
    b = target[3] - target[2]
    a = target[2] - b
    c = target[1] - 0.5 * a - 0.125 * b
    # a = b rho + k_inner and c = k_inner rho, smaller root
    rho = (a - np.sqrt(a * a - 4 * b * c)) / (2 * b)
    k_inner = a - b * rho
    check = loop_filter_samples(b, a, c)
    assert np.allclose(check, target[1:]), (check, target)
    return b, k_inner, rho


def main():
    k12_product, k_inner, rho = solve_coefficients()
    k1 = 1.0
    k12 = k12_product / k1
    print(f"k1 k12     = {k12_product:.4f}")
    print(f"k_inner    = {k_inner:.4f}")
    print(f"Rz C2 / Ts = {rho:.4f}")

    c1 = UNIT_IN / UNIT_STATE * TS / (k1 * R_IN)
    r_dac_outer = R_IN * VREF_DIFF / (T_OUTER * UNIT_IN)
    r12 = TS / (k12 * C2)
    r_inner = VREF_DIFF * TS / (k_inner * UNIT_STATE * C2)
    rz = rho * TS / C2
    print(f"R_in             = {R_IN / 1e3:.2f} kOhm per side")
    print(f"C1               = {c1 * 1e12:.3f} pF per side, {np.sqrt(c1 / CMIM_DENSITY) * 1e6:.1f} um square")
    print(f"R_dac outer      = {r_dac_outer / 1e3:.2f} kOhm per side, path with switch")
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
