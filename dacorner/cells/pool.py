# ----------------------------------------------------------------------------
# dacorner/cells/pool.py
# Local worker pool with a progress bar
# ----------------------------------------------------------------------------

import os
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed

from dacorner import DacornerError


def workers():
    return int(os.environ.get("DACORNER_WORKERS", len(os.sched_getaffinity(0))))


def progress(done, total, label, stream=sys.stderr, width=40):
    if not stream.isatty() and done != total:
        return
    filled = width * done // max(total, 1)
    stream.write(f"\r{label:<28} [{'#' * filled}{'.' * (width - filled)}] {done}/{total}")
    if done == total:
        stream.write("\n")
    stream.flush()


def run_all(function, jobs, label):
    """function(job) for every job, one worker a job; the first failure stops the whole run."""
    results = [None] * len(jobs)
    if not jobs:
        return results
    with ProcessPoolExecutor(max_workers=min(workers(), len(jobs))) as pool:
        futures = {pool.submit(function, job): index for index, job in enumerate(jobs)}
        for done, future in enumerate(as_completed(futures), 1):
            error = future.exception()
            if error is not None:
                for other in futures:
                    other.cancel()
                raise error if isinstance(error, DacornerError) else DacornerError(f"{label}: {error}")
            results[futures[future]] = future.result()
            progress(done, len(jobs), label)
    return results
