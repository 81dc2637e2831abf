# ==============================================================================
# search.py      Bracketed pushout search for one constraint point
# ==============================================================================

import math

LIMIT = 24              # runs a point
RESOLUTION = 0.1        # converged bracket width, in time_unit
WIDTH = 1.0             # first half-width of a warm-started bracket


class Search:
    """Least separation at which a criterion is met.

    Separations are ordered so that a larger one is easier: the criterion is
    missed below the flip and met above it. The search keeps one simulated
    failing end and one simulated passing end, places each new run by regula
    falsi on the criterion's metric (Illinois variant), and falls back to the
    midpoint where the metric is undefined or regula falsi stalls.
    """

    def __init__(self, scan=None, start=None, width=WIDTH, limit=LIMIT, resolution=RESOLUTION):
        if (scan is None) == (start is None):
            raise ValueError("a search starts from a scan or from a warm start, not both")
        self.limit = limit
        self.resolution = resolution
        self.runs = {}
        self.order = []
        self.status = "open"
        self.reason = ""
        self.fail = None
        self.passing = None
        self._pending = []
        self._phase = "scan" if scan is not None else "widen"
        self._width = width
        self._moved = None
        self._moved_count = 0
        if scan is not None:
            scan = sorted(set(float(value) for value in scan))
            if len(scan) < 2:
                raise ValueError("a scan needs two separations or more")
            if len(scan) > limit:
                raise ValueError(f"a scan of {len(scan)} separations exceeds the limit of {limit} runs")
            self._pending = scan
        else:
            self._pending = [start - width, start + width]

    @classmethod
    def not_searched(cls, reason):
        """A failed search with no run, for a point that cannot be searched."""
        search = cls(start=0.0)
        search._stop(reason)
        return search

    # --------------------------------------------------------------------------

    @property
    def count(self):
        return len(self.runs)

    @property
    def result(self):
        """The written value: the passing end of a converged bracket."""
        if self.status != "converged":
            return None
        return self.passing

    def wanted(self):
        """Separations to simulate in the next round."""
        if self.status != "open":
            return []
        return [value for value in self._pending if value not in self.runs]

    def feed(self, separation, passed, metric=None):
        if self.status != "open":
            raise ValueError("the search has ended")
        if separation in self.runs:
            raise ValueError(f"separation {separation} was run already")
        if metric is not None and not math.isfinite(metric):
            metric = None
        self.runs[separation] = (bool(passed), metric)
        self.order.append(separation)
        if self.count > self.limit and self.wanted():
            self._stop(f"no convergence within {self.limit} runs")
            return
        if self.wanted():
            return
        self._advance()

    # --------------------------------------------------------------------------

    def _stop(self, reason):
        self.status = "failed"
        self.reason = reason
        self._pending = []

    def _advance(self):
        if self._phase == "scan":
            self._after_scan()
        elif self._phase == "widen":
            self._after_widen()
        else:
            self._after_refine()
        if self.status == "open":
            self._next_refine()

    def _monotone(self):
        values = sorted(self.runs)
        verdicts = [self.runs[value][0] for value in values]
        flips = sum(1 for a, b in zip(verdicts, verdicts[1:]) if a != b)
        return values, verdicts, flips

    def _after_scan(self):
        values, verdicts, flips = self._monotone()
        if flips == 0:
            side = "met" if verdicts[0] else "missed"
            self._stop(f"the criterion is {side} over the whole scan "
                       f"({values[0]:g} to {values[-1]:g})")
            return
        if flips > 1 or verdicts[0]:
            self._stop(f"the verdict flips {flips} times over the scan")
            return
        self._bracket_from(values, verdicts)
        self._phase = "refine"

    def _after_widen(self):
        values, verdicts, flips = self._monotone()
        if flips > 1 or (flips == 1 and verdicts[0]):
            self._stop("the verdict is not monotone in the separation")
            return
        if flips == 1:
            self._bracket_from(values, verdicts)
            self._phase = "refine"
            return
        self._width *= 2
        if all(verdicts):
            self._pending = [values[0] - 2 * self._width]
        else:
            self._pending = [values[-1] + 2 * self._width]
        if self.count + 1 > self.limit:
            self._stop(f"no bracket within {self.limit} runs")

    def _after_refine(self):
        values, verdicts, flips = self._monotone()
        if flips != 1 or verdicts[0]:
            self._stop("the verdict is not monotone in the separation")
            return
        self._bracket_from(values, verdicts)

    def _bracket_from(self, values, verdicts):
        first = verdicts.index(True)
        previous = (self.fail, self.passing)
        self.fail, self.passing = values[first - 1], values[first]
        if previous[0] is None:
            return
        moved = "pass" if previous[1] != self.passing else "fail"
        if moved == self._moved:
            self._moved_count += 1
        else:
            self._moved, self._moved_count = moved, 1

    def _next_refine(self):
        if self._phase != "refine":
            return
        width = self.passing - self.fail
        if width <= self.resolution:
            self.status = "converged"
            self._pending = []
            return
        if self.count >= self.limit:
            self._stop(f"no convergence within {self.limit} runs "
                       f"(bracket {self.fail:g} to {self.passing:g})")
            return
        self._pending = [self._place()]

    def _passing_secant(self):
        """Root of the line through the two passing runs nearest the bracket, or None.

        The metric grows steeply once the separation is short of the flip, so a
        line through both ends of the bracket lands near the passing end. On the
        passing side it is close to straight, and two passing runs extrapolate
        to its zero far better.
        """
        passed = sorted((value, metric) for value, (met, metric) in self.runs.items()
                        if met and metric is not None and value >= self.passing)[:2]
        if len(passed) < 2:
            return None
        (near, near_metric), (far, far_metric) = passed
        if not far_metric < near_metric <= 0:
            return None
        return near - near_metric * (far - near) / (far_metric - near_metric)

    def _place(self):
        low, high = self.fail, self.passing
        middle = 0.5 * (low + high)
        if high - low <= 4 * self.resolution or self._moved_count >= 3:
            return middle
        margin = 0.1 * (high - low)
        guess = self._passing_secant()
        if guess is not None and low < guess < high:
            return min(max(guess, low + margin), high - margin)
        metric_low, metric_high = self.runs[low][1], self.runs[high][1]
        if metric_low is None or metric_high is None or not metric_low > 0 >= metric_high:
            return middle

        # Illinois: the end left in place twice has its metric halved
        if self._moved_count >= 2:
            if self._moved == "pass":
                metric_low *= 0.5
            else:
                metric_high *= 0.5
        guess = low + metric_low * (high - low) / (metric_low - metric_high)
        margin = 0.1 * (high - low)
        return min(max(guess, low + margin), high - margin)

    # --------------------------------------------------------------------------

    def record(self):
        record = {
            "status": self.status,
            "runs": self.count,
            "limit": self.limit,
            "resolution": self.resolution,
            "probes": [[value, self.runs[value][0], self.runs[value][1]] for value in self.order],
        }
        if self.fail is not None:
            record["bracket"] = {
                "fail": self.fail, "fail_verdict": self.runs[self.fail][0],
                "pass": self.passing, "pass_verdict": self.runs[self.passing][0]}
        if self.status == "converged":
            record["value"] = self.result
        if self.reason:
            record["reason"] = self.reason
        return record
