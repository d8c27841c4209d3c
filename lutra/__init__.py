"""lutra-slice: current-mode npn13G2 slices for IHP SG13G2."""

import os


def cores():
    """Cores this process may run on, which taskset and CI runners can narrow below os.cpu_count()."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1
