import pytest

from scripts import logic_flow

PATH = """Startpoint: therm[1] (input port clocked by clk)
Endpoint: corr_z[3]$_DFF_NN1_ (rising edge-triggered flip-flop clocked by clk')
Path Group: clk
Path Type: max

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                            6.500    6.500 ^ input external delay
                   0.038    0.000   14.740 v corr_z[3]$_DFF_NN1_/D (sg13g2_dfrbpq_1)
                                    14.740   data arrival time
                                    15.662   data required time
---------------------------------------------------------------------------------
                                    15.662   data required time
                                   -14.740   data arrival time
---------------------------------------------------------------------------------
                                     {slack}   slack ({verdict})

"""


def report(*slacks):
    return "".join(PATH.format(slack=s, verdict="VIOLATED" if s.startswith("-") else "MET") for s in slacks)


# SLACK

def test_slack_of_one_path():
    assert logic_flow.worst_slack(report("0.922")) == pytest.approx(0.922)


def test_least_slack_of_every_group_in_either_order():
    assert logic_flow.worst_slack(report("7.711", "0.319")) == pytest.approx(0.319)
    assert logic_flow.worst_slack(report("0.319", "7.711")) == pytest.approx(0.319)


def test_negative_slack_is_kept():
    assert logic_flow.worst_slack(report("1.250", "-0.042")) == pytest.approx(-0.042)


def test_report_without_slack_fails():
    with pytest.raises(ValueError):
        logic_flow.worst_slack("No paths found.\n")
    with pytest.raises(ValueError):
        logic_flow.worst_slack("")


def test_garbled_slack_fails():
    with pytest.raises(ValueError):
        logic_flow.worst_slack(report("0.922").replace("0.922   slack", "0.9x2   slack"))
    with pytest.raises(ValueError):
        logic_flow.worst_slack(report("-0.042", "0.922").replace("-0.042   slack", "-0.0 42   slack"))
    with pytest.raises(ValueError):
        logic_flow.worst_slack(PATH.format(slack="-0.500", verdict="MET"))


# ROUTING

DRC = """violation type: Metal Spacing
	srcs: net:VDD net:clk
	bbox = (1.0600, 135.7600) - (1.3600, 135.9800) on Layer Metal3
violation type: Short
	srcs: net:_0724_ net:_0725_
	bbox = (20.1600, 35.2800) - (20.3600, 35.4800) on Layer Metal2
"""

LOG = """[INFO DRT-0199]   Number of violations = 143.
[INFO DRT-0199]   Number of violations = {last}.
"""


def test_violations_counted_from_the_report():
    assert logic_flow.route_violations(DRC, LOG.format(last=2)) == 2


def test_clean_route():
    assert logic_flow.route_violations("", LOG.format(last=0)) == 0


def test_report_and_log_disagree():
    with pytest.raises(ValueError):
        logic_flow.route_violations("", LOG.format(last=2))
    with pytest.raises(ValueError):
        logic_flow.route_violations(DRC, LOG.format(last=0))


def test_log_without_count_fails():
    with pytest.raises(ValueError):
        logic_flow.route_violations("", "")
