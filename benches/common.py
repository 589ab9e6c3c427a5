"""Common plumbing for the project's command benches.

A bench run by signoff finds its corner in the SIGNOFF_* environment and the
leaf cells in $SIGNOFF_NETLIST; the composite levels (la, ring, hogge_pd, fd,
div, deser, lane) are .included from circuits/. Run on its own (while
designing), a bench takes its corner from the locked limits file and the leaf
cells straight from circuits/.

Every failure raises: a simulation that did not finish, an ngspice error, a
failed measure or an unparsed number is never a pass or a zero.

CPU accounting: a bench prints its own CPU seconds (user plus system, of
itself and of every child it waited for, ngspice included) as `cpu_s = N`
when it exits, for information. corner() arranges it for a bench run as a
program (python3 -m benches.NAME); cpu_report_at_exit() does it for any
other main.
"""
from __future__ import annotations

import atexit
import multiprocessing
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["term", "ctle", "la_stage", "offdac", "cml_latch", "cml_xor", "cp", "cpdac",
          "lpf", "vco_cell", "phbuf", "fd_logic", "c2c", "bias"]
COMPOSITES = ["la", "ring", "hogge_pd", "fd", "div", "deser", "lane"]


class BenchError(RuntimeError):
    """A bench could not produce its figure."""


def system() -> dict:
    """The project's numbers (config/system.toml)."""
    with open(ROOT / "config" / "system.toml", "rb") as fh:
        return tomllib.load(fh)


def _limits() -> dict:
    with open(ROOT / "signoff" / "uslock.limits.toml", "rb") as fh:
        return tomllib.load(fh)


def cpu_seconds() -> float:
    """CPU seconds of this process and of every child it has waited for
    (user plus system): os.times(), whose children's part holds each
    finished ngspice run."""
    t = os.times()
    return float(t.user + t.system + t.children_user + t.children_system)


def cpu_line() -> str:
    """The line a bench prints at exit: 'cpu_s = N' (one decimal)."""
    return f"cpu_s = {cpu_seconds():.1f}"


_CPU_HOOK_PID: int | None = None


def _print_cpu_line() -> None:
    if os.getpid() == _CPU_HOOK_PID:        # not in a forked child
        print(cpu_line(), flush=True)


def cpu_report_at_exit() -> None:
    """Print cpu_line() when this process exits (atexit; registered once,
    and only in the main process, not in a worker of a process pool)."""
    global _CPU_HOOK_PID
    if _CPU_HOOK_PID is not None or multiprocessing.parent_process() is not None:
        return
    _CPU_HOOK_PID = os.getpid()
    atexit.register(_print_cpu_line)


def _main_is_bench() -> bool:
    """True when the program running is a module of benches/ (python3 -m
    benches.NAME or python3 benches/NAME.py)."""
    main = sys.modules.get("__main__")
    spec = getattr(main, "__spec__", None)
    if spec is not None and str(getattr(spec, "name", "")).startswith("benches."):
        return True
    path = getattr(main, "__file__", None)
    return bool(path) and Path(path).resolve().parent == ROOT / "benches"


def corner(name: str | None = None) -> dict:
    """The corner this run is at: from signoff's environment, else by name
    from the locked limits file. Keys: name, process, vdd, temp, rscale,
    cscale, wscale, cwire, vtsigma, seed (None when no mismatch is drawn).
    In a bench run as a program it also arranges the cpu_s line at exit."""
    if _main_is_bench():
        cpu_report_at_exit()
    env = os.environ
    if name is None and "SIGNOFF_CORNER" in env:
        c = {"name": env["SIGNOFF_CORNER"], "process": env["SIGNOFF_PROCESS"],
             "vdd": float(env["SIGNOFF_VDD"]), "temp": float(env["SIGNOFF_TEMP"])}
        for key in ("rscale", "cscale", "wscale", "cwire", "vtsigma"):
            c[key] = float(env["SIGNOFF_" + key.upper()])
        seed = env.get("SIGNOFF_SEED", "")
        c["seed"] = int(seed) if seed.strip() else None
        return c
    name = name or "tt"
    for cn in _limits()["corner"]:
        if cn["name"] == name:
            c = {"name": cn["name"], "process": cn["process"], "vdd": float(cn["vdd"]),
                 "temp": float(cn["temp"]), "seed": None}
            c.update({k: float(v) for k, v in cn["params"].items()})
            wscale = env.get("USLOCK_WSCALE")
            if wscale:
                c["wscale"] = float(wscale)
            return c
    raise BenchError(f"no corner named {name!r} in signoff/uslock.limits.toml")


def header_text(c: dict) -> str:
    """The corner's header: C's own 'header_file' when it has one (a copy
    at another wire scale), else signoff's own file when it gave one, else
    the same lines written from the corner."""
    if c.get("header_file"):                  # characterize.at_wire_scale's copy
        return Path(c["header_file"]).read_text()
    hdr = os.environ.get("SIGNOFF_HEADER")
    if hdr and os.environ.get("SIGNOFF_CORNER") == c["name"]:
        return Path(hdr).read_text()
    models = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}[c["process"]]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    lines = [f"* {c['name']}", f".include {pdk}/asap7/models/ngspice/{models}",
             ".option seed=1", f".temp {c['temp']:g}", f".param vdd={c['vdd']:g}"]
    for key in ("rscale", "cscale", "wscale", "cwire", "vtsigma"):
        lines.append(f".param {key}={c[key]:g}")
    return "\n".join(lines) + "\n"


def leaf_netlist_text() -> str:
    """The leaf cells: $SIGNOFF_NETLIST under signoff, else circuits/*.sp."""
    net = os.environ.get("SIGNOFF_NETLIST")
    if net:
        return Path(net).read_text()
    parts = []
    for leaf in LEAVES:
        p = ROOT / "circuits" / f"{leaf}.sp"
        if p.exists():
            parts.append(p.read_text())
    return "\n".join(parts)


def composite_includes(names) -> str:
    """.include lines for composite levels (they only instantiate leaves)."""
    out = []
    for n in names:
        p = ROOT / "circuits" / f"{n}.sp"
        if not p.exists():
            raise BenchError(f"missing composite circuits/{n}.sp")
        out.append(f".include {p}")
    return "\n".join(out) + "\n"


def run_dir(sub: str) -> Path:
    """A folder for this bench's runs: under $SIGNOFF_DIR, else build/runs."""
    base = Path(os.environ.get("SIGNOFF_DIR") or (ROOT / "build" / "runs"))
    d = base / sub
    d.mkdir(parents=True, exist_ok=True)
    return d


_ERR = re.compile(r"(^|\n)\s*(error|fatal)\b|timestep too small|singular matrix|"
                  r"simulation\(s\) aborted|no such (file|vector)|unknown subckt|"
                  r"could not find|cannot find|doAnalyses: |measure .* failed|"
                  r"is not (defined|a valid)", re.IGNORECASE)


_TL = threading.local()


def thread_cpu_seconds() -> float:
    """CPU seconds of the calling thread and of every simulator run it
    waited for (run_ngspice's own wait4 figure, add_child_cpu's): a part's
    cost when parts run side by side in threads, where the process's
    children's total (cpu_seconds) mixes them."""
    return time.thread_time() + getattr(_TL, "child_s", 0.0)


def add_child_cpu(seconds: float) -> None:
    """Count SECONDS of a child process that this thread waited for."""
    _TL.child_s = getattr(_TL, "child_s", 0.0) + float(seconds)


@contextmanager
def priority(p: int):
    """Run the body's simulators at slot priority P (benches/slots.py:
    higher first); nests, and holds for the calling thread only."""
    old = getattr(_TL, "prio", None)
    _TL.prio = int(p)
    try:
        yield
    finally:
        _TL.prio = old


def sim_priority() -> int:
    """The calling thread's slot priority: priority()'s, else BENCH_PRIORITY."""
    p = getattr(_TL, "prio", None)
    return BENCH_PRIORITY if p is None else p


BENCH_PRIORITY = 0          # a bench's main may raise it for every simulator it starts


class Pool(ThreadPoolExecutor):
    """A thread pool for a bench's runs side by side. Each task runs at the
    submitting thread's slot priority, and the tasks' CPU (their threads'
    own and their simulators', thread_cpu_seconds) is counted to the
    submitting thread when the pool shuts down (the end of its `with`), so
    that a part's cost (benches/characterize.py Part) holds its workers'."""

    def __init__(self, max_workers: int):
        super().__init__(max_workers=max(1, int(max_workers)))
        self._acc, self._acc_lock, self._prio = 0.0, threading.Lock(), sim_priority()

    def submit(self, fn, /, *args, **kwargs):
        def task():
            t0 = thread_cpu_seconds()
            try:
                with priority(self._prio):
                    return fn(*args, **kwargs)
            finally:
                with self._acc_lock:
                    self._acc += thread_cpu_seconds() - t0
        return super().submit(task)

    def shutdown(self, wait: bool = True, **kwargs):
        super().shutdown(wait, **kwargs)
        if wait:
            with self._acc_lock:
                acc, self._acc = self._acc, 0.0
            add_child_cpu(acc)


def jobs(default: int = 1) -> int:
    """A bench's runs side by side: $USLOCK_JOBS, else DEFAULT. The slots
    (benches/slots.py) still hold the machine's simulators to their count.
    A garbled or non-positive value raises."""
    from benches import slots
    return slots.env_count("USLOCK_JOBS", default, BenchError)


def write_spiceinit(folder: Path) -> None:
    """ngspice's .spiceinit in FOLDER (the kit's OSDI model, one thread),
    written whole by a rename, so that runs side by side in one folder
    never read it half written."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    text = (f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n"
            "set ngbehavior=hsa\n")
    p = folder / ".spiceinit"
    if p.exists() and p.read_text() == text:
        return
    tmp = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    tmp.write_text(text)
    os.replace(tmp, p)


def run_ngspice_cpu(deck: str, folder: Path, name: str, timeout_s: float = 3600.0,
                    allowed=None) -> tuple[str, float]:
    """Write DECK as folder/name.sp and run ngspice in batch there with one
    thread, inside a simulator slot (benches/slots.py, at sim_priority()).
    Returns (log, the run's own CPU seconds: user plus system, from wait4).
    Raises BenchError when the run failed in any way ngspice reports (it may
    exit 0 after an abort): a non-zero exit, an error line, or no closing
    echo USLOCK_DONE. ALLOWED(lines, k) -> bool, when given, names the log
    lines that are not errors although they look like one (a paused
    transient's own reports)."""
    from benches import slots
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    out_path, err_path = folder / f"{name}.stdout", folder / f"{name}.stderr"
    log_path = folder / f"{name}.log"
    with slots.held(1, sim_priority()):
        with open(out_path, "w") as fo, open(err_path, "w") as fe:
            proc = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=fo,
                                    stderr=fe, stdin=subprocess.DEVNULL)
            t0 = time.time()
            while True:
                pid, status, ru = os.wait4(proc.pid, os.WNOHANG)
                if pid:
                    break
                if time.time() - t0 > timeout_s:
                    proc.kill()
                    _, _, ru = os.wait4(proc.pid, 0)
                    proc.returncode = -9
                    add_child_cpu(ru.ru_utime + ru.ru_stime)
                    raise BenchError(f"ngspice {name}: time-out after {timeout_s:g} s")
                time.sleep(0.05)
    proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = float(ru.ru_utime + ru.ru_stime)
    add_child_cpu(cpu)
    log = out_path.read_text() + "\n" + err_path.read_text()
    out_path.unlink()
    err_path.unlink()
    log_path.write_text(log)
    lines = log.splitlines()
    bad = [ln for k, ln in enumerate(lines) if _ERR.search("\n" + ln)
           and "warning" not in ln.lower() and not (allowed is not None and allowed(lines, k))]
    if proc.returncode != 0 or bad:
        raise BenchError(f"ngspice {name} failed (exit {proc.returncode}) in {folder}: "
                         + "; ".join(bad[:5]))
    if "USLOCK_DONE" not in log:
        raise BenchError(f"ngspice {name}: the deck's closing echo USLOCK_DONE is missing "
                         f"(run did not finish), see {log_path}")
    return log, cpu


def run_ngspice(deck: str, folder: Path, name: str, timeout_s: float = 3600.0,
                allowed=None) -> str:
    """run_ngspice_cpu's log alone."""
    return run_ngspice_cpu(deck, folder, name, timeout_s, allowed)[0]


def meas(log: str, key: str) -> float:
    """The value that `meas`/`print`/`echo` wrote as 'key = number'. A
    missing or unparsable value raises (a failed meas keeps no value here)."""
    m = list(re.finditer(rf"^\s*{re.escape(key)}\s*=\s*([-+0-9.eE]+)\b", log, re.M))
    if not m:
        raise BenchError(f"no value for {key!r} in the log")
    try:
        return float(m[-1].group(1))
    except ValueError as exc:
        raise BenchError(f"unparsable value for {key!r}: {m[-1].group(1)!r}") from exc


def read_wrdata(path: Path, ncols: int) -> np.ndarray:
    """Read an ngspice wrdata file of NCOLS vectors: returns t and each
    vector's values as columns (t, v1, v2, ...). Raises on a missing or
    empty file, a ragged or unparsable row, a row of the wrong width or a
    non-finite value."""
    if not isinstance(ncols, int) or ncols < 1:
        raise BenchError(f"read_wrdata: ncols must be a positive int, got {ncols!r}")
    if not Path(path).exists():
        raise BenchError(f"missing waveform file {path}")
    if Path(path).stat().st_size == 0:
        raise BenchError(f"{path}: empty waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:                   # a ragged or unparsable row
        raise BenchError(f"{path}: unreadable waveform file ({exc})") from exc
    if data.size == 0:
        raise BenchError(f"{path}: empty waveform file")
    if data.shape[1] != 2 * ncols:
        raise BenchError(f"{path}: {data.shape[1]} columns, expected {2 * ncols}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a non-finite value in the waveform")
    return np.column_stack([data[:, 0]] + [data[:, 2 * k + 1] for k in range(ncols)])


def deck_head(title: str, c: dict, composites=()) -> str:
    """Title, the corner's header, the leaf cells and the composites."""
    return (f"* {title}\n" + header_text(c) + "\n" + leaf_netlist_text() + "\n"
            + composite_includes(composites))


def figure(name: str, value: float, fmt: str = "{:.6g}") -> None:
    """Print a figure as signoff reads it: 'name = number'."""
    if value is None or not np.isfinite(value):
        raise BenchError(f"figure {name} has no finite value: {value!r}")
    print(f"{name} = {fmt.format(value)}", flush=True)
