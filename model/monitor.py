FREQ_PERIOD = 1 << 14


def gray(value):
    return value ^ (value >> 1)


def binary(code):
    value = code
    shift = 1
    while shift < 16:
        value ^= value >> shift
        shift <<= 1
    return value


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


class Monitor:
    """Twin of pucon_monitor, on a running reference, so the loss of
    reference stays clear."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.gray_sync = 0
        # gray_sync decoded, kept beside it so that an edge decodes the count once
        self.fb_sync = 0
        self.ref_count = 0
        self.d0 = 0
        self.armed = 0
        self.mon_flag = 0
        self.ref_lost = 0
        self.freq_mark = 0
        self.freq_err = 0

    @property
    def gap(self):
        return (self.fb_sync - self.ref_count) & 0xFFFF

    @property
    def slip(self):
        return signed(self.fb_sync - self.ref_count - self.d0, 16)

    def commit(self, fb_count, lock_rise):
        """One rising edge. fb_count is the feedback count at the falling edge
        before it, which the edge moves on from the first synchroniser flop to
        gray_sync."""
        fb_sync = self.fb_sync
        if lock_rise:
            self.d0 = (fb_sync - self.ref_count) & 0xFFFF
            self.mon_flag = 0
            self.armed = 1
            self.ref_lost = 0
        elif self.armed and (fb_sync - self.ref_count - self.d0) & 0xFFFF:
            self.mon_flag = 1
        if self.ref_count & (FREQ_PERIOD - 1) == FREQ_PERIOD - 1:
            self.freq_err = ((fb_sync - self.freq_mark) & 0xFFFF) - FREQ_PERIOD
            self.freq_mark = fb_sync
        self.ref_count = (self.ref_count + 1) & 0xFFFF
        self.gray_sync = gray(fb_count & 0xFFFF)
        self.fb_sync = binary(self.gray_sync)
