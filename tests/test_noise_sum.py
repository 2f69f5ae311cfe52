"""The noise bench's device sum on a made-up device list with a known answer."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "noise_sum.py")
SWITCH = "onoise.m.xdut.xcore.x{}.msky130_fd_pr__nfet_g5v0d10v5"


CTRIM_SWITCH = "onoise.m.xdut.xctrim.xm3{}.msky130_fd_pr__nfet_g5v0d10v5"
# four R3a switch units and one R3b switch a bit, as in culvref_ctrim
CTRIM_NAMES = [f"a_b{bit}_{unit}" for bit in range(6) for unit in range(4)] + [f"b_b{bit}" for bit in range(6)]
CELLS = """.subckt culvref_core VREF VA VS TOP VSS
XR1 VREF VA VSS sky130_fd_pr__res_xhigh_po_5p73 l=109.8
X7 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
X8 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends culvref_core
"""


def device_list(switches=72, on_power=-1e-16, resistor=1e-12, stand_in=4e-15, ctrim_switches=30):
    powers = {"onoise.r.xdut.xcore.xr1": resistor,
              "onoise_q.xdut.xcore.x7.qsky130_fd_pr__pnp_05v5_w3p40l3p40": 3e-13,
              "onoise_q.xdut.xcore.x8.qsky130_fd_pr__pnp_05v5_w3p40l3p40": 2e-13,
              "onoise.m.xdut.xamp.xmp1a.msky130_fd_pr__pfet_g5v0d10v5": 5e-13}
    for index in range(switches):
        channel = on_power if index < 9 else 1e-20
        powers[SWITCH.format(index)] = channel
        powers[SWITCH.format(index) + ".id"] = channel
    for index in range(ctrim_switches):
        name = CTRIM_SWITCH.format(CTRIM_NAMES[index])
        powers[name] = -3e-17
        powers[name + ".id"] = -3e-17
    for name in ["h4"] + [f"l{tap}" for tap in range(0, 64, 8)]:
        powers[f"onoise_rsw_{name}"] = stand_in
    devices = [name for name in powers if not name.endswith(".id")]
    powers["onoise_spectrum"] = sum(powers[name] for name in devices)
    return powers


def run(tmp_path, powers=None, text=None):
    if text is None:
        text = "".join(f"{name} = {value:.10e}\n" for name, value in powers.items())
    (tmp_path / "noise_devices.txt").write_text(text)
    (tmp_path / "cells.spice").write_text(CELLS)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines()}


def test_switch_channels_are_replaced_by_their_resistors(tmp_path):
    result = run(tmp_path, device_list())
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["vn_1k_uv"] == pytest.approx((2e-12 + 9 * 4e-15) ** 0.5 * 1e6, rel=1e-5)
    raw = 2e-12 + 9 * -1e-16 + 63 * 1e-20 - 30 * 3e-17
    assert values["vn_raw_uv"] == pytest.approx(raw ** 0.5 * 1e6, rel=1e-5)


def test_positive_switch_noise_is_replaced_too(tmp_path):
    result = run(tmp_path, device_list(on_power=2e-15))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["vn_1k_uv"] == pytest.approx((2e-12 + 9 * 4e-15) ** 0.5 * 1e6, rel=1e-5)


def test_a_missing_switch_fails(tmp_path):
    assert run(tmp_path, device_list(switches=71)).returncode != 0


def test_a_wrong_total_fails(tmp_path):
    powers = device_list()
    powers["onoise_spectrum"] *= 2
    assert run(tmp_path, powers).returncode != 0


@pytest.mark.parametrize("text", ["", "onoise_spectrum = 1e-12\n", "garbage\n"])
def test_garbled_lists_fail(tmp_path, text):
    assert run(tmp_path, text=text).returncode != 0


def test_a_missing_list_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
    assert result.returncode != 0


def test_groups(tmp_path):
    result = run(tmp_path, device_list())
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["vn_q1_uv"] == pytest.approx(3e-13 ** 0.5 * 1e6, rel=1e-5)
    assert values["vn_q2_uv"] == pytest.approx(2e-13 ** 0.5 * 1e6, rel=1e-5)
    assert values["vn_core_resistors_uv"] == pytest.approx(1e-12 ** 0.5 * 1e6, rel=1e-5)
    assert values["vn_amplifier_uv"] == pytest.approx(5e-13 ** 0.5 * 1e6, rel=1e-5)
    assert values["vn_core_switches_uv"] == pytest.approx((9 * 4e-15) ** 0.5 * 1e6, rel=1e-5)
    assert values["vn_ctrim_uv"] == 0


def test_a_missing_ctrim_switch_fails(tmp_path):
    assert run(tmp_path, device_list(ctrim_switches=29)).returncode != 0
