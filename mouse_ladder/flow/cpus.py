# ----------------------------------------------------------------------------
# cpus.py  CPUs that this process may run on
# ----------------------------------------------------------------------------

import os


def count():
    """CPUs in this process's affinity mask, so that taskset and cpusets are obeyed."""
    return len(os.sched_getaffinity(0))
