"""The CTRIM bit weights from VREF at CTRIM 0 and each bit alone (scripts/ctrim_weights.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import ctrim_weights  # noqa: E402

BASE = 1.2211
STEP = 0.943e-3


def readings(weights):
    found = {0: BASE}
    found.update({1 << bit: BASE + STEP * weight for bit, weight in enumerate(weights)})
    return found


def test_binary_bits_read_no_error():
    weights, lsb, worst = ctrim_weights.weight_errors(readings([1, 2, 4, 8, 16, 32]))
    assert lsb == pytest.approx(STEP)
    assert worst == pytest.approx(0, abs=1e-9)
    assert weights[5] == pytest.approx(32)


def test_an_msb_short_of_its_weight_is_the_worst_bit():
    # the six steps sum to 62.5 LSB of the step, so the LSB is 62.5/63 of it
    weights, lsb, worst = ctrim_weights.weight_errors(readings([1, 2, 4, 8, 16, 31.5]))
    assert lsb == pytest.approx(STEP * 62.5 / 63)
    assert worst == pytest.approx(abs(31.5 * 63 / 62.5 - 32))


def test_a_reversed_bus_reads_tens_of_lsb():
    worst = ctrim_weights.weight_errors(readings([32, 16, 8, 4, 2, 1]))[2]
    assert worst == pytest.approx(31)


def test_bits_that_do_not_raise_vref_stop_the_bench():
    with pytest.raises(SystemExit):
        ctrim_weights.weight_errors(readings([0, 0, 0, 0, 0, 0]))
