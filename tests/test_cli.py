# ==============================================================================
# test_cli.py      Folders and workers refused before any run
# ==============================================================================

import pytest

from strobewave import __main__ as cli, build


@pytest.fixture
def no_runs(monkeypatch):
    def characterise(*args, **options):
        raise AssertionError("a run started")
    monkeypatch.setattr(build, "characterise", characterise)


@pytest.mark.parametrize("option", ["--build", "--out"])
def test_folder_under_a_file_refused_before_any_run(no_runs, tmp_path, capsys, option):
    (tmp_path / "file").write_text("")
    folders = ["--build", str(tmp_path / "build")]
    if option == "--build":
        folders = ["--build", str(tmp_path / "file" / "build")]
    else:
        folders += ["--out", str(tmp_path / "file" / "out")]
    assert cli.main(folders + ["model", "DFFHQNx1", "tt"]) == 2
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1
    assert "cannot be written" in error and "Traceback" not in error


def test_negative_workers_refused_before_any_run(no_runs, monkeypatch, tmp_path, capsys):
    def characterise(requested, corner, folder, jobs, **options):
        from strobewave.runner import workers
        workers(jobs)
        raise AssertionError("a run started")
    monkeypatch.setattr(build, "characterise", characterise)
    assert cli.main(["--build", str(tmp_path), "model", "DFFHQNx1", "tt", "-j", "-2"]) == 2
    assert "is not a count of workers" in capsys.readouterr().err
