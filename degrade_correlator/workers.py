"""Pools of worker processes for characterisation and proof jobs, and stops that take them down.

Each worker leads its own process group, which its ngspice runs join, so a failed job, Ctrl-C or
SIGTERM kills every worker with its simulations at once instead of waiting for sessions that may
run for hours.
"""

import multiprocessing
import os
import signal
from concurrent.futures import ProcessPoolExecutor, as_completed
from contextlib import contextmanager

SIGNALS = (signal.SIGINT, signal.SIGTERM)


class Stopped(BaseException):
    """SIGINT or SIGTERM reached the main process."""

    def __init__(self, number):
        super().__init__(signal.Signals(number).name)
        self.number = number


def _stop(number, frame):
    raise Stopped(number)


@contextmanager
def stops():
    """SIGINT and SIGTERM raise Stopped inside the block, and the handlers before it come back after."""
    before = {number: signal.signal(number, _stop) for number in SIGNALS}
    try:
        yield
    finally:
        for number, handler in before.items():
            signal.signal(number, handler)


@contextmanager
def _held():
    """SIGINT and SIGTERM wait while a pool starts its threads and workers.

    A stop raised between the creation and the start of the pool's manager thread leaves a
    thread that shutdown cannot join."""
    signal.pthread_sigmask(signal.SIG_BLOCK, SIGNALS)
    try:
        yield
    finally:
        signal.pthread_sigmask(signal.SIG_UNBLOCK, SIGNALS)


def _own_group():
    os.setpgid(0, 0)
    for number in SIGNALS:
        signal.signal(number, signal.SIG_DFL)

    # the mask of the starting pool is inherited, and ngspice would keep it
    signal.pthread_sigmask(signal.SIG_UNBLOCK, SIGNALS)


def _kill(pool):
    for process in multiprocessing.active_children():
        # a worker that has not reached its own group yet has no ngspice run either
        for kill in (os.killpg, os.kill):
            try:
                kill(process.pid, signal.SIGKILL)
            except (ProcessLookupError, PermissionError):
                pass
    pool.shutdown(wait=True, cancel_futures=True)


def run(function, items, count, on_done=None):
    """function(item) for every item on count workers, the results in the order of the items.

    on_done(item, result) is called in the main process as each job ends. The first failure, or
    a stop, kills every worker and its ngspice runs before it is raised.
    """
    items = list(items)
    results = [None] * len(items)
    pool = None
    try:
        with _held():
            pool = ProcessPoolExecutor(max_workers=max(1, min(count, len(items))), initializer=_own_group)
            futures = {pool.submit(function, item): number for number, item in enumerate(items)}
        for future in as_completed(futures):
            number = futures[future]
            results[number] = future.result()
            if on_done is not None:
                on_done(items[number], results[number])
    except BaseException:
        if pool is not None:
            _kill(pool)
        raise
    pool.shutdown(wait=True)
    return results
