import numpy as np

from model import ctrl

FRACTION_BITS = 10
ONE = 1 << FRACTION_BITS
INTEGRAL_TOP = 64 * ONE - 1
CODE_TOP = 64


class TrackingFilter:
    """Tracking gear of the PI filter alone, with its sigma-delta, for any
    number of lanes. It holds the PVT and acquisition codes and is used only
    for the loop's linear behaviour. The integral has 6 integer and 10
    fractional bits, KP is 2^kp codes (kp may carry the quarter bit's
    log2(1.25), as the controller's) and KI 2^-ki codes."""

    def __init__(self, lanes=1, kp=-3, ki=8, integral=32.0, pvt=40, acq=32, dither=True):
        exponent, quarter = ctrl.kp_fields(kp)
        if not 0 <= ki <= 10:
            raise ValueError(f"ki {ki} is outside 0..10")
        self.lanes = lanes
        self.kp = ctrl.kp_value(exponent, quarter)
        self.ki = ONE >> ki
        start = np.broadcast_to(np.asarray(integral, dtype=float), (lanes,))
        self.integral = np.clip(np.rint(start * ONE), 0, INTEGRAL_TOP).astype(np.int64)
        self.residue = np.zeros(lanes, dtype=np.int64)
        self.pvt = np.full(lanes, pvt)
        self.acq = np.full(lanes, acq)
        self.dither = dither
        self.trk = np.clip(self.integral >> FRACTION_BITS, 0, CODE_TOP)
        self.held = np.zeros(lanes, dtype=bool)

    def edge(self, early, count=None):
        sign = np.where(self.held, 1, -1)
        self.held = np.broadcast_to(np.asarray(early, dtype=bool), (self.lanes,)).copy()
        self.integral = np.minimum(np.maximum(self.integral + sign * self.ki, 0), INTEGRAL_TOP)
        output = self.integral + sign * self.kp
        whole = output >> FRACTION_BITS
        if self.dither:
            self.residue = self.residue + (output & (ONE - 1))
            whole = whole + (self.residue >> FRACTION_BITS)
            self.residue &= ONE - 1
        self.trk = np.minimum(np.maximum(whole, 0), CODE_TOP)
        return self.pvt, self.acq, self.trk

    def codes(self):
        return self.pvt, self.acq, self.trk
