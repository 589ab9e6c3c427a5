"""benches/slots.py: the machine's simulator slots."""
import os
import subprocess
import threading
import time

import pytest

from benches import slots


def _e(kind, prio, t, n=1, pid=1, tid=1, seq=0):
    return {"kind": kind, "prio": prio, "t": t, "pid": pid, "tid": tid, "seq": seq, "n": n}


def test_grant_counts_the_slots_held():
    me = _e("wait", 0, 10)
    assert slots.grant([_e("held", 0, 1)], me, 2)
    assert not slots.grant([_e("held", 0, 1, n=2)], me, 2)
    assert not slots.grant([_e("held", 0, 1), _e("held", 0, 2)], me, 2)
    # a request of two fits only where two are free
    assert not slots.grant([_e("held", 0, 1)], _e("wait", 0, 10, n=2), 2)
    assert slots.grant([], _e("wait", 0, 10, n=2), 2)
    # larger than the whole: takes all, once all are free
    assert slots.grant([], _e("wait", 0, 10, n=5), 2)
    assert not slots.grant([_e("held", 0, 1)], _e("wait", 0, 10, n=5), 2)


def test_grant_serves_higher_priority_first_in_both_orders():
    hi, lo = _e("wait", 5, 20, tid=2), _e("wait", 1, 10, tid=3)
    assert slots.grant([lo], hi, 1) and not slots.grant([hi], lo, 1)
    hi, lo = _e("wait", 5, 10, tid=2), _e("wait", 1, 20, tid=3)
    assert slots.grant([lo], hi, 1) and not slots.grant([hi], lo, 1)


def test_grant_serves_the_earlier_at_equal_priority_in_both_orders():
    early, late = _e("wait", 3, 10, tid=2), _e("wait", 3, 20, tid=3)
    assert slots.grant([late], early, 1) and not slots.grant([early], late, 1)


def test_a_wide_request_holds_back_the_later_ones():
    # one slot free of two: the earlier two-slot request waits, and so does the later one-slot one
    wide, narrow = _e("wait", 0, 10, n=2, tid=2), _e("wait", 0, 20, tid=3)
    held = [_e("held", 0, 1, tid=4)]
    assert not slots.grant(held + [narrow], wide, 2)
    assert not slots.grant(held + [wide], narrow, 2)


def test_size_reads_the_environment(monkeypatch):
    monkeypatch.setenv("USLOCK_SLOTS", "3")
    assert slots.size() == 3
    monkeypatch.delenv("USLOCK_SLOTS")
    assert slots.size() == max(1, min(8, os.cpu_count() or 1))
    for bad in ("abc", "0", "-2", "1.5"):
        monkeypatch.setenv("USLOCK_SLOTS", bad)
        with pytest.raises(slots.SlotError):
            slots.size()


def test_a_foreign_file_in_the_folder_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("USLOCK_SLOTS_DIR", str(tmp_path))
    (tmp_path / "held-garbled").write_text("")
    with pytest.raises(slots.SlotError, match="not a slot entry"):
        with slots.held(1, timeout_s=2):
            pass


def test_bad_requests_raise(tmp_path, monkeypatch):
    monkeypatch.setenv("USLOCK_SLOTS_DIR", str(tmp_path))
    for n, p in ((0, 0), (1, -1), (1.5, 0)):
        with pytest.raises(slots.SlotError):
            with slots.held(n, p):
                pass


def test_held_never_runs_more_than_the_slots(tmp_path, monkeypatch):
    monkeypatch.setenv("USLOCK_SLOTS_DIR", str(tmp_path))
    monkeypatch.setenv("USLOCK_SLOTS", "2")
    monkeypatch.setattr(slots, "POLL_S", 0.01)
    lock, now, peak, done = threading.Lock(), [0], [0], []

    def work(k):
        with slots.held(1, timeout_s=30):
            with lock:
                now[0] += 1
                peak[0] = max(peak[0], now[0])
            time.sleep(0.1)
            with lock:
                now[0] -= 1
        done.append(k)

    th = [threading.Thread(target=work, args=(k,)) for k in range(6)]
    for t in th:
        t.start()
    for t in th:
        t.join()
    assert sorted(done) == list(range(6))
    assert peak[0] == 2
    assert [p.name for p in tmp_path.iterdir()] == ["lock"]      # every entry freed


def test_a_dead_holder_is_dropped(tmp_path, monkeypatch):
    monkeypatch.setenv("USLOCK_SLOTS_DIR", str(tmp_path))
    monkeypatch.setenv("USLOCK_SLOTS", "1")
    proc = subprocess.Popen(["true"])
    proc.wait()
    (tmp_path / f"held-0-1-{proc.pid}-1-0-1").write_text("")
    with slots.held(1, timeout_s=5):
        names = sorted(p.name for p in tmp_path.iterdir())
    assert not any(f"-{proc.pid}-" in n for n in names)


def test_a_live_holder_keeps_its_slot(tmp_path, monkeypatch):
    monkeypatch.setenv("USLOCK_SLOTS_DIR", str(tmp_path))
    monkeypatch.setenv("USLOCK_SLOTS", "1")
    monkeypatch.setattr(slots, "POLL_S", 0.01)
    (tmp_path / f"held-0-1-{os.getpid()}-999-0-1").write_text("")
    with pytest.raises(slots.SlotError, match="no free slot"):
        with slots.held(1, timeout_s=0.2):
            pass
    assert not any(p.name.startswith("wait-") for p in tmp_path.iterdir())


def _burn(seconds):
    t0 = time.thread_time()
    x = 0
    while time.thread_time() - t0 < seconds:
        x += 1
    return x


def test_pool_counts_its_workers_cpu_to_the_caller():
    from benches import common as cm
    t0 = cm.thread_cpu_seconds()
    with cm.Pool(2) as ex:
        list(ex.map(_burn, [0.15, 0.15]))
    got = cm.thread_cpu_seconds() - t0
    assert 0.28 < got < 0.6          # both workers' 0.15 s, not one, not none


def test_pool_runs_tasks_at_the_callers_priority():
    from benches import common as cm
    with cm.priority(7):
        with cm.Pool(1) as ex:
            assert ex.submit(cm.sim_priority).result() == 7
    assert cm.sim_priority() == cm.BENCH_PRIORITY


def test_in_parallel_costs_each_part_alone_and_names_a_failure():
    from benches import characterize as ch
    from benches import common as cm
    cost = {}
    out = ch.in_parallel({"a": lambda: _burn(0.1) and "A", "b": lambda: _burn(0.3) and "B"}, cost)
    assert out == {"a": "A", "b": "B"}
    assert 0.08 < cost["a"] < 0.2 and 0.28 < cost["b"] < 0.45     # each its own, not the sum

    def bad():
        raise cm.BenchError("no value")
    with pytest.raises(cm.BenchError, match=r"^b: no value \(1 more part"):
        ch.in_parallel({"a": lambda: 1, "b": bad, "c": bad})


def test_the_folder_defaults_to_the_temporary_folder(monkeypatch, tmp_path):
    import tempfile
    monkeypatch.delenv("USLOCK_SLOTS_DIR", raising=False)
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    assert slots.folder() == tmp_path / f"uslock-slots-{os.getuid()}"
    monkeypatch.setenv("USLOCK_SLOTS_DIR", str(tmp_path / "mine"))
    assert slots.folder() == tmp_path / "mine"


def test_env_count_raises_the_given_error(monkeypatch):
    from benches.common import BenchError, jobs
    monkeypatch.setenv("USLOCK_JOBS", "x")
    with pytest.raises(BenchError, match="USLOCK_JOBS"):
        jobs(2)
    monkeypatch.setenv("USLOCK_JOBS", " ")
    assert jobs(2) == 2
    monkeypatch.setenv("USLOCK_JOBS", "3")
    assert jobs(2) == 3
