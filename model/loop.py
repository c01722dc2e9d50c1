"""Linear model of the subfracsyn loop and a bit-exact copy of the MASH 1-1."""

import argparse
import math

import numpy as np
from scipy import optimize, signal

FREF = 125e6


class Loop:
    def __init__(self, icp=200e-6, k=4.0, c1=22e-12, rsc=11.3e3, c2=5.7e-12, kvco=45e6, n=25.6, fref=FREF):
        self.icp, self.k, self.c1, self.rsc, self.c2 = icp, k, c1, rsc, c2
        self.kvco, self.n, self.fref = kvco, n, fref

    # FILTER AND OPEN LOOP
    def impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 1 / (self.k * s * self.c1) + self.rsc / (1 + s * self.rsc * self.c2)

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp * self.impedance(f) * self.kvco / (s * self.n)

    def closed_loop(self, f):
        g = self.open_loop(f)
        return self.n * g / (1 + g)

    def zero_hz(self):
        return 1 / (2 * np.pi * self.k * self.c1 * self.rsc)

    def pole_hz(self):
        return 1 / (2 * np.pi * self.rsc * self.c2)

    def unity_gain_hz(self):
        return optimize.brentq(lambda f: abs(self.open_loop(f)) - 1, 1e3, 1e9, xtol=1.0)

    def phase_margin_deg(self):
        return 180 + math.degrees(np.angle(self.open_loop(self.unity_gain_hz())))

    def bandwidth_hz(self):
        dc = abs(self.closed_loop(1.0))
        return optimize.brentq(lambda f: abs(self.closed_loop(f)) / dc - 1 / math.sqrt(2), 1e3, 1e9, xtol=1.0)

    def peaking_db(self):
        f = np.logspace(3, 8, 2000)
        return 20 * np.log10(np.max(np.abs(self.closed_loop(f))) / self.n)

    # TIME RESPONSES
    def charge_response(self, t):
        """Tuning voltage left at time t after a unit pump charge at t = 0."""
        t = np.asarray(t, dtype=float)
        step = t >= 0
        return step * (1 / (self.k * self.c1) + np.exp(-np.clip(t, 0, None) / (self.rsc * self.c2)) / self.c2)

    def vtune_change(self, errors_s, times_s, t_start, t_stop, points=400):
        """Mean tuning-voltage change over a window after pump pulses of width errors_s (ref ahead is positive)."""
        grid = np.linspace(t_start, t_stop, points)
        total = np.zeros_like(grid)
        for error, time in zip(errors_s, times_s):
            total += self.icp * error * self.charge_response(grid - time)
        return float(np.mean(total))

    def phase_step_error(self, t):
        """Phase error left at times t after a unit phase step at the reference."""
        numerator, denominator = self._closed_loop_polynomials()
        _, response = signal.step((np.polysub(denominator, numerator), denominator), T=t)
        return response

    def settling_time(self, error_s, window_s, limit_ppm, step_s=5e-9, horizon_s=12e-6):
        """Earliest run end (after the step) from which every later window-mean frequency error stays under limit_ppm."""
        t = np.arange(0, horizon_s, step_s)
        error = error_s * self.phase_step_error(t)
        span = int(round(window_s / step_s))
        ppm = np.abs(error[span:] - error[:-span]) / window_s * 1e6
        return self._settled(t, ppm, span, window_s, limit_ppm)

    def offset_error(self, offset_hz, t):
        """Divider lead in seconds at times t (from zero) after closing, the oscillator offset_hz above its target."""
        # (1 - H) / s = k C1 s (1 + s Rsc C2) / D(s), stepped by the fractional offset
        _, denominator = self._closed_loop_polynomials()
        numerator = np.polymul([self.k * self.c1, 0], [self.rsc * self.c2, 1])
        _, response = signal.step((numerator, denominator), T=t)
        return offset_hz / (self.n * self.fref) * response

    def pull_in_time(self, error_s, offset_hz, window_s, limit_ppm, step_s=5e-9, horizon_s=20e-6):
        """Earliest run end after closing with a phase step and a frequency offset, as settling_time.

        The two window errors are added in magnitude, so the result holds whichever way the
        offset and the step point."""
        t = np.arange(0, horizon_s, step_s)
        span = int(round(window_s / step_s))
        ppm = np.zeros(t.size - span)
        for error in (error_s * self.phase_step_error(t), self.offset_error(offset_hz, t)):
            ppm += np.abs(error[span:] - error[:-span]) / window_s * 1e6
        return self._settled(t, ppm, span, window_s, limit_ppm)

    @staticmethod
    def _settled(t, ppm, span, window_s, limit_ppm):
        above = np.nonzero(ppm >= limit_ppm)[0]
        if above.size == 0:
            return window_s
        if above[-1] + 1 >= ppm.size:
            raise ValueError("the loop does not settle within the horizon")
        return float(t[span + above[-1] + 1])

    def frequency_step(self, step_hz, t):
        """Output frequency after a step of step_hz in the target, from the closed loop."""
        numerator, denominator = self._closed_loop_polynomials()
        _, response = signal.step((numerator, denominator), T=t)
        return step_hz * response

    def _closed_loop_polynomials(self):
        # G(s) = Icp Kvco / N * (1 + s Rsc (C2 + k C1)) / (k C1 s^2 (1 + s Rsc C2))
        gain = self.icp * self.kvco / self.n
        zero = [self.rsc * (self.c2 + self.k * self.c1), 1]
        pole = np.polymul([self.k * self.c1, 0, 0], [self.rsc * self.c2, 1])
        forward = np.polymul([gain], zero)
        return forward, np.polyadd(pole, forward)


# MODULATOR
def mash_sequence(fcw, cycles, dither=True, acc1=0, acc2=0, carry2=0, lfsr=0xACE1):
    """Moduli P of sfs_mash for `cycles` cycles from the given state, bit for bit."""
    fraction, integer = fcw & 0xFFFF, fcw >> 16
    moduli = []
    for _ in range(cycles):
        bit = (lfsr & 1) if dither else 0
        sum1 = acc1 + (fraction << 1) + bit
        carry1, acc1 = sum1 >> 17, sum1 & 0x1FFFF
        sum2 = acc2 + acc1
        carry2_new, acc2 = sum2 >> 17, sum2 & 0x1FFFF
        moduli.append(integer + carry1 + carry2_new - carry2)
        carry2 = carry2_new
        feedback = ((lfsr >> 15) ^ (lfsr >> 13) ^ (lfsr >> 12) ^ (lfsr >> 10)) & 1
        lfsr = ((lfsr << 1) | feedback) & 0xFFFF
    return moduli


def main():
    parser = argparse.ArgumentParser(description="loop figures from the linear model")
    parser.add_argument("--kvco", type=float, default=45e6)
    parser.add_argument("--icp", type=float, default=200e-6)
    parser.add_argument("--n", type=float, default=25.6)
    args = parser.parse_args()
    loop = Loop(icp=args.icp, kvco=args.kvco, n=args.n)
    print(f"fz_mhz = {loop.zero_hz() / 1e6:.4f}")
    print(f"fp_mhz = {loop.pole_hz() / 1e6:.4f}")
    print(f"fc_mhz = {loop.unity_gain_hz() / 1e6:.4f}")
    print(f"pm_deg = {loop.phase_margin_deg():.2f}")
    print(f"bw_mhz = {loop.bandwidth_hz() / 1e6:.4f}")
    print(f"peaking_db = {loop.peaking_db():.2f}")


if __name__ == "__main__":
    main()
