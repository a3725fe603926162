import pytest

from mallard.cputable import TableError, corner_of, markdown, run_seconds, table


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_deck_and_command_runs_add_up_by_bench_and_corner(tmp_path):
    spec = tmp_path / "spec"
    write(spec / "vco" / "tt_temp_-40", "run.log", "f = 1\nTotal analysis time (seconds) = 120\n")
    write(spec / "vco" / "tt_temp_125", "run.log", "Total analysis time (seconds) = 60.0\n")
    write(spec / "vco" / "ff_hot_temp_-40", "run.log", "Total analysis time (seconds) = 30\n")
    write(spec / "loop" / "ss_cold", "command.log", "note: run a in 90 s of ngspice CPU\nnote: run b in 30 s of ngspice CPU\n")
    minutes = table(spec)
    assert minutes["vco"]["tt"] == pytest.approx(3.0)
    assert minutes["vco"]["ff_hot"] == pytest.approx(0.5)
    assert minutes["loop"]["ss_cold"] == pytest.approx(2.0)
    text = markdown(minutes)
    assert text.splitlines()[2].startswith("| vco | 3.0 |  | 0.5 | 3.5 |")
    assert text.splitlines()[-1] == "| all | 3.0 | 2.0 | 0.5 | 5.5 |"


def test_corner_comes_from_the_folder_name_whatever_follows():
    assert corner_of("ss_cold") == "ss_cold"
    assert corner_of("ff_hot_temp_-40.0") == "ff_hot"
    with pytest.raises(TableError):
        corner_of("slow_hot")


def test_a_run_without_its_time_fails(tmp_path):
    write(tmp_path / "a", "run.log", "f = 1\n")
    with pytest.raises(TableError):
        run_seconds(tmp_path / "a")
    write(tmp_path / "b", "command.log", "note: nothing\n")
    with pytest.raises(TableError):
        run_seconds(tmp_path / "b")
    (tmp_path / "c").mkdir()
    with pytest.raises(TableError):
        run_seconds(tmp_path / "c")
    write(tmp_path / "d", "run.log", "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n")
    with pytest.raises(TableError):
        run_seconds(tmp_path / "d")


def test_a_bench_without_ngspice_counts_its_own_cpu(tmp_path):
    write(tmp_path / "tt", "command.log", "reset_unknown = 0\nfailures = 0\ncpu_seconds = 45.0\n")
    assert run_seconds(tmp_path / "tt") == pytest.approx(45.0)


def test_the_flow_bench_counts_the_flow_cpu_that_it_notes(tmp_path):
    write(tmp_path / "tt", "command.log", "note: flow wall 408 s, CPU 633 s, 2 threads\nroute_violations = 0\n")
    assert run_seconds(tmp_path / "tt") == pytest.approx(633.0)


def test_a_bench_total_stands_for_its_runs(tmp_path):
    write(tmp_path / "tt", "command.log", "note: run a in 90 s of ngspice CPU\nnote: ngspice CPU of the bench: 2.5 minutes\n")
    assert run_seconds(tmp_path / "tt") == pytest.approx(150.0)
    write(tmp_path / "ss_cold", "command.log", "note: ngspice CPU 29.6 min, 4.2 min of it in the buffer runs\n")
    assert run_seconds(tmp_path / "ss_cold") == pytest.approx(1776.0)
    write(tmp_path / "ff_hot", "command.log", "note: ngspice CPU of the bench: 1 minutes\nnote: ngspice CPU 2 min\n")
    with pytest.raises(TableError):
        run_seconds(tmp_path / "ff_hot")
