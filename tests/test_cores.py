import os
import subprocess
import threading

import pytest

from mallard import cores


def fake_proc(folder, names):
    for pid, name in enumerate(names, start=100):
        (folder / str(pid)).mkdir(parents=True)
        (folder / str(pid) / "comm").write_text(name + "\n")
    (folder / "self").mkdir()
    return folder


def test_busy_counts_the_simulators_and_tools_only(tmp_path):
    proc = fake_proc(tmp_path, ["ngspice", "python3", "ngspice", "openroad", "bash", "vvp"])
    assert cores.busy(proc) == 4


def test_a_waiting_run_of_a_more_urgent_bench_goes_first(tmp_path):
    (tmp_path / f"wait-2-{os.getpid()}-{cores.started(os.getpid())}-1").touch()
    assert cores.waiting_ahead(3, tmp_path)
    assert not cores.waiting_ahead(2, tmp_path)
    assert not cores.waiting_ahead(1, tmp_path)


def test_a_ticket_of_an_ended_process_is_ignored(tmp_path):
    ended = subprocess.Popen(["true"])
    ended.wait()
    (tmp_path / f"wait-0-{ended.pid}-1-1").touch()
    assert not cores.waiting_ahead(3, tmp_path)


def test_a_ticket_whose_number_went_to_another_process_is_ignored(tmp_path):
    (tmp_path / f"wait-0-{os.getpid()}-{cores.started(os.getpid()) - 1}-1").touch()
    assert not cores.waiting_ahead(3, tmp_path)
    assert cores.started(os.getpid()) > 0


def test_a_run_waits_while_the_machine_is_full(tmp_path, monkeypatch):
    count = {"busy": 2}
    monkeypatch.setattr(cores, "busy", lambda: count["busy"])
    monkeypatch.setattr(cores, "POLL", 0.01)
    share = cores.Share(1, cores=2, place=tmp_path)
    started = threading.Event()

    def run():
        with share.slot() as start:
            start(started.set)

    worker = threading.Thread(target=run)
    worker.start()
    assert not started.wait(0.2)
    assert list(tmp_path.glob("wait-*"))
    count["busy"] = 1
    assert started.wait(5)
    worker.join()
    assert not list(tmp_path.glob("wait-*"))


def test_a_process_keeps_to_its_own_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(cores, "busy", lambda: 0)
    share = cores.Share(2, cores=8, place=tmp_path)
    inside, most, lock = [0], [0], threading.Lock()
    release = threading.Event()

    def run():
        with share.slot() as start:
            start(lambda: None)
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            release.wait(5)
            with lock:
                inside[0] -= 1

    workers = [threading.Thread(target=run) for _ in range(5)]
    for worker in workers:
        worker.start()
    threading.Timer(0.3, release.set).start()
    for worker in workers:
        worker.join()
    assert most[0] == 2


def test_no_run_allowed_is_refused():
    with pytest.raises(ValueError):
        cores.Share(0)
