# -----------------------------------------------------------------------------
# measure.py  lock time from paired edges, reset-test and case results
# -----------------------------------------------------------------------------
import math
import re
import xml.etree.ElementTree as ElementTree

LOCK_ERROR_S = 50e-12     # a feedback edge within this of its reference edge
LOCK_HOLD    = 100        # reference edges that must follow within it


class MeasureError(ValueError):
    pass


def lock_time(pairs, t_release, limit=LOCK_ERROR_S, hold=LOCK_HOLD):
    """Seconds from t_release after which every feedback edge stays within limit of its
    reference edge; None when the last run of good edges is shorter than hold.

    pairs: (t_ref, fb - ref) in time order; an unpaired edge (nan) is a bad one.
    """
    times, errors = [], []
    for pair in pairs:
        try:
            t, error = (float(x) for x in pair)
        except (TypeError, ValueError):
            raise MeasureError(f"edge pair {pair!r} is not two numbers") from None
        if not math.isfinite(t) or (times and t <= times[-1]):
            raise MeasureError(f"edge times do not rise at {t!r}")
        times.append(t)
        errors.append(error)
    k = len(errors)
    while k > 0 and abs(errors[k - 1]) <= limit:
        k -= 1
    if len(errors) - k < hold:
        return None
    return times[k] - t_release


def case_results(path):
    """{case: (passed, message)} from a cocotb results file; a missing or empty file raises."""
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise MeasureError(f"{path} was not written: the simulation stopped") from None
    except ElementTree.ParseError as err:
        raise MeasureError(f"{path} is not readable: {err}") from None
    outcome = {}
    for case in root.iter("testcase"):
        problems = [child for child in case if child.tag in ("failure", "error", "skipped")]
        message = "; ".join((child.get("message") or child.tag) for child in problems)
        outcome[case.get("name")] = (not problems, message)
    if not outcome:
        raise MeasureError(f"{path} names no case")
    return outcome


def reset_outcome(log, outputs):
    """(unknown outputs, unchecked outputs) from the reset test's log; a log that did not
    finish or checked nothing raises."""
    checked = set(re.findall(r"^checked (\w+)$", log, re.MULTILINE))
    unknown = set(re.findall(r"^unknown (\w+) at ", log, re.MULTILINE))
    if not re.search(r"^finished$", log, re.MULTILINE):
        raise MeasureError("the reset test did not finish")
    if not checked or not outputs:
        raise MeasureError("the reset test checked no output")
    return sorted(unknown), sorted(set(outputs) - checked)
