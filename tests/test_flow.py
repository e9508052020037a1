import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

SLACK = """Warning: There is 1 input port missing set_input_delay.
setup:
worst slack max 6.8133
hold:
worst slack min 0.3803
"""


def test_route_violations_counted():
    report = ("violation type: Short\n  srcs: net:a net:b\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
              "violation type: Metal2 spacing\n  srcs: net:c\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n")
    assert flow.route_violations(report) == 2
    assert flow.route_violations("") == 0


def test_route_report_garbled_fails():
    with pytest.raises(ValueError):
        flow.route_violations("detailed routing stopped\n")


def test_antenna_last_check_taken():
    log = ("[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"
           "[INFO ANT-0002] Found 0 net violations.\n")
    assert flow.antenna_violations(log) == 0
    assert flow.antenna_violations("[INFO ANT-0002] Found 7 net violations.\n") == 7
    with pytest.raises(ValueError):
        flow.antenna_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_worst_slack_takes_the_lower():
    assert flow.worst_slack(SLACK) == pytest.approx(0.3803)
    swapped = SLACK.replace("6.8133", "X").replace("0.3803", "6.8133").replace("X", "-0.25")
    assert flow.worst_slack(swapped) == pytest.approx(-0.25)


def test_worst_slack_garbled_or_missing_fails():
    for text in (SLACK.replace("0.3803", "INF"), SLACK.replace("worst slack min 0.3803\n", ""),
                 SLACK + "worst slack min 0.1\n", ""):
        with pytest.raises(ValueError):
            flow.worst_slack(text)


def test_unclocked_pins_fail():
    with pytest.raises(ValueError):
        flow.worst_slack("Warning: There are 3 unclocked register/latch pins.\n" + SLACK)
