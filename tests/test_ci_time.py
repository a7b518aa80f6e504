"""CI time per bench from run folders: decks, commands with side-by-side decks, missing logs."""
import os

import pytest

from measure import ci_time


def touch(path, t):
    with open(path, "w"):
        pass
    os.utime(path, (t, t))


def test_deck_and_command_runs(tmp_path):
    deck = tmp_path / "spec" / "func" / "tt"
    deck.mkdir(parents=True)
    touch(deck / "run.sp", 1000)
    touch(deck / "run.log", 1300)
    touch(deck / "post.log", 1310)
    cmd = tmp_path / "spec" / "model" / "tt"
    cmd.mkdir(parents=True)
    touch(cmd / "command.log.cmd", 1000)
    touch(cmd / "command.log", 2000)
    for name, end in (("fit_fast", 1500), ("sfdr_fast", 1900)):
        touch(cmd / f"{name}.sp", 1000)
        touch(cmd / f"{name}.log", end)
    got = ci_time.bench_seconds(tmp_path / "spec")
    assert got["func"] == (1, pytest.approx(310))
    assert got["model"] == (1, pytest.approx(500 + 900))


def test_missing_log_fails(tmp_path):
    run = tmp_path / "spec" / "pd" / "tt"
    run.mkdir(parents=True)
    touch(run / "run.sp", 1000)
    with pytest.raises(ValueError):
        ci_time.bench_seconds(tmp_path / "spec")
