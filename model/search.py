"""The controller's band search and acquisition rules, as rtl/falix_ctrl.sv runs them."""

from .errors import ModelError


def distance(count, m, width):
    """The RTL's distance(count): |count - M| on the counter's width."""
    count %= 1 << width
    return count - m if count >= m else m - count


class Search:
    """The controller's band search, probe by probe.

    `first` is the first probe's band; `result(count)` takes each probe's count and returns
    ("probe", band) for the next probe or ("acquire", band, count) at the end. The search ends
    on the nearer to M of the last band probed and its neighbour on the side its count points
    to, and a tie keeps the last band probed.
    """

    def __init__(self, package):
        self.m = package["COUNT_M"]
        self.width = package["COUNT_WIDTH"]
        self.band = package["BAND_FIRST"]
        self.first = self.band
        self.step = 0
        self.counts = {}
        self.last_band = None
        self.probes = []

    def distance(self, count):
        return distance(count, self.m, self.width)

    def result(self, count):
        count %= 1 << self.width
        band = self.band
        self.counts[band] = count
        self.probes.append((band, count))
        slow = count < self.m
        neighbour = band + 1 if slow else band - 1
        step = self.step
        self.step = (self.step + 1) % 4
        if step == 0:
            self.band = (band + 2 if slow else band - 2) % 8
            return ("probe", self.band)
        if step == 1:
            self.band = (band + 1 if slow else band - 1) % 8
            return ("probe", self.band)
        if step == 2:
            self.last_band = band
            if not 0 <= neighbour <= 7:
                return ("acquire", band, count)
            if neighbour in self.counts:
                if self.distance(self.counts[neighbour]) < self.distance(count):
                    return ("acquire", neighbour, self.counts[neighbour])
                return ("acquire", band, count)
            self.band = neighbour
            return ("probe", self.band)
        if self.distance(self.counts[self.last_band]) < self.distance(count):
            return ("acquire", self.last_band, self.counts[self.last_band])
        return ("acquire", band, count)


def search_outcomes(package, readings):
    """Every (first count, band) that the search can end on, where readings(band) lists the
    counts that a probe of that band can read."""
    found = set()

    def follow(counts):
        search = Search(package)
        band = search.first
        for count in counts:
            outcome = search.result(count)
            if outcome[0] == "acquire":
                found.add((counts[0], outcome[1]))
                return
            band = outcome[1]
        options = readings(band)
        if not options:
            raise ModelError(f"a probe of band {band} can read no count")
        for count in options:
            follow(counts + [count])

    follow([])
    return sorted(found)


class Acquire:
    """ACQUIRE edge by edge from the edge that enters it.

    The count window restarts on the edge where a run of quiet cycles starts (phase_ok_q high
    with ok_run at 0), and at most once a run. The timeout runs on its own counter from the
    entry and is judged after the lock test of the same edge.
    """

    def __init__(self, package, fb_now):
        self.m = package["COUNT_M"]
        self.width = package["COUNT_WIDTH"]
        self.lock_ok = package["LOCK_OK_CYCLES"]
        self.lock_counts = package["LOCK_COUNTS"]
        self.timeout = package["ACQUIRE_CYCLES"]
        self.timer = 1
        self.elapsed = 1
        self.fb_mark = fb_now

    def edge(self, fb_now, judged, ok_run, in_window):
        """One edge: fb_now the sampled fb count, judged phase_ok_q, ok_run the quiet-cycle count
        before the edge, in_window vmon's flags both low. Returns "lock", "timeout" or None."""
        ok_long = ok_run >= self.lock_ok
        quiet_start = judged and ok_run == 0
        elapsed, self.elapsed = self.elapsed, self.elapsed + 1
        window_end = self.timer == self.m
        count = (fb_now - self.fb_mark) % (1 << self.width)
        if window_end and ok_long and distance(count, self.m, self.width) <= self.lock_counts and in_window:
            return "lock"
        if elapsed == self.timeout:
            return "timeout"
        if window_end or quiet_start:
            self.fb_mark, self.timer = fb_now, 1
        else:
            self.timer += 1
        return None


def quiet_run(ok_run, judged, lock_ok):
    """ok_run after an edge: the count of consecutive quiet cycles, held at lock_ok."""
    if not judged:
        return 0
    return ok_run if ok_run >= lock_ok else ok_run + 1
