"""Run times are read from the run folders' file times."""

import os

from legtdc import runtimes


def make_run(root, rel, start, end):
    folder = root / rel
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), ("run.log", end - 5), ("post.log", end)):
        path = folder / name
        path.write_text("")
        os.utime(path, (when, when))


def test_samples_add_up_under_their_corner(tmp_path, capsys):
    make_run(tmp_path, "spec/lock/tt", 1000, 1600)
    make_run(tmp_path, "spec/lock/tt_sample_1", 1000, 1900)
    make_run(tmp_path, "spec/top/ss_cold", 0, 1200)
    runs = runtimes.run_times(tmp_path)
    assert runs[("spec", "lock", "tt")] == [600, 900] or runs[("spec", "lock", "tt")] == [900, 600]
    assert runs[("spec", "top", "ss_cold")] == [1200]
    assert runtimes.main(["runtimes", str(tmp_path)]) == 0
    assert "simulation CPU time: 45 minutes in 3 runs" in capsys.readouterr().out


def test_command_benches_count_from_their_command_line(tmp_path):
    make_run(tmp_path, "spec/top/tt", 0, 600)
    folder = tmp_path / "spec" / "model" / "tt_sample_1"
    folder.mkdir(parents=True)
    for name, when in (("header.spice", 10), ("command.log.cmd", 100), ("command.log", 160)):
        (folder / name).write_text("")
        os.utime(folder / name, (when, when))
    runs = runtimes.run_times(tmp_path)
    assert runs[("spec", "model", "tt")] == [60]
    assert runs[("spec", "top", "tt")] == [600]


def test_a_command_without_its_log_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("")
    assert runtimes.main(["runtimes", str(tmp_path)]) == 1


def test_a_run_without_a_log_fails(tmp_path):
    folder = tmp_path / "spec" / "top" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("")
    assert runtimes.main(["runtimes", str(tmp_path)]) == 1


def test_an_empty_folder_fails(tmp_path):
    assert runtimes.main(["runtimes", str(tmp_path)]) == 1
