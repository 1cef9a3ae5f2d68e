import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import enc_flow  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0195] Start detail routing.
    Completing 80% with 12 violations.
[INFO DRT-0199]   Number of violations = 13.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""

TYPICAL = """\
corner typical
worst slack max 9.6228
worst slack min 0.5769
power
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           3.308702e-05 2.225335e-06 5.749488e-10 3.531293e-05  39.2%
Combinational        1.372139e-05 9.529955e-06 1.371359e-09 2.325271e-05  25.8%
------------------------------------------------------------------------
Total                6.812675e-05 2.203501e-05 2.097113e-09 9.016386e-05 100.0%
                            75.6%        24.4%         0.0%
antenna
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 3 pin violations.
unrouted nets 4
logic cells 370
"""


def corner(setup, hold):
    return f"corner x\nworst slack max {setup}\nworst slack min {hold}\n"


def test_known_reports():
    values, parts = enc_flow.figures(ROUTE_LOG, {"slow": corner(9.1765, 1.0437),
                                                 "fast": corner(9.7186, 0.3379), "typical": TYPICAL})
    assert parts["drc"] == 2
    assert parts["antenna"] == 3
    assert parts["unrouted"] == 4
    assert parts["cells"] == 370
    assert values["violations"] == 9
    assert values["setup_slack_ns"] == pytest.approx(9.1765)
    assert values["hold_slack_ns"] == pytest.approx(0.3379)
    assert values["power_uw"] == pytest.approx(90.16386)


@pytest.mark.parametrize("slow, fast", [((1.0, 2.0), (3.0, -0.5)), ((3.0, -0.5), (1.0, 2.0))])
def test_worst_slack_of_both_corners(slow, fast):
    values, _ = enc_flow.figures(ROUTE_LOG, {"slow": corner(*slow), "fast": corner(*fast),
                                             "typical": TYPICAL})
    assert values["setup_slack_ns"] == 1.0
    assert values["hold_slack_ns"] == -0.5


def test_negative_slack_is_read():
    assert enc_flow.corner_slacks(corner(-0.25, -1.5)) == (-0.25, -1.5)


def test_missing_hold_slack_fails():
    with pytest.raises(enc_flow.ReportError):
        enc_flow.corner_slacks("corner slow\nworst slack max 9.1\n")


def test_garbled_slack_fails():
    with pytest.raises(enc_flow.ReportError):
        enc_flow.corner_slacks("worst slack max 9.1\nworst slack min INF.x\n")


def test_missing_route_count_fails():
    with pytest.raises(enc_flow.ReportError):
        enc_flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_missing_power_fails():
    with pytest.raises(enc_flow.ReportError):
        enc_flow.total_power_uw(TYPICAL.replace("Total ", "Totals"))


def test_missing_typical_report_fails():
    with pytest.raises(enc_flow.ReportError):
        enc_flow.figures(ROUTE_LOG, {"slow": corner(1, 1), "fast": corner(1, 1), "typical": ""})
