import pytest

from benches import flow


# detailed route report and log

VIOLATIONS = """violation type: Short
    srcs: net:_0412_ net:_0977_
    bbox = ( 10.368, 20.16 ) - ( 10.4, 20.232 ) on Layer M2
violation type: EOL
    srcs: net:clknet_leaf_3_clk
    bbox = ( 4.5, 7.02 ) - ( 4.572, 7.056 ) on Layer M3
"""


@pytest.fixture
def route(tmp_path):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    return reports, logs


def write_route(reports, logs, report, counts):
    (reports / "5_route_drc.rpt").write_text(report)
    (logs / "5_2_route.log").write_text("".join(f"[INFO DRT-0199]   Number of violations = {count}.\n"
                                                for count in counts))


def test_clean_route(route):
    write_route(*route, "", [321, 36, 0])
    assert flow.route_violations(*route) == 0


def test_violations_counted(route):
    write_route(*route, VIOLATIONS, [40, 2])
    assert flow.route_violations(*route) == 2


def test_report_against_log(route):
    write_route(*route, VIOLATIONS, [2, 0])
    with pytest.raises(flow.BenchError, match="against 0"):
        flow.route_violations(*route)


def test_missing_report(route):
    reports, logs = route
    (logs / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.BenchError, match="no detailed route report"):
        flow.route_violations(reports, logs)


def test_garbled_report(route):
    write_route(*route, VIOLATIONS + "Segmentation fault\n", [2])
    with pytest.raises(flow.BenchError, match="line 7 not understood"):
        flow.route_violations(*route)


def test_log_without_count(route):
    write_route(*route, "", [])
    with pytest.raises(flow.BenchError, match="no violation count"):
        flow.route_violations(*route)


# OpenSTA output

@pytest.fixture
def design(tmp_path, monkeypatch):
    """A project root with the constraints, a routed design's files and a stand-in for sta on PATH."""
    root = tmp_path / "project"
    (root / "flow").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "flow" / "constraint.sdc").write_text("create_clock -period 4000 [get_ports clk]\n")
    (root / "benches" / "flow_sta.tcl").write_text("")
    monkeypatch.setattr(flow, "ROOT", root)
    results = tmp_path / "results"
    results.mkdir()
    for name in ("6_final.v", "6_final.spef"):
        (results / name).write_text("")
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}:{flow.os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    return folder, results, tools


def stand_in(tools, lines, status=0):
    script = tools / "sta"
    script.write_text("#!/bin/sh\necho \"libs $FLOW_LIBS mode $FLOW_MODE\"\n"
                      + "".join(f"echo '{line}'\n" for line in lines) + f"exit {status}\n")
    script.chmod(0o755)


POWER = ["Group                    Internal    Switching      Leakage        Total",
         "Sequential           6.409674e-05 1.044920e-05 3.744964e-08 7.458340e-05  35.6%",
         "Total                1.327977e-04 7.630530e-05 1.774534e-07 2.092805e-04 100.0%",
         "area_um2 = 226.76", "cells = 1821"]


def test_slacks_read(design):
    folder, results, tools = design
    stand_in(tools, ["Warning 1212: timing group from output port.", "setup_ps = 217.7", "hold_ps = -4.5", "unannotated_nets = 0"])
    found = flow.sta(folder, results, ["ss_a.lib", "ss_b.lib"], "slow", "timing")
    assert found == {"setup_ps": 217.7, "hold_ps": -4.5, "unannotated_nets": 0}
    assert (folder / "sta_slow.log").read_text().splitlines()[0] == "libs ss_a.lib ss_b.lib mode timing"


def test_missing_hold(design):
    folder, results, tools = design
    stand_in(tools, ["setup_ps = 217.7"])
    with pytest.raises(flow.BenchError, match="no hold_ps"):
        flow.sta(folder, results, ["ff.lib"], "fast", "timing")


def test_untimed_design(design):
    folder, results, tools = design
    stand_in(tools, ["setup_ps = 1000000000000000019884624838656.0", "hold_ps = 12.0",
              "unannotated_nets = 0"])
    with pytest.raises(flow.BenchError, match="no constrained path"):
        flow.sta(folder, results, ["ff.lib"], "fast", "timing")


def test_sta_error(design):
    folder, results, tools = design
    stand_in(tools, ["sta error: cell DFFASRHQNx1_ASAP7_75t_R not found", "setup_ps = 1.0", "hold_ps = 1.0"])
    with pytest.raises(flow.BenchError, match="failed"):
        flow.sta(folder, results, ["ff.lib"], "fast", "timing")


def test_sta_exit_status(design):
    folder, results, tools = design
    stand_in(tools, ["setup_ps = 1.0", "hold_ps = 1.0"], status=1)
    with pytest.raises(flow.BenchError, match="exit 1"):
        flow.sta(folder, results, ["ff.lib"], "fast", "timing")


def test_power_read(design):
    folder, results, tools = design
    stand_in(tools, POWER)
    found = flow.sta(folder, results, ["tt.lib"], "typical", "power")
    assert found["power_w"] == pytest.approx(2.092805e-4)
    assert (found["area_um2"], found["cells"]) == (226.76, 1821)


def test_power_total_garbled(design):
    folder, results, tools = design
    stand_in(tools, POWER[:2] + ["Total                1.33e-04 7.63e-05 1.77e-07 nan 100.0%"] + POWER[3:])
    with pytest.raises(flow.BenchError, match="not understood"):
        flow.sta(folder, results, ["tt.lib"], "typical", "power")


def test_power_without_total(design):
    folder, results, tools = design
    stand_in(tools, POWER[:2] + POWER[3:])
    with pytest.raises(flow.BenchError, match="no single Total row"):
        flow.sta(folder, results, ["tt.lib"], "typical", "power")


def test_missing_spef(design):
    folder, results, tools = design
    stand_in(tools, ["setup_ps = 1.0", "hold_ps = 1.0"])
    (results / "6_final.spef").unlink()
    with pytest.raises(flow.BenchError, match="6_final.spef"):
        flow.sta(folder, results, ["ss.lib"], "slow", "timing")


def test_missing_sta(design, monkeypatch):
    folder, results, tools = design
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(flow.BenchError, match="sta is not on PATH"):
        flow.sta(folder, results, ["ss.lib"], "slow", "timing")


def test_nets_without_parasitics(design):
    folder, results, tools = design
    stand_in(tools, ["setup_ps = 217.7", "hold_ps = 54.3", "unannotated_nets = 3"])
    with pytest.raises(flow.BenchError, match="3 connected nets at slow have no parasitics"):
        flow.sta(folder, results, ["ss.lib"], "slow", "timing")


def test_time_out_stops_children(tmp_path):
    script = tmp_path / "slow.sh"
    marker = tmp_path / "late"
    script.write_text(f"#!/bin/sh\n(sleep 2; touch {marker}) &\nsleep 30\n")
    script.chmod(0o755)
    with pytest.raises(flow.BenchError, match="timed out after 1 s"):
        flow.run([str(script)], tmp_path / "slow.log", 1)
    flow.time.sleep(2.5)
    assert not marker.exists()
