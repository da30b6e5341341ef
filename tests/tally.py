import math
import sys

results = {"passed": 0, "failed": 0}


def check(name, condition):
    results["passed" if condition else "failed"] += 1
    if not condition:
        print(f"FAIL {name}")


def raises(error, function, *arguments, **keywords):
    try:
        function(*arguments, **keywords)
    except error:
        return True
    return False


# The make targets accept only a last line of this form with no failures.
def finish():
    print(f"{results['passed']} passed, {results['failed']} failed")
    sys.exit(1 if results["failed"] else 0)


def uneven_time(stop, step, start=0.0):
    """Time points with steps of 0.5 to 1.5 times the nominal, as a simulator takes them."""
    time, moment, index = [], start, 0
    while moment <= stop:
        time.append(moment)
        moment += step * (1 + 0.5 * math.sin(index * 0.7))
        index += 1
    return time
