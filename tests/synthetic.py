"""A synthetic law over temperature and both codes for the picker's and the seed trim's tests: a
Kuijk core by hand, without ngspice."""
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model  # noqa: E402

TEMPS = model.TEMPS
COLD = TEMPS.index(27.0)


def synthetic_law(vnom, k0=0.00178, k_step=0.000889, gain=5.56, vg0=1.117, ctrims=range(64)):
    """VEB1 = VG0 - (VG0 - 0.70 V)·T/T0 - 3.5·Vt·ln(T/T0) with T0 = 27 C, delta VEB = Vt ln 32,
    k = k0 + k_step a CTRIM code and G rising 0.25 % a TRIM code. With the defaults it reads
    1.2594 V at 27 C at the reset codes and 0.53 mV more at 125 C, so that its peak lies between
    the two readings. ctrims may run past the ends of the range, for a part that needs them."""
    kelvin = np.array(TEMPS)[:, None, None] + 273.15
    ratio = kelvin / 300.15
    thermal = model.BOLTZMANN * kelvin / model.CHARGE
    veb1 = vg0 - (vg0 - 0.70) * ratio - 3.5 * thermal * np.log(ratio)
    delta = thermal * math.log(32)
    trims = np.arange(64)[None, :, None]
    codes = np.asarray(list(ctrims))[None, None, :]
    k = k0 + k_step * codes
    gain = gain * (1 + 0.0025 * trims)
    ctat = (1 + k) * veb1 * np.ones((1, 64, 1))
    vref = ctat + gain * delta
    reset = list(ctrims).index(32)
    return {"vnom": vnom, "temps_c": TEMPS, "vref_v": vref, "ctat_grid_v": ctat,
            "offset_gain": (1 + k + gain) * np.ones((len(TEMPS), 1, 1)),
            "ctat_v": ctat[COLD, :, reset].tolist(), "ptat_v": (vref - ctat)[COLD, :, reset].tolist()}


def part(law, scale, offset):
    """VREF of a part whose PTAT part is `scale` times the law's and whose amplifier adds `offset`."""
    ptat = law["vref_v"] - law["ctat_grid_v"]
    return law["ctat_grid_v"] + scale * ptat + offset * law["offset_gain"]
