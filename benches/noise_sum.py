#!/usr/bin/env python3
"""Output noise of the noise bench as the sum of every device's own contribution.

ngspice adds a negative power for the channel noise of a fully-on nfet_g5v0d10v5, which lowers
its total. Here each device counts with its negative sources left out. The on mux switches carry
a resistor of their on-resistance in the deck (Rsw_*), so their thermal noise is in the sum as
that resistor's contribution. vn_raw_uv is the simulator's own total for the circuit without those
resistors, negative powers and all.
"""
import os
import re
import sys

LIST = "noise_devices.txt"
STAND_INS = "onoise_rsw_"


def read(path):
    powers = {}
    for line in open(path):
        match = re.match(r"^(onoise\S+)\s*=\s*(\S+)", line)
        if match:
            powers[match.group(1)] = float(match.group(2))
    return powers


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), LIST)
    if not os.path.exists(path):
        sys.exit(f"noise_sum: {path} was not written")
    powers = read(path)
    spectrum = powers.pop("onoise_spectrum", None)
    if spectrum is None or not powers:
        sys.exit(f"noise_sum: no total or no device powers in {path}")
    if any(value != value for value in powers.values()):
        sys.exit("noise_sum: the list holds nan, so it is in V/rtHz; the deck must set sqrnoise")

    # A name is a noise source of a device when the device's own name plus "." or "_" starts it.
    sources = {name for name in powers
               if any(name.rsplit(mark, 1)[0] in powers for mark in "._" if mark in name)}
    devices = set(powers) - sources

    # The devices must add up to the simulator's total, or the names were split wrongly.
    if abs(sum(powers[device] for device in devices) - spectrum) > 1e-6 * spectrum:
        sys.exit("noise_sum: the device powers do not add up to onoise_spectrum")

    total = 0.0
    negative = []
    for device in devices:
        own = [name for name in sources
               if name.startswith(device + ".") or name.startswith(device + "_")]
        dropped = [name for name in own if powers[name] < 0]
        negative += dropped
        if dropped:
            total += sum(powers[name] for name in own if powers[name] > 0)
        else:
            total += powers[device]

    stand_ins = sum(powers[device] for device in devices if device.startswith(STAND_INS))
    print(f"vn_1k_uv = {total ** 0.5 * 1e6:.6g}")
    print(f"vn_raw_uv = {(spectrum - stand_ins) ** 0.5 * 1e6:.6g}")
    print(f"negative_sources = {len(negative)}")
    print(f"negative_uv = {abs(sum(powers[name] for name in negative)) ** 0.5 * 1e6:.6g}")


if __name__ == "__main__":
    main()
