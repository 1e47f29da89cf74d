import os
import subprocess

import pytest

from spicerun import harness

RULES = harness.ROOT / "tb" / "verilator.mk"

# stands in for verilator: a version line, and for a build an executable at the -o path
STAND_IN = """#!/bin/sh
if [ "$1" = "--version" ]; then echo "Verilator 5.0 stand-in"; exit 0; fi
[ -n "$FAIL_BUILD" ] && exit 3
while [ $# -gt 1 ]; do
    if [ "$1" = "-o" ]; then printf '#!/bin/sh\\n' > "$2"; chmod +x "$2"; echo built >> "$BUILD_LOG"; fi
    shift
done
"""


@pytest.fixture
def toy(tmp_path, monkeypatch):
    """A folder that builds toy_tb from two sources through the project's rules, with a stand-in verilator."""
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "verilator").write_text(STAND_IN)
    (tools / "verilator").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("BUILD_LOG", str(tmp_path / "builds.txt"))
    monkeypatch.delenv("FAIL_BUILD", raising=False)
    folder = tmp_path / "toy"
    folder.mkdir()
    (folder / "Makefile").write_text(f"BUILD := {tmp_path / 'build'}\nTOP := toy_tb\nSOURCES := $(wildcard *.sv)\n"
                                     f"include {RULES}\nVERILATOR_FLAGS += $(EXTRA)\n")
    (folder / "toy_tb.sv").write_text("module toy_tb; endmodule\n")
    (folder / "part.sv").write_text("module part; endmodule\n")
    return folder, tmp_path / "build" / "toy_tb"


def build(folder, *variables):
    return subprocess.run(["make", "-s", "--no-print-directory", "-C", str(folder), *variables],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=harness.make_environment())


def builds(folder):
    log = folder.parent / "builds.txt"
    return len(log.read_text().splitlines()) if log.is_file() else 0


def check(folder, binary, *variables):
    return harness.checked(folder, binary, "make toy", variables)


# the make rule

def test_build_writes_a_stamp_that_passes(toy):
    folder, binary = toy
    assert build(folder).returncode == 0
    assert check(folder, binary) == binary
    stamp = harness.stamp_of(binary).read_text().splitlines()
    assert stamp[0] == "tool Verilator 5.0 stand-in"
    assert stamp[1].startswith("flags --binary --timing -j 1 --top-module toy_tb ")
    assert [line.split()[1] for line in stamp[2:]] == [str(folder / "part.sv"), str(folder / "toy_tb.sv")]


def test_same_sources_are_not_rebuilt(toy):
    folder, binary = toy
    build(folder)
    result = build(folder)
    assert result.returncode == 0 and "matches its sources" in result.stdout
    assert builds(folder) == 1


def test_changed_source_is_rebuilt_whatever_the_file_times(toy):
    folder, binary = toy
    build(folder)
    source = folder / "part.sv"
    stamp_time = harness.stamp_of(binary).stat().st_mtime
    source.write_text("module part; wire x; endmodule\n")
    os.utime(source, (stamp_time - 100, stamp_time - 100))
    assert build(folder).returncode == 0
    assert builds(folder) == 2
    assert check(folder, binary) == binary


def test_failed_build_leaves_no_stamp(toy, monkeypatch):
    folder, binary = toy
    build(folder)
    (folder / "part.sv").write_text("module part; wire x; endmodule\n")
    monkeypatch.setenv("FAIL_BUILD", "1")
    assert build(folder).returncode != 0
    assert not harness.stamp_of(binary).exists() and not binary.exists()
    with pytest.raises(harness.HarnessError, match="missing"):
        check(folder, binary)


# the check before a run

def test_changed_source_fails(toy):
    folder, binary = toy
    build(folder)
    (folder / "part.sv").write_text("module part; wire x; endmodule\n")
    with pytest.raises(harness.HarnessError, match=r"differ: .*part\.sv\).*make toy"):
        check(folder, binary)


def test_added_source_fails(toy):
    folder, binary = toy
    build(folder)
    (folder / "extra.sv").write_text("module extra; endmodule\n")
    with pytest.raises(harness.HarnessError, match=r"extra\.sv"):
        check(folder, binary)


def test_changed_flags_fail(toy):
    folder, binary = toy
    build(folder)
    with pytest.raises(harness.HarnessError, match=r"differ: flags"):
        check(folder, binary, "EXTRA=-CFLAGS -O3")


def test_missing_binary_fails(toy):
    folder, binary = toy
    build(folder)
    binary.unlink()
    with pytest.raises(harness.HarnessError, match="missing: build it with make toy"):
        check(folder, binary)


def test_missing_stamp_fails(toy):
    folder, binary = toy
    build(folder)
    harness.stamp_of(binary).unlink()
    with pytest.raises(harness.HarnessError, match="no stamp"):
        check(folder, binary)


def test_stamp_from_another_build_fails(toy):
    folder, binary = toy
    build(folder)
    stamp = harness.stamp_of(binary)
    stamp.write_text(stamp.read_text().replace("toy_tb.sv", "other_tb.sv"))
    with pytest.raises(harness.HarnessError, match="other_tb"):
        check(folder, binary)


def test_manifest_that_make_cannot_give_fails(tmp_path):
    (tmp_path / "Makefile").write_text("all:\n\ttrue\n")
    binary = tmp_path / "toy_tb"
    binary.write_text("")
    harness.stamp_of(binary).write_text("tool x\n")
    with pytest.raises(harness.HarnessError, match="manifest failed"):
        harness.checked(tmp_path, binary, "make toy")


# the project's own builds

@pytest.mark.parametrize("name, top", [("model", "model_tb"), ("logic", "logic_tb")])
def test_project_manifests_name_logic_and_models(name, top):
    directory = harness.ROOT / harness.BUILDS[name][0]
    lines = harness.manifest(directory).splitlines()
    assert lines[0].startswith("tool Verilator 5")
    assert f"--top-module {top} " in lines[1]
    paths = [line.split()[1] for line in lines[2:]]
    assert {"rtl/kunqgen_bandsearch.sv", "model/kunqgen_params.sv", "model/pump.sv"} <= set(paths)
    assert f"tb/{top}.sv" in paths
