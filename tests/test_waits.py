import pathlib
import re

import pytest

from analysis import gatewake

ROOT = pathlib.Path(__file__).resolve().parent.parent
WAITS = ("BIAS_WAIT", "BUFFER_WAIT", "SETTLE_WAIT")


def rtl_waits(text):
    waits = {}
    for name in WAITS + ("FAST_WAIT",):
        found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
        if len(found) != 1:
            raise ValueError(f"{name}: {len(found)} defaults in the rtl")
        waits[name] = int(found[0])
    return waits


def deck_waits(text):
    waits = {}
    for name in WAITS:
        found = re.findall(rf"^\.param\s+{name.lower()}\s*=\s*(\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{name.lower()}: {len(found)} values in the deck")
        waits[name] = int(found[0])
    return waits


# the gate-level decks time their events from the waits, so they must follow the rtl
@pytest.mark.parametrize("deck", ["benches/gatewake.sp", "benches/supply.sp"])
def test_deck_waits_follow_the_rtl(deck):
    rtl = rtl_waits((ROOT / "rtl/sequencer.sv").read_text())
    assert deck_waits((ROOT / deck).read_text()) == {name: rtl[name] for name in WAITS}


def test_gatewake_checks_the_rtl_waits():
    rtl = rtl_waits((ROOT / "rtl/sequencer.sv").read_text())
    assert (gatewake.BIAS_WAIT, gatewake.BUFFER_WAIT, gatewake.FAST_WAIT, gatewake.SETTLE_WAIT) == (
        rtl["BIAS_WAIT"], rtl["BUFFER_WAIT"], rtl["FAST_WAIT"], rtl["SETTLE_WAIT"])


def test_readers_take_unequal_waits_by_name():
    rtl = "parameter int SETTLE_WAIT = 4)\nparameter int FAST_WAIT = 12,\nparameter int BIAS_WAIT = 14,\nparameter int BUFFER_WAIT = 25,\n"
    assert rtl_waits(rtl) == {"BIAS_WAIT": 14, "BUFFER_WAIT": 25, "SETTLE_WAIT": 4, "FAST_WAIT": 12}
    deck = ".param buffer_wait = 25\n.param settle_wait = 4\n.param bias_wait = 14\n"
    assert deck_waits(deck) == {"BIAS_WAIT": 14, "BUFFER_WAIT": 25, "SETTLE_WAIT": 4}


@pytest.mark.parametrize("deck", [".param bias_wait = 14\n.param settle_wait = 4\n",
                                  ".param bias_wait = 14\n.param buffer_wait = twenty\n.param settle_wait = 4\n",
                                  ".param bias_wait = 14\n.param bias_wait = 15\n.param buffer_wait = 25\n.param settle_wait = 4\n"])
def test_missing_garbled_or_repeated_deck_wait_fails(deck):
    with pytest.raises(ValueError):
        deck_waits(deck)


def test_missing_rtl_wait_fails():
    with pytest.raises(ValueError):
        rtl_waits("parameter int BIAS_WAIT = 14,\nparameter int BUFFER_WAIT = 25,\n")
