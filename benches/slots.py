"""Simulator slots: at most N simulator processes at once on this machine,
across every bench run that is going, whatever started them.

The sign-off starts every bench run of its row phase at once (`-j` as large
as the runs, Makefile), so that no run waits for another's slot in the
order of the locked file's rows; the number of simulators running is held
here instead. Every simulator process a bench starts (ngspice, Icarus's
vvp and its compile, the OpenROAD flow) runs inside `held()`, which waits
for free slots in a folder that every bench on the machine shares.

- The folder: $USLOCK_SLOTS_DIR, else uslock-slots-<uid> in the system's
  temporary folder (tempfile.gettempdir(): $TMPDIR when set; the same for
  every checkout and every copy the sign-off makes for a fault, so the
  limit holds across all of them).
- The slots: $USLOCK_SLOTS, else the machine's cores, at most 8 (the
  project's limit of 8 simulator processes at once).
- A request names how many slots it takes (the flow takes its threads) and
  a priority. The waiting request of highest priority is served first,
  then the earliest; a request that does not fit yet holds back every
  request after it (so a request of two slots is not passed over forever).
- Entries are files in the folder, each named by its kind, priority, time,
  process, thread and slots: `held-...` for a running simulator, `wait-...`
  for a request. An entry whose process has ended is dropped by the next
  request (a bench killed by a time-out frees its slots). A file of any
  other name there is an error, named.
- One lock file (`lock`, flock) serialises every look at the folder.

Nothing here measures a figure; a slot changes when a simulator starts,
never what it computes.
"""
from __future__ import annotations

import fcntl
import itertools
import os
import re
import tempfile
import threading
import time
from contextlib import contextmanager
from pathlib import Path

POLL_S = 0.2                 # how often a waiting request looks again
LIMIT = 8                    # the project's most simulator processes at once

_SEQ = itertools.count()
_NAME = re.compile(r"^(held|wait)-(\d+)-(\d+)-(\d+)-(\d+)-(\d+)-(\d+)$")


class SlotError(RuntimeError):
    """The slots folder cannot be read or a request is malformed."""


def folder() -> Path:
    d = (os.environ.get("USLOCK_SLOTS_DIR")
         or str(Path(tempfile.gettempdir()) / f"uslock-slots-{os.getuid()}"))
    p = Path(d)
    p.mkdir(parents=True, exist_ok=True)
    return p


def env_count(name: str, default: int, error=None) -> int:
    """The whole number >= 1 in environment variable NAME, else DEFAULT
    when it is unset or blank. A garbled or non-positive value raises ERROR
    (an exception class; SlotError when None)."""
    error = error or SlotError
    v = os.environ.get(name)
    if v is None or not v.strip():
        return default
    try:
        n = int(v)
    except ValueError as exc:
        raise error(f"{name}={v!r} is not a whole number") from exc
    if n < 1:
        raise error(f"{name}={v!r}: at least 1")
    return n


def size() -> int:
    """How many slots: $USLOCK_SLOTS, else min(cores, 8). A garbled or
    non-positive value raises."""
    return env_count("USLOCK_SLOTS", max(1, min(LIMIT, os.cpu_count() or 1)))


def _alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def entries(d: Path) -> list[dict]:
    """Every entry of folder D: kind, priority, time (ns), pid, thread,
    sequence, slots, path. A file of another name raises, naming it."""
    out = []
    for p in sorted(d.iterdir()):
        if p.name == "lock":
            continue
        m = _NAME.match(p.name)
        if not m:
            raise SlotError(f"{p}: not a slot entry (remove it, or empty {d})")
        kind, prio, t, pid, tid, seq, n = m.groups()
        out.append({"kind": kind, "prio": int(prio), "t": int(t), "pid": int(pid),
                    "tid": int(tid), "seq": int(seq), "n": int(n), "path": p})
    return out


def grant(entries_: list[dict], me: dict, total: int) -> bool:
    """True when request ME may start now: the slots held leave room for
    its slots, and no waiting request comes before it (higher priority, or
    the same priority and earlier). A request larger than TOTAL takes all."""
    used = sum(e["n"] for e in entries_ if e["kind"] == "held")
    need = min(me["n"], total)
    key = (-me["prio"], me["t"], me["pid"], me["tid"], me["seq"])
    for e in entries_:
        if e["kind"] == "wait" and (-e["prio"], e["t"], e["pid"], e["tid"], e["seq"]) < key:
            return False
    return used + need <= total


def _name(kind: str, r: dict) -> str:
    return f"{kind}-{r['prio']}-{r['t']}-{r['pid']}-{r['tid']}-{r['seq']}-{r['n']}"


@contextmanager
def _locked(d: Path):
    with open(d / "lock", "a") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


@contextmanager
def held(n: int = 1, priority: int = 0, timeout_s: float | None = None):
    """Wait for N slots (priority PRIORITY, higher first), hold them for the
    body, then free them. TIMEOUT_S (None: no limit) raises SlotError when
    the wait is longer."""
    if not isinstance(n, int) or n < 1:
        raise SlotError(f"a request takes at least one slot, not {n!r}")
    if not isinstance(priority, int) or priority < 0:
        raise SlotError(f"priority must be a whole number >= 0, not {priority!r}")
    d, total = folder(), size()
    me = {"prio": priority, "t": time.time_ns(), "pid": os.getpid(),
          "tid": threading.get_ident() % 10**9, "seq": next(_SEQ), "n": n}
    wait_p, held_p = d / _name("wait", me), d / _name("held", me)
    t0 = time.time()
    with _locked(d):
        wait_p.touch()
    try:
        while True:
            with _locked(d):
                es = entries(d)
                for e in es:
                    if not _alive(e["pid"]):
                        e["path"].unlink(missing_ok=True)
                es = [e for e in es if e["path"].exists()]
                if grant([e for e in es if e["path"] != wait_p], me, total):
                    held_p.touch()
                    wait_p.unlink()
                    break
            if timeout_s is not None and time.time() - t0 > timeout_s:
                raise SlotError(f"no free slot within {timeout_s:g} s ({d})")
            time.sleep(POLL_S)
    finally:
        if wait_p.exists():
            with _locked(d):
                wait_p.unlink(missing_ok=True)
    try:
        yield
    finally:
        with _locked(d):
            held_p.unlink(missing_ok=True)
