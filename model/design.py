# ----------------------------------------------------------------------------
# design.py : capacitor sizes of the circuit and the nominal g
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

from model import combiner, ideal

# cap_mim_m3_1 at the typical corner; the caps bench measures both at the
# run's own corner (1.78 fF/um2 and 0.055 um at cap low, 2.23 fF/um2 and
# 0.245 um at cap high)
MIM_FARAD_PER_UM2 = 2e-15
MIM_DW_UM = 0.15


def mim_farad(w_um, l_um, farad_per_um2=MIM_FARAD_PER_UM2, dw_um=MIM_DW_UM):
    return farad_per_um2 * (w_um + dw_um) * (l_um + dw_um)


def mim_density(small_um, small_f, large_um, large_f):
    """Density and edge growth of cap_mim_m3_1 from two square units of known size."""
    root = (math.sqrt(large_f) - math.sqrt(small_f)) / (large_um - small_um)
    return root**2, math.sqrt(large_f) / root - large_um


@dataclass(frozen=True)
class CapArray:
    units: int
    w_um: float
    l_um: float

    @property
    def farad(self):
        return self.units * mim_farad(self.w_um, self.l_um)


# one side of each differential array
CS1 = CapArray(5, 7.07, 7.07)
CI1 = CapArray(10, 7.07, 7.07)
CH = CapArray(4, 7.07, 7.07)
CS2 = CapArray(1, 4.6, 4.6)
CD2 = CapArray(1, 4.85, 4.85)
CI2 = CapArray(2, 4.85, 4.85)


def ratios():
    return {
        "b1": CS1.farad / CI1.farad,
        "cs2_over_cd2": CS2.farad / CD2.farad,
        "r": CH.farad / (CH.farad + CS2.farad),
        "cd2_over_ci2": CD2.farad / CI2.farad,
    }


def nominal_g():
    values = ratios()
    return ideal.nominal_g(values["b1"], values["cs2_over_cd2"], values["r"])


def nominal_code():
    return combiner.code_of_g(nominal_g())
