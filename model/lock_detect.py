CODE_TOP = 64
WINDOW_LAST = 63
RUN_TOP = 1023


class LockDetect:
    """Twin of pucon_lock_detect. decide() gives the outcomes of one edge's
    decision from the registers before it, and commit() takes the edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.early_last = 0
        self.window = 0
        self.changes = 0
        self.in_range = 1
        self.good_windows = 0
        self.run = 0

    def decide(self, early, trk_code, lockcfg):
        toggled = early ^ self.early_last
        margin = lockcfg >> 24
        self.toggled = toggled
        self.window_end = self.window == WINDOW_LAST
        self.changes_total = self.changes + toggled
        self.in_range_total = self.in_range and margin <= trk_code <= CODE_TOP - margin
        self.good = self.changes_total >= (lockcfg & 0x3F) and self.in_range_total
        self.lock_ready = self.window_end and self.good and self.good_windows + 1 >= (lockcfg >> 16) & 15
        self.one_sided = not toggled and self.run + 1 >= ((lockcfg >> 8) & 0x3F) << 4
        self.rail = trk_code == 0 or trk_code == CODE_TOP

    def commit(self, early, clear, count_windows, fresh):
        """clear restarts the window (an acquisition retry), and fresh, a change
        of state, restarts the window and the good count."""
        if fresh:
            self.good_windows = 0
        elif count_windows and self.window_end:
            self.good_windows = min(self.good_windows + 1, 15) if self.good else 0
        if self.window_end or clear or fresh:
            self.window, self.changes, self.in_range = 0, 0, 1
        else:
            self.window += 1
            self.changes = self.changes_total
            self.in_range = int(self.in_range_total)
        self.run = 1 if self.toggled else min(self.run + 1, RUN_TOP)
        self.early_last = early
