"""Child processes that end with their parent.

A pool worker or a tool run (ngspice, Magic) started through here asks the kernel
(prctl PR_SET_PDEATHSIG) for SIGTERM when the process that started it ends, however it
ends (SIGTERM, SIGKILL, an exception): killing `python -m whr.char` by its PID leaves no
worker and no ngspice behind under PID 1.

    with pool(n) as ex: ...     a ProcessPoolExecutor whose workers die with their parent,
                                and are ended at once when the block ends by an exception
    die_with_parent()           preexec_fn for subprocess.run/Popen
"""
from __future__ import annotations

import ctypes
import ctypes.util
import multiprocessing
import os
import signal
from concurrent.futures import ProcessPoolExecutor
from contextlib import contextmanager

PR_SET_PDEATHSIG = 1
# loaded here, in the parent: as a preexec_fn die_with_parent runs in a child forked from a
# process that may have threads (whr.sens runs ngspice from a thread pool), where
# find_library (it runs ldconfig) or a dlopen could deadlock
_libc = ctypes.CDLL(ctypes.util.find_library("c") or "libc.so.6", use_errno=True)


def die_with_parent(sig: int = signal.SIGTERM) -> None:
    """Ask for `sig` when the parent ends (Linux); if the parent is already gone, end now."""
    parent = os.getppid()
    if _libc.prctl(PR_SET_PDEATHSIG, int(sig), 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    if os.getppid() != parent:          # the parent ended before prctl took effect
        os.kill(os.getpid(), sig)


ADDR_NO_RANDOMIZE = 0x0040000      # personality(2) flag: the layout `setarch -R` gives


def fixed_addresses() -> None:
    """preexec_fn: run the child at the same addresses every time (no ASLR for it, as
    `setarch -R`).  Magic keys some hash tables by address, so the order in which its
    extraction sums a node's capacitances, and with it the last digit of a sum, otherwise
    changes from run to run (whr__hdlat_1: 0.06226f or 0.06227f)."""
    cur = _libc.personality(0xffffffff)
    if cur == -1 or _libc.personality(cur | ADDR_NO_RANDOMIZE) == -1:
        raise OSError(ctypes.get_errno(), "personality(ADDR_NO_RANDOMIZE) failed")


def _worker_init() -> None:
    die_with_parent()
    # a forked worker inherits its parent's handlers: SIGTERM ends it as by default
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    # a worker leaves SIGINT to its parent (which shuts the pool down): Ctrl-C prints one
    # message, not one traceback per worker
    signal.signal(signal.SIGINT, signal.SIG_IGN)


@contextmanager
def pool(workers: int):
    """A ProcessPoolExecutor of `workers` workers that die with this process.  When the
    block ends by an exception (a failed job, Ctrl-C, SIGTERM raised as an exception) the
    queued jobs are cancelled and the running workers are ended now, instead of every queued
    job running to completion first."""
    before = set(multiprocessing.active_children())
    ex = ProcessPoolExecutor(max_workers=max(1, workers), initializer=_worker_init)
    try:
        yield ex
    except BaseException:
        ex.shutdown(wait=False, cancel_futures=True)
        mine = [p for p in multiprocessing.active_children() if p not in before]
        for p in mine:
            p.terminate()
        for p in mine:
            p.join()
        raise
    ex.shutdown()
