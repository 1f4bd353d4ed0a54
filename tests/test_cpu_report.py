import os

import cpu_report


def _run(folder, name, seconds):
    folder.mkdir(parents=True)
    start = folder / f"{name}.log.cmd"
    end = folder / f"{name}.log"
    start.write_text("ngspice -b run.sp\n")
    end.write_text("done\n")
    os.utime(start, (1000.0, 1000.0))
    os.utime(end, (1000.0 + seconds, 1000.0 + seconds))


def test_each_run_and_the_total(tmp_path, capsys):
    _run(tmp_path / "spec" / "ra_gain" / "typ", "run", 120.0)
    _run(tmp_path / "spec" / "converter" / "slow", "run", 900.0)
    assert cpu_report.main(tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].split()[0] == "1020.0"
    assert "total of 2 runs" in lines[-1]
    assert sorted(float(line.split()[0]) for line in lines[:-1]) == [120.0, 900.0]


def test_no_runs_fails(tmp_path, capsys):
    assert cpu_report.main(tmp_path) == 1
    assert "no bench runs" in capsys.readouterr().out
