import sys
import threading


class Progress:
    """One line per finished step, counted, safe to call from worker threads."""

    def __init__(self, what, total, out=None):
        self.what = what
        self.total = total
        self.count = 0
        self.out = out or sys.stdout
        self._lock = threading.Lock()

    def done(self, item):
        with self._lock:
            self.count += 1
            print(f"{self.what}: {item} done, {self.count} of {self.total}", file=self.out, flush=True)


def silent(item):
    pass
