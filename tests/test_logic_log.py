import pytest

from rcc import logic_log

RUN = """CASE relock
PASS relock_lock: lock claimed after 19.89 us
FAIL relock_period: shortest period 1604.8 ps against 1666.7 ps
PASS relock_clkout: CLKOUT 599.993 MHz
ALARMS 0
END relock failures 1
"""


def test_counts_failed_checks():
    case, checks = logic_log.read_run(RUN)
    assert case == "relock"
    assert checks == [("relock_lock", True), ("relock_period", False), ("relock_clkout", True)]
    assert logic_log.failures(RUN) == 1


def test_two_failures_in_either_order():
    first = RUN.replace("PASS relock_lock", "FAIL relock_lock").replace("failures 1", "failures 2")
    second = RUN.replace("PASS relock_clkout", "FAIL relock_clkout").replace("failures 1", "failures 2")
    assert logic_log.failures(first) == 2
    assert logic_log.failures(second) == 2


def test_run_without_end_fails():
    with pytest.raises(logic_log.LogError):
        logic_log.failures(RUN.replace("END relock failures 1\n", ""))


def test_empty_output_fails():
    with pytest.raises(logic_log.LogError):
        logic_log.failures("")


def test_garbled_check_fails():
    with pytest.raises(logic_log.LogError):
        logic_log.failures(RUN.replace("FAIL relock_period:", "FAIL relock_period"))


def test_count_that_disagrees_fails():
    with pytest.raises(logic_log.LogError):
        logic_log.failures(RUN.replace("failures 1", "failures 0"))


def test_reset_unknowns():
    text = "CASE reset\nFAIL reset_PD: after reset unknown\nRESET unknowns 1\nEND reset failures 1\n"
    assert logic_log.reset_unknowns(text) == 1
    clean = "CASE reset\nPASS reset_outputs: every output known\nRESET unknowns 0\nEND reset failures 0\n"
    assert logic_log.reset_unknowns(clean) == 0


def test_reset_without_count_fails():
    with pytest.raises(logic_log.LogError):
        logic_log.reset_unknowns("CASE reset\nPASS reset_outputs: every output known\nEND reset failures 0\n")
