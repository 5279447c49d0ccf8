# ----------------------------------------------------------------------------
# runtime.py  Processor and wall time of one bench run
# ----------------------------------------------------------------------------

import resource
import time

START = time.monotonic()


def cpu_seconds():
    """User and system time of this process and of every child it has waited for."""
    usages = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in usages)


def report():
    """cpu_min and wall_min of the run so far, for the datasheet's table of sign-off time."""
    print(f"cpu_min = {cpu_seconds() / 60:.2f}")
    print(f"wall_min = {(time.monotonic() - START) / 60:.2f}")
