import pytest

from measure import flow_report
from measure.flow_report import FlowReportError

RULED = "\n==========================================================================\n{title}\n" \
        "--------------------------------------------------------------------------\n{body}\n"

DRC_TWO = """violation type: Short
	srcs: net:VDD net:net54
	bbox = (68.5400, 105.6950) - (68.7400, 105.9850) on Layer Metal2
violation type: Metal Spacing
	srcs: net:clk
	bbox = (74.1850, 76.9600) - (74.3000, 77.1800) on Layer Metal2
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 83.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""

POWER_BLOCK = """Corner: {corner}
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             5.30e-05   4.77e-07   6.55e-08   5.35e-05  67.3%
----------------------------------------------------------------
Total                  {internal}   {switching}   {leakage}   {total} 100.0%
                          83.8%      16.0%       0.2%
"""


def slack_table(rows):
    lines = ["Group                                    Slack", "----------------------------------------------"]
    lines += [f"{group:<40}{slack}" for group, slack in rows]
    return "\n".join(lines) + "\n"


def corners_report(slacks, unrouted=1, order=("slow", "fast")):
    text = ""
    for corner in order:
        for check in ("setup", "hold"):
            text += RULED.format(title=f"{corner} {check}", body=slack_table(slacks[corner][check]))
    return text + RULED.format(title="unrouted nets", body=f"unrouted nets {unrouted}")


def finish_report(slow=("6.67e-05", "1.27e-05", "1.60e-07", "7.96e-05"),
                  fast=("1.02e-04", "1.90e-05", "9.09e-08", "1.21e-04")):
    blocks = ""
    for corner, (internal, switching, leakage, total) in (("slow", slow), ("fast", fast)):
        blocks += POWER_BLOCK.format(corner=corner, internal=internal, switching=switching,
                                     leakage=leakage, total=total)
    return RULED.format(title="finish report_worst_slack", body="worst slack max 8.03") + \
        RULED.format(title="finish report_power", body=blocks)


SLACKS = {
    "slow": {"setup": [("asynchronous", "8.0339"), ("clk", "8.2239")],
             "hold": [("asynchronous", "0.8436"), ("clk", "0.3224")]},
    "fast": {"setup": [("asynchronous", "9.0909"), ("clk", "9.1834")],
             "hold": [("asynchronous", "0.3170"), ("clk", "0.1050")]},
}


def write_work(root, drc=DRC_TWO, log=ROUTE_LOG, corners=None, finish=None):
    reports = root / "reports" / "ihp-sg13g2" / "adc_controller" / "base"
    logs = root / "logs" / "ihp-sg13g2" / "adc_controller" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.log").write_text(log)
    (reports / "6_corners.rpt").write_text(corners_report(SLACKS) if corners is None else corners)
    (reports / "6_finish.rpt").write_text(finish_report() if finish is None else finish)
    return root


def with_slacks(slow_setup, fast_setup, slow_hold, fast_hold):
    return {
        "slow": {"setup": [("clk", slow_setup)], "hold": [("clk", slow_hold)]},
        "fast": {"setup": [("clk", fast_setup)], "hold": [("clk", fast_hold)]},
    }


# known answer

def test_known_answer(tmp_path):
    values = flow_report.figures(write_work(tmp_path))
    assert values["violations"] == 3
    assert values["setup_slack_ns"] == pytest.approx(8.0339, abs=1e-9)
    assert values["hold_slack_ns"] == pytest.approx(0.1050, abs=1e-9)
    assert values["power_mw"] == pytest.approx(0.121, rel=1e-9)


def test_printed_figures(tmp_path, capsys):
    assert flow_report.main([str(write_work(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 3",
        "setup_slack_ns = 8.0339",
        "hold_slack_ns = 0.1050",
        "power_mw = 0.121",
    ]


def test_negative_slacks_keep_their_sign(tmp_path):
    corners = corners_report(with_slacks("-1.2500", "3.0000", "0.4000", "-0.0750"))
    values = flow_report.figures(write_work(tmp_path, corners=corners))
    assert values["setup_slack_ns"] == pytest.approx(-1.25, abs=1e-9)
    assert values["hold_slack_ns"] == pytest.approx(-0.075, abs=1e-9)


def test_clean_route(tmp_path):
    log = "[INFO DRT-0199]   Number of violations = 0.\n"
    corners = corners_report(SLACKS, unrouted=0)
    values = flow_report.figures(write_work(tmp_path, drc="", log=log, corners=corners))
    assert values["violations"] == 0


# worst of two corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_corner(tmp_path, order, worse):
    low, high = ("1.5000", "2.5000") if worse == "slow" else ("2.5000", "1.5000")
    hold_low, hold_high = ("0.0400", "0.3000") if worse == "fast" else ("0.3000", "0.0400")
    corners = corners_report(with_slacks(low, high, hold_low, hold_high), order=order)
    values = flow_report.figures(write_work(tmp_path, corners=corners))
    assert values["setup_slack_ns"] == pytest.approx(1.5, abs=1e-9)
    assert values["hold_slack_ns"] == pytest.approx(0.04, abs=1e-9)


def test_power_corner(tmp_path):
    finish = finish_report(slow=("1.00e-04", "2.00e-05", "1.00e-06", "1.21e-04"),
                           fast=("6.67e-05", "1.27e-05", "1.60e-07", "7.96e-05"))
    values = flow_report.figures(write_work(tmp_path, finish=finish))
    assert values["power_mw"] == pytest.approx(0.121, rel=1e-9)


# missing or garbled input

@pytest.mark.parametrize("name", ["5_route_drc.rpt", "6_corners.rpt", "6_finish.rpt"])
def test_missing_report(tmp_path, name, capsys):
    work = write_work(tmp_path)
    (work / "reports" / "ihp-sg13g2" / "adc_controller" / "base" / name).unlink()
    with pytest.raises(FlowReportError):
        flow_report.figures(work)
    assert flow_report.main([str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_route_log(tmp_path):
    work = write_work(tmp_path)
    (work / "logs" / "ihp-sg13g2" / "adc_controller" / "base" / "5_2_route.log").unlink()
    with pytest.raises(FlowReportError):
        flow_report.figures(work)


def test_missing_work_folder(tmp_path):
    assert flow_report.main([str(tmp_path / "none")]) == 1


def garbled_corners():
    good = corners_report(SLACKS)
    return {
        "slack not a number": good.replace("0.1050", "n/a"),
        "corner missing": good.replace("fast hold", "fast held"),
        "empty section": good.replace("asynchronous                            0.8436\n", "")
                             .replace("clk                                     0.3224\n", ""),
        "extra text": good.replace("clk                                     8.2239",
                                   "clk                                     8.2239 (VIOLATED)"),
        "no unrouted count": good.replace("unrouted nets 1", "unrouted nets"),
        "empty": "",
    }


@pytest.mark.parametrize("case", sorted(garbled_corners()))
def test_garbled_corners(tmp_path, case):
    with pytest.raises(FlowReportError):
        flow_report.figures(write_work(tmp_path, corners=garbled_corners()[case]))


@pytest.mark.parametrize("finish", [
    finish_report(slow=("6.67e-05", "1.27e-05", "1.60e-07", "1.59e-04")),
    finish_report(slow=("6.67e-05", "1.27e-05", "1.60e-07", "7.96e-0x")),
    finish_report().replace("Corner: slow", "Corner: typical"),
    finish_report().replace("Total ", "Totals"),
    RULED.format(title="finish report_worst_slack", body="worst slack max 8.03"),
])
def test_garbled_power(tmp_path, finish):
    with pytest.raises(FlowReportError):
        flow_report.figures(write_work(tmp_path, finish=finish))


@pytest.mark.parametrize("drc", [
    DRC_TWO.replace("\tsrcs: net:clk\n", ""),
    DRC_TWO + "violation type: Short\n",
    "Segmentation fault\n",
])
def test_garbled_drc_report(tmp_path, drc):
    with pytest.raises(FlowReportError):
        flow_report.figures(write_work(tmp_path, drc=drc))


@pytest.mark.parametrize("log", [
    "[INFO DRT-0199]   Number of violations = 3.\n",
    "[INFO DRT-0198] Complete detail routing.\n",
])
def test_route_log_disagrees(tmp_path, log):
    with pytest.raises(FlowReportError):
        flow_report.figures(write_work(tmp_path, log=log))
