import pytest

from benches import logic


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root holding the tt and slow parameter files, and a run folder."""
    root = tmp_path / "project"
    (root / "model" / "params").mkdir(parents=True)
    for corner in ("tt", "slow"):
        (root / "model" / "params" / f"{corner}.txt").write_text(f"corner {corner}\n")
    monkeypatch.setattr(logic, "ROOT", root)
    folder = tmp_path / "run"
    folder.mkdir()
    return root, folder


def stand_in(folder, lines, status=0):
    """A stand-in for the logic testbench that prints its arguments and the given lines."""
    script = folder / "logic_tb"
    script.write_text("#!/bin/sh\necho \"args $*\"\n" + "".join(f"echo '{line}'\n" for line in lines)
                      + f"exit {status}\n")
    script.chmod(0o755)
    return script


CLEAN = ["corner tt", "case reset: pass", "case band_search: pass", "case lock: pass", "cases = 3", "failures = 0"]


# finished runs

def test_clean_run(project):
    root, folder = project
    assert logic.corner_run(folder, stand_in(folder, CLEAN), "tt") == (0, 3, [])
    log = (folder / "logic_tt.log").read_text()
    assert log.splitlines()[0] == f"args +params={root / 'model' / 'params' / 'tt.txt'}"


def test_run_reads_its_own_corner(project):
    root, folder = project
    logic.corner_run(folder, stand_in(folder, CLEAN), "slow")
    assert (folder / "logic_slow.log").read_text().splitlines()[0] == \
        f"args +params={root / 'model' / 'params' / 'slow.txt'}"


def test_failing_case(project):
    _, folder = project
    lines = ["case reset: pass", "case band_search: FAIL (band 9 where 7 was expected)", "case lock: pass",
             "cases = 3", "failures = 2"]
    failures, cases, failing = logic.corner_run(folder, stand_in(folder, lines), "tt")
    assert (failures, cases) == (2, 3)
    assert failing == [("band_search", "band 9 where 7 was expected")]


def test_failing_case_without_notes(project):
    _, folder = project
    lines = ["case reset: FAIL", "case lock: FAIL (no lock)", "cases = 2", "failures = 2"]
    assert logic.corner_run(folder, stand_in(folder, lines), "tt") == (2, 2, [("reset", ""), ("lock", "no lock")])


# stopped runs

def test_fatal_stop_counts_once_more(project):
    _, folder = project
    fatal = "%Fatal: pump.sv:57: pump: an input is unknown"
    lines = ["case reset: pass", "case band_search: FAIL (band 9)", fatal]
    failures, cases, failing = logic.corner_run(folder, stand_in(folder, lines, status=1), "tt")
    assert (failures, cases) == (2, 2)
    assert failing[0] == ("band_search", "band 9")
    assert failing[1][0] == "stopped"
    assert fatal in failing[1][1] and "exit 1" in failing[1][1]


def test_error_line_stops_a_run_that_exits_cleanly(project):
    _, folder = project
    lines = ["case reset: pass", "%Error: logic_tb.sv:80: case lock timed out", "cases = 1", "failures = 0"]
    failures, cases, failing = logic.corner_run(folder, stand_in(folder, lines), "tt")
    assert (failures, cases) == (1, 1)
    assert [name for name, _ in failing] == ["stopped"]


def test_stop_without_a_message_fails(project):
    _, folder = project
    with pytest.raises(logic.BenchError, match="no message"):
        logic.corner_run(folder, stand_in(folder, ["case reset: pass"], status=134), "tt")


# summaries that do not hold

@pytest.mark.parametrize("drop", ["cases = 3", "failures = 0"])
def test_missing_summary_line_fails(project, drop):
    _, folder = project
    lines = [line for line in CLEAN if line != drop]
    with pytest.raises(logic.BenchError, match=f"no {drop.split()[0]}"):
        logic.corner_run(folder, stand_in(folder, lines), "tt")


@pytest.mark.parametrize("lines", [
    ["case reset: pass", "case lock: pass", "cases = 3", "failures = 0"],
    ["case reset: pass", "case lock: pass", "case lock: fail", "cases = 3", "failures = 0"],
    ["cases = 0", "failures = 0"],
])
def test_case_count_that_does_not_match_fails(project, lines):
    _, folder = project
    with pytest.raises(logic.BenchError, match="case lines against"):
        logic.corner_run(folder, stand_in(folder, lines), "tt")


@pytest.mark.parametrize("lines", [
    ["case reset: pass", "case lock: FAIL (no lock)", "cases = 2", "failures = 0"],
    ["case reset: pass", "case lock: pass", "cases = 2", "failures = 1"],
])
def test_failure_count_that_does_not_match_fails(project, lines):
    _, folder = project
    with pytest.raises(logic.BenchError, match="failures = "):
        logic.corner_run(folder, stand_in(folder, lines), "tt")


def test_missing_parameter_file_fails(project):
    _, folder = project
    with pytest.raises(logic.BenchError, match="fast.txt"):
        logic.corner_run(folder, stand_in(folder, CLEAN), "fast")


# lock times relayed with their corner

def test_lock_times_printed(project, capsys):
    _, folder = project
    lines = ["lock_time_us_n12 = 4.2880", "case lock_n12: pass", "lock_time_us_n18 = 3.8720", "case lock_n18: pass",
             "cases = 2", "failures = 0"]
    assert logic.corner_run(folder, stand_in(folder, lines), "slow") == (0, 2, [])
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["lock_time_n12_us_slow = 4.2880", "lock_time_n18_us_slow = 3.8720"]


def test_garbled_lock_time_not_relayed(project, capsys):
    _, folder = project
    lines = ["lock_time_us_n12 = soon", "case lock_n12: FAIL (qvalid never rose)", "cases = 1", "failures = 1"]
    assert logic.corner_run(folder, stand_in(folder, lines), "tt") == (1, 1, [("lock_n12", "qvalid never rose")])
    assert capsys.readouterr().out == ""


# the prebuilt testbench

def test_stale_testbench_fails_before_any_run(tmp_path, monkeypatch):
    def stale(name):
        assert name == "logic"
        raise logic.harness.HarnessError("build/logic/logic_tb has no stamp logic_tb.sources")

    ran = []
    monkeypatch.setattr(logic.harness, "prebuilt", stale)
    monkeypatch.setattr(logic, "make", lambda *arguments: ran.append(arguments))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(logic.BenchError, match="logic testbench: .*no stamp"):
        logic.main()
    assert ran == []
