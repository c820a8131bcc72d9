import fcntl
import tempfile
import threading
import time

import pytest

from lestap import params, spice
from lestap.spice import Busy, Folder, SpiceError, deferring

BODY = """.include {netlist}
xrc in out rc
vin in 0 pulse(0 1 0 1n 1n 5n 10n)
.control
tran 10p 20n
set wr_singlescale
set wr_vecnames
wrdata rc.txt v(out)
meas tran top max v(out)
.endc"""


def bench_folder(root, name, resistance="1k", comment="* cells"):
    path = root / name
    path.mkdir()
    (path / "header.spice").write_text("* corner\n.temp 27\n")
    (path / "cells.spice").write_text(f"{comment}\n.subckt rc in out\nr1 in out {resistance}\nc1 out 0 1p\n.ends\n")
    return Folder(path, path / "header.spice", path / "cells.spice")


@pytest.fixture
def shared(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "SHARED", tmp_path / "runs")
    return tmp_path


def top(log):
    return spice.measured(log, "top")


def run(folder):
    return folder.run("rc", BODY.format(netlist=folder.netlist), shared=True)


def test_a_second_bench_takes_the_outputs_of_the_same_deck(shared, capsys):
    first = bench_folder(shared, "lane", comment="* The cells of bench lane")
    second = bench_folder(shared, "model", comment="* The cells of bench model")
    assert top(run(first)) == pytest.approx(1 - 2.718281828 ** -5, abs=0.02)
    log = run(second)
    assert top(log) == top(run(first))
    assert "the run of" in capsys.readouterr().out
    assert spice.USAGE.cpu("rc") == 0.0
    assert (second.path / "rc.txt").read_text() == (first.path / "rc.txt").read_text()


def test_a_changed_cell_or_deck_runs_again(shared):
    first = bench_folder(shared, "lane")
    slower = bench_folder(shared, "model", resistance="2k")
    assert top(run(slower)) < top(run(first)) - 0.05
    third = bench_folder(shared, "op")
    changed = third.run("rc", BODY.format(netlist=third.netlist).replace("20n", "30n"), shared=True)
    assert spice.USAGE.cpu("rc") > 0.0
    assert top(changed) == pytest.approx(top(run(first)), abs=1e-3)


def test_an_unshared_run_and_a_missing_include_run_on_their_own(shared):
    first = bench_folder(shared, "lane")
    run(first)
    second = bench_folder(shared, "model")
    second.run("rc", BODY.format(netlist=second.netlist))
    assert spice.USAGE.cpu("rc") > 0.0
    with pytest.raises(SpiceError):
        second.run("rc", BODY.format(netlist=second.path / "nothing.spice"), shared=True)
    assert not list((shared / "runs").glob("*.*.*"))


def test_a_failed_run_is_not_kept_for_another_bench(shared):
    first = bench_folder(shared, "lane")
    with pytest.raises(SpiceError):
        first.run("rc", BODY.format(netlist=first.netlist).replace("xrc in out rc", "xrc in out nosuch"), shared=True)
    assert not [path for path in (shared / "runs").iterdir() if path.is_dir()]


def held_elsewhere(folder, seconds):
    """The deck's lock, held by another open file as another bench's process would hold it."""
    text = f"* rc\n.include {folder.header}\n{BODY.format(netlist=folder.netlist)}\n.end\n"
    spice.SHARED.mkdir(parents=True, exist_ok=True)
    handle = open(spice.SHARED / f"{spice.run_key(text, folder.path)}.lock", "w")
    fcntl.flock(handle, fcntl.LOCK_EX)

    def release():
        time.sleep(seconds)
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()
    thread = threading.Thread(target=release)
    thread.start()
    return thread


def test_a_deck_held_by_another_bench_defers_or_waits(shared):
    folder = bench_folder(shared, "lane")
    releasing = held_elsewhere(folder, 1.0)
    with deferring(), pytest.raises(Busy):
        run(folder)
    start = time.monotonic()
    log = run(folder)
    assert time.monotonic() - start > 0.5
    assert top(log) > 0.9
    releasing.join()


def test_attempt_runs_the_next_while_a_deck_is_held_and_keeps_the_order(shared):
    folder = bench_folder(shared, "lane")
    releasing = held_elsewhere(folder, 1.0)
    order = []

    def held():
        order.append("held")
        return top(run(folder))

    def other():
        order.append("other")
        return 2.0

    done, failed = params.attempt({"held": held, "other": other}, poll=0.2)
    releasing.join()
    assert order[:2] == ["held", "other"] and order[-1] == "held" and len(order) >= 3
    assert list(done) == ["held", "other"] and done["other"] == 2.0 and done["held"] > 0.9
    assert failed == {}


def test_no_lock_is_held_while_a_run_waits_for_its_slot(shared):
    folder = bench_folder(shared, "lane")
    text = f"* rc\n.include {folder.header}\n{BODY.format(netlist=folder.netlist)}\n.end\n"
    spice.SHARED.mkdir(parents=True, exist_ok=True)
    lock = spice.SHARED / f"{spice.run_key(text, folder.path)}.lock"
    spice.OWN.acquire()
    waiting = threading.Thread(target=run, args=(folder,))
    waiting.start()
    time.sleep(0.5)
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        fcntl.flock(handle, fcntl.LOCK_UN)
    spice.OWN.release()
    waiting.join()
    assert (folder.path / "rc.txt").is_file()


def timed_runs(names, events, seconds=0.3):
    def run(name):
        def work():
            events.append(("start", name))
            time.sleep(seconds)
            events.append(("stop", name))
            return name
        return work
    return {name: run(name) for name in names}


def test_a_worker_takes_its_slot_before_the_next_run(monkeypatch, tmp_path):
    monkeypatch.setenv(spice.EXTRA, "0")
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    events = []
    done, failed = params.attempt(timed_runs("abc", events), workers=2, poll=0.05)
    assert events == [("start", "a"), ("stop", "a"), ("start", "b"), ("stop", "b"), ("start", "c"), ("stop", "c")]
    assert done == {"a": "a", "b": "b", "c": "c"} and failed == {}


def test_a_second_worker_runs_on_a_free_extra_slot(monkeypatch, tmp_path):
    monkeypatch.setenv(spice.EXTRA, "1")
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    events = []
    done, failed = params.attempt(timed_runs("ab", events, seconds=1.5), workers=2, poll=0.05)
    assert sorted(events[:2]) == [("start", "a"), ("start", "b")]
    assert set(done) == {"a", "b"} and failed == {}
