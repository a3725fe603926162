import pytest

from mallard.cputable import TableError, corner_of, fault_table, markdown, run_seconds, table


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_deck_and_command_runs_add_up_by_bench_and_corner(tmp_path):
    spec = tmp_path / "spec"
    write(spec / "vco" / "tt_temp_-40", "run.log", "f = 1\nTotal analysis time (seconds) = 999\nnote: ngspice CPU 120.00 s\n")
    write(spec / "vco" / "tt_temp_125", "run.log", "note: ngspice CPU 60.0 s\n")
    write(spec / "vco" / "ff_hot_temp_-40", "run.log", "note: ngspice CPU 30 s\n")
    write(spec / "loop" / "ss_cold", "command.log", "note: run a: 90 s of ngspice CPU\nnote: CPU of the bench 120.0 s, 110.0 s of it in ngspice runs\n")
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


def test_a_run_without_its_own_cpu_fails(tmp_path):
    write(tmp_path / "a", "run.log", "f = 1\nTotal analysis time (seconds) = 12\n")
    with pytest.raises(TableError):
        run_seconds(tmp_path / "a")
    write(tmp_path / "b", "command.log", "note: run a: 90 s of ngspice CPU\ncpu_seconds = 45.0\n")
    with pytest.raises(TableError):
        run_seconds(tmp_path / "b")
    (tmp_path / "c").mkdir()
    with pytest.raises(TableError):
        run_seconds(tmp_path / "c")
    write(tmp_path / "d", "run.log", "note: ngspice CPU 1 s\nnote: ngspice CPU 2 s\n")
    with pytest.raises(TableError):
        run_seconds(tmp_path / "d")


def test_faults_add_up_from_runs_at_any_depth(tmp_path):
    faults = tmp_path / "faults"
    write(faults / "filter" / "spec" / "model" / "tt", "command.log", "note: CPU of the bench 300 s, 250 s of it in ngspice runs\n")
    write(faults / "filter" / "spec" / "model" / "ff_hot", "command.log", "note: CPU of the bench 60 s\n")
    write(faults / "detector" / "spec" / "pfd" / "tt_temp_125", "run.log", "note: ngspice CPU 30 s\n")
    write(faults / "detector" / "spec" / "pfd" / "tt_temp_-40", "run.log", "note: ngspice CPU 90 s\n")
    write(faults / "detector", "run.log", "signoff's log of the check in the copy\n")
    minutes = fault_table(faults)
    assert minutes["fault filter"]["tt"] == pytest.approx(5.0)
    assert minutes["fault filter"]["ff_hot"] == pytest.approx(1.0)
    assert minutes["fault detector"]["tt"] == pytest.approx(2.0)
    (faults / "empty").mkdir()
    with pytest.raises(TableError):
        fault_table(faults)


def test_wall_time_runs_from_the_command_line_to_the_last_line_of_the_log(tmp_path):
    import os

    from mallard.cputable import allowances, longest, wall_minutes

    spec = tmp_path / "spec"
    for run, seconds in (("tt", 600), ("ss_cold", 1200)):
        write(spec / "loop" / run, "command.log.cmd", "cd . && python3 -m mallard.loop\n")
        write(spec / "loop" / run, "command.log", "note: CPU of the bench 1 s\n")
        os.utime(spec / "loop" / run / "command.log.cmd", (1000, 1000))
        os.utime(spec / "loop" / run / "command.log", (1000 + seconds, 1000 + seconds))
    assert wall_minutes(spec / "loop" / "ss_cold") == pytest.approx(20.0)
    text = longest(spec, {"loop": 100})
    assert text.splitlines()[2] == "| loop | 20.0 | 100 | 5.0 |"
    with pytest.raises(TableError):
        longest(spec, {"vco": 60})
    (spec / "loop" / "tt" / "command.log.cmd").unlink()
    with pytest.raises(TableError):
        wall_minutes(spec / "loop" / "tt")
    assert allowances()["loop"] >= 1
