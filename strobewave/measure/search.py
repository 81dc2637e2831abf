# ==============================================================================
# search.py      Bracketed pushout search for one constraint point
# ==============================================================================

import math

LIMIT = 24              # runs a point
RESOLUTION = 0.1        # converged bracket width, in time_unit
WIDTH = 1.0             # first half-width of a warm-started bracket
SLACK = 1e-9            # float tolerance on a converged bracket, in time_unit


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
        if self.count + 1 > self.limit:
            self._stop(f"no bracket within {self.limit} runs")
            return
        self._width *= 2
        self._pending = [self._reach(values, all(verdicts))]

    def _reach(self, values, passed):
        """Next run outside a bracket whose ends agree.

        The step grows geometrically. Where the two runs nearest the flip
        carry a metric, their line is followed instead, but never farther
        than the geometric step and never closer than the resolution.
        """
        step = 2 * self._width
        if passed:
            end, sign = values[0], -1.0
            near = [(value, self.runs[value][1]) for value in values[:2]]
        else:
            end, sign = values[-1], 1.0
            near = [(value, self.runs[value][1]) for value in values[-2:][::-1]]
        if len(near) == 2 and all(metric is not None for _, metric in near):
            (first, first_metric), (second, second_metric) = near
            if first_metric != second_metric:
                root = first - first_metric * (second - first) / (second_metric - first_metric)
                reach = sign * (root - end) + 0.5 * self.resolution
                if reach > 0:
                    step = min(max(reach, self.resolution), step)
        return end + sign * step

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
        if width <= self.resolution + SLACK:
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

    def _estimate(self):
        """Where the metric crosses zero inside the bracket, or None."""
        low, high = self.fail, self.passing
        guess = self._passing_secant()
        if guess is not None and low < guess < high:
            return guess
        metric_low, metric_high = self.runs[low][1], self.runs[high][1]
        if metric_low is None or metric_high is None or not metric_low > 0 >= metric_high:
            return None

        # Illinois: the end left in place twice has its metric halved
        if self._moved_count >= 2:
            if self._moved == "pass":
                metric_low *= 0.5
            else:
                metric_high *= 0.5
        return low + metric_low * (high - low) / (metric_low - metric_high)

    def _place(self):
        """Next run inside the bracket.

        The run is set half the resolution past the estimated flip, on the side
        of the nearer end, so that an exact estimate closes the bracket with
        this run or the next. A bracket within twice the resolution is closed
        by one run placed anywhere between its ends less the resolution.
        """
        low, high = self.fail, self.passing
        middle = 0.5 * (low + high)
        guess = None if self._moved_count >= 3 else self._estimate()
        if guess is None:
            guess = middle
        if high - low <= 2 * self.resolution:
            return min(max(guess, high - self.resolution), low + self.resolution)
        half = 0.5 * self.resolution
        target = guess + half if guess - low <= high - guess else guess - half
        return min(max(target, low + half), high - half)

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
