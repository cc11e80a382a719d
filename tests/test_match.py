#----------------------------------------------------------------------
# test_match.py  tests of the match search and tolerance table
#----------------------------------------------------------------------

import pytest

from fanrect import match, tolerance

NETWORK = """\
.subckt fanrect_network source rf vss
rsource  source  feed  50
cseries  feed    rf    0.39p
lshunt   rf      loss  51n
rloss    loss    vss   9.773     $ Q = 30 at 915 MHz, not scaled with freq
.ends fanrect_network
"""


# network values

def test_network_is_read():
    assert match.read_network(NETWORK) == match.Network(0.39, 51.0)


def test_network_is_written_with_its_loss():
    text = match.write_network(NETWORK, match.Network(0.4, 49.0))
    assert "cseries  feed    rf    0.4p\n" in text
    assert "lshunt   rf      loss  49n\n" in text
    assert "rloss    loss    vss   9.39     $ Q = 30" in text
    assert match.read_network(text) == match.Network(0.4, 49.0)


def test_nominal_network_is_unchanged():
    assert match.write_network(NETWORK, match.Network(0.39, 51.0)) == NETWORK


def test_missing_element_fails():
    with pytest.raises(match.MatchError, match="expected one lshunt line, found 0"):
        match.read_network(NETWORK.replace("lshunt", "lpar"))


def test_doubled_element_fails():
    doubled = NETWORK.replace("rloss", "cseries  feed    rf    0.2p\nrloss")
    with pytest.raises(match.MatchError, match="expected one cseries line, found 2"):
        match.write_network(doubled, match.Network(0.4, 49.0))


# worst-case search

class Surface:
    """Stand-in bench: a ridge whose peak moves with corner and frequency."""

    jobs = 2

    def __init__(self):
        self.runs = []

    @staticmethod
    def value(network, condition):
        shift = {"slow": 0.0, "typ": 0.01, "fast": 0.02}[condition.corner]
        detune = (condition.freq - 915e6) / 915e6
        cs = network.cs_pf - 0.40 - shift + 0.5 * detune
        lp = network.lp_nh - 50.0 + 100 * detune
        level = {"slow": 11.0, "typ": 13.0, "fast": 15.0}[condition.corner]
        return level - 400 * cs * cs - 0.05 * lp * lp

    def run_all(self, tasks):
        self.runs += tasks
        return [self.value(network, condition) for network, condition in tasks]


def conditions():
    return [match.Condition(corner, freq) for corner in match.CORNERS for freq in match.FREQS]


def brute_force(bench, start):
    best = None
    for i in range(-6, 7):
        for j in range(-6, 7):
            network = start.moved(i * 0.01, j * 1.0)
            worst = min(bench.value(network, c) for c in conditions())
            if best is None or worst > best[0]:
                best = (worst, network)
    return best


def test_search_finds_the_worst_case_optimum():
    bench = Surface()
    start = match.Network(0.39, 51.0)
    search = match.Search(bench, conditions())
    chosen = search.choose(start)
    worst, expected = brute_force(bench, start)
    assert chosen == expected
    assert search.worst(chosen) == pytest.approx(worst)


def test_chosen_network_has_every_condition():
    search = match.Search(Surface(), conditions())
    chosen = search.choose(match.Network(0.39, 51.0))
    assert search.complete(chosen)


def test_losing_candidates_are_not_run_everywhere():
    bench = Surface()
    search = match.Search(bench, conditions())
    search.choose(match.Network(0.39, 51.0))
    assert len(bench.runs) < len(search.table) * len(conditions())
    assert len(set(bench.runs)) == len(bench.runs)


def test_report_names_the_choice(capsys):
    search = match.Search(Surface(), conditions())
    start = match.Network(0.39, 51.0)
    search.choose(start)
    text = match.report(search, start, 60.0)
    assert "chosen               C_S = " in text
    assert "time                 1.0 min" in text


# tolerance table

def test_variants_scale_one_element_each():
    found = tolerance.variants(match.Network(0.4, 50.0), [0.95, 1.05])
    assert found[0] == ("both", 1.0, match.Network(0.4, 50.0))
    assert ("C_S", 0.95, match.Network(0.38, 50.0)) in found
    assert ("L_P", 1.05, match.Network(0.4, 52.5)) in found
    assert len(found) == 5


def test_tolerance_table_gives_margins():
    rows = [("C_S", 0.95, match.Network(0.38, 50.0), 11.88, 1.1)]
    text = tolerance.table(rows, "slow")
    assert "10.0%" in text
    assert "slow" in text
