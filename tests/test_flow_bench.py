import pytest

from flow_bench import ReportError, combine, parse_report

SLOW = """OpenROAD 26Q2
corner slow
worst slack max 5.260
worst slack min 0.524
[INFO DRT-0149] Reading tech and libs.
drc markers 0
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
unrouted nets 1
"""

FAST = """OpenROAD 26Q2
corner fast
worst slack max 7.866
worst slack min 0.125
"""


def test_known_report_gives_known_figures():
    figures = parse_report(SLOW, layout=True)
    assert figures == {"corner": "slow", "setup": 5.26, "hold": 0.524, "drc": 0, "antenna": 2, "unrouted": 1}
    assert combine([figures, parse_report(FAST, layout=False)]) == {
        "setup_slack_ns": 5.26,
        "hold_slack_ns": 0.125,
        "violations": 3,
    }


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_worst_corner_in_either_order(order):
    slow_worse_setup = SLOW.replace("max 5.260", "max -0.310")
    texts = [slow_worse_setup if text is SLOW else text for text in order]
    reports = [parse_report(text, layout="corner slow" in text) for text in texts]
    figures = combine(reports)
    assert figures["setup_slack_ns"] == -0.31
    assert figures["hold_slack_ns"] == 0.125


def test_drc_markers_count():
    figures = parse_report(SLOW.replace("drc markers 0", "drc markers 14"), layout=True)
    assert figures["drc"] == 14


@pytest.mark.parametrize(
    "broken",
    [
        "",
        SLOW.replace("worst slack min 0.524\n", ""),
        SLOW.replace("max 5.260", "max INF"),
        SLOW.replace("max 5.260", "max 1e+30"),
        SLOW.replace("min 0.524", "min 0,524"),
        SLOW + "worst slack max 4.0\n",
        SLOW.replace("drc markers 0\n", ""),
        SLOW.replace("unrouted nets 1", "unrouted nets many"),
        SLOW.replace("[INFO ANT-0002] Found 2 net violations.\n", ""),
        SLOW.replace("corner slow\n", ""),
        SLOW + "[ERROR STA-0357] read_spef failed.\n",
        SLOW + "[WARNING STA-0366] object 'X' not found.\n",
    ],
)
def test_missing_or_garbled_report_fails(broken):
    with pytest.raises(ReportError):
        parse_report(broken, layout=True)


def test_missing_corner_fails():
    with pytest.raises(ReportError):
        combine([parse_report(SLOW, layout=True)])


def test_layout_counts_required():
    with pytest.raises(ReportError):
        combine([parse_report(SLOW, layout=False), parse_report(FAST, layout=False)])


def test_repeated_corner_fails():
    with pytest.raises(ReportError):
        combine([parse_report(SLOW, layout=True), parse_report(SLOW, layout=True)])
