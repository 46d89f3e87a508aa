"""Runs as a job list: every simulation is one independent, picklable job.

run_jobs(fn, jobs, executor) submits fn(job) for every job to any
concurrent.futures-style executor and returns the results in job order:
  - None (the default): a local process pool as wide as the cores this process may use
    (os.sched_getaffinity: `taskset -c 6,7` gives 2), made and shut down here;
  - a Dask distributed client's executor, `client.get_executor()` (PyPI `distributed`),
    where a user has a cluster; dask_executor() starts a local cluster for the tests and
    the bench (processes, one thread each, no dashboard).
A job carries everything its run depends on (a Monte Carlo job its seed), so a result
does not depend on where or in which order it ran: the same job list gives the same
results on any executor, seed for seed.
Progress: on a long list (more than PROGRESS jobs) a line on stderr every tenth of the
list with the jobs done, elapsed time and an estimate of the time left.
"""
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from contextlib import contextmanager

PROGRESS = 20


def workers():
    return len(os.sched_getaffinity(0))


def local_executor(width=None):
    return ProcessPoolExecutor(width or workers())


def run_jobs(fn, jobs, executor=None, label="jobs", progress=None, stream=None):
    """[fn(job) for job in jobs], computed on `executor` (default: a local process pool)."""
    jobs = list(jobs)
    stream = stream or sys.stderr
    show = len(jobs) > PROGRESS if progress is None else progress
    own = executor is None
    ex = local_executor() if own else executor
    start = time.monotonic()
    try:
        futures = {ex.submit(fn, job): i for i, job in enumerate(jobs)}
        results = [None] * len(jobs)
        step = max(1, len(jobs) // 10)
        for done, fut in enumerate(as_completed(futures), 1):
            results[futures[fut]] = fut.result()
            if show and (done % step == 0 or done == len(jobs)):
                spent = time.monotonic() - start
                left = spent / done * (len(jobs) - done)
                print(f"[{label}] {done}/{len(jobs)} done, {spent:.0f} s, about {left:.0f} s left",
                      file=stream, flush=True)
    finally:
        if own:
            ex.shutdown()
    return results


@contextmanager
def dask_executor(n_workers=2):
    """A local Dask cluster of n_workers processes (one thread each, no dashboard) and
    its client's concurrent.futures executor; both closed on exit."""
    import dask
    from distributed import Client, LocalCluster
    # no web pages: no dashboard, no HTTP routes on the scheduler or the workers
    with dask.config.set({"distributed.scheduler.http.routes": [],
                          "distributed.worker.http.routes": []}):
        cluster = LocalCluster(n_workers=n_workers, threads_per_worker=1, processes=True,
                               dashboard_address=None, worker_dashboard_address=None,
                               host="127.0.0.1")
    client = Client(cluster)
    try:
        yield client.get_executor(pure=False)
    finally:
        client.close()
        cluster.close()
