"""The model's seed trim on a synthetic part, without ngspice."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model  # noqa: E402
import seed_trim  # noqa: E402
import synthetic  # noqa: E402

VNOM = 1.254
TEMPS = model.TEMPS


def synthetic_law():
    """The shared synthetic law with k = 0.125 % a CTRIM code from zero, as culvref_ctrim's legs."""
    return synthetic.synthetic_law(VNOM, k0=0.0, k_step=0.00125)


@pytest.mark.parametrize("scale, offset", [(1.0, 0.0), (1.02, 1e-3), (0.99, -1e-3)])
def test_both_routes_of_a_part(scale, offset):
    law = synthetic_law()
    part = synthetic.part(law, scale, offset)
    readings, routes, best = seed_trim.trim_part(part, law, VNOM, "simulated", "")
    assert readings == [pytest.approx(part[TEMPS.index(27.0), 32, 32]), pytest.approx(part[TEMPS.index(125.0), 32, 32])]
    assert set(routes) == {"one reading", "two readings"}
    assert routes["one reading"]["ctrim"] == 32
    two = routes["two readings"]
    assert (two["trim"], two["ctrim"]) == best[:2]
    assert two["box_ppm"] == pytest.approx(best[2])
    assert two["vref_v"] == pytest.approx(part[:, two["trim"], two["ctrim"]].tolist())


def test_a_part_that_no_code_brings_to_vnom_has_no_one_reading_route():
    law = synthetic_law()
    part = law["vref_v"] + 0.2
    _, routes, _ = seed_trim.trim_part(part, law, VNOM, "restored", "_restored")
    assert "one reading" not in routes
