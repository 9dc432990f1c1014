"""CPU seconds of a bench: its own process and every child it has waited for (getrusage).

ngspice's "Total analysis time" leaves out each run's parse and set-up and the bench's own
Python (review G9); the operating system's figure counts all of it, and a run made in a
thread beside another is counted once, when it ends.
"""
import resource


def cpu_seconds():
    """User plus system CPU seconds of this process and of its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime
