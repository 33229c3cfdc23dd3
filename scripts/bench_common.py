import math
import os
import resource
import sys


class BenchError(Exception):
    pass


# NUMBERS

def number(text, name):
    try:
        value = float(text)
    except ValueError as error:
        raise BenchError(f"{name}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise BenchError(f"{name}: {text!r} is not finite")
    return value


def whole(text, name):
    value = number(text, name)
    if value != int(value):
        raise BenchError(f"{name}: {text!r} is not a whole number")
    return int(value)


# ENVIRONMENT

def signoff_environment(bench, names):
    """The values of the named variables that signoff sets for a command bench, or None after a message."""
    missing = [name for name in names if name not in os.environ]
    if missing:
        print(f"{bench}: {missing[0]} is not set", file=sys.stderr)
        return None
    return [os.environ[name] for name in names]


# CPU TIME

def cpu_report():
    """The bench's own CPU time with its children's, in the form the CPU-time report reads."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return f"CPU time of the bench: {seconds:.1f} s"
