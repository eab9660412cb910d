# ==============================================================
# pool.py  Worker pool of one-thread ngspice runs
# ==============================================================

import concurrent.futures
import os


def workers():
    return max(1, len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1)


def each(function, items, count=None):
    """[function(item)] in the order of items, on count workers (default: one a core).
    The first failure is raised once every started item has ended."""
    items = list(items)
    with concurrent.futures.ThreadPoolExecutor(max_workers=count or workers()) as pool:
        futures = [pool.submit(function, item) for item in items]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]
