import math
import re

import numpy as np
import pytest

from benches import model
from trng import entropy, measure

F_OSC = 210e6
F_EXT = 412.5e6
PARAMETERS = dict(omega_l=4.7e7, axis=100.7, restart=109.1, kappa_value=7.4e-8, code=1)


class Folder:
    def __init__(self, path):
        self.dir = path


@pytest.fixture
def macro(tmp_path):
    return model.Model(Folder(tmp_path), F_OSC, F_EXT, **PARAMETERS)


def test_fit_map_follows_the_model(macro):
    _, log = macro.run("trace", BITS=1, KAPPA=0.0, HOLD_DEG=200.0, TRACE=1)
    traced = np.array([float(phase) for _, phase in re.findall(r"^edge (\S+) (\S+)$", log, re.M)])
    start = 200.0 + PARAMETERS["restart"]
    phase, _ = model.edge_map(PARAMETERS["omega_l"], PARAMETERS["axis"], start, traced.size, F_OSC, F_EXT / 2)
    assert np.max(np.abs(np.mod(phase - traced + 180.0, 360.0) - 180.0)) < 1e-3


def test_settle_reads_a_start_on_the_lock_as_settled(macro):
    centre = model.basin_centre_deg(PARAMETERS["omega_l"], PARAMETERS["axis"], PARAMETERS["restart"], F_OSC, F_EXT)
    near = macro.settle("near", centre, 100e-9)
    far = macro.settle("far", centre + 75.0, 100e-9)
    assert near < far < 100e-9


def test_held_closure_without_jitter_gives_one_value(macro):
    centre = model.basin_centre_deg(PARAMETERS["omega_l"], PARAMETERS["axis"], PARAMETERS["restart"], F_OSC, F_EXT)
    bits = macro.bits("held", BITS=2000, KAPPA=0.0, HOLD_DEG=centre % 360.0)
    assert bits.min() == bits.max()
    assert entropy.mcv_min_entropy(bits) == 0.0


def test_half_cycle_step_alternates(macro):
    # f_ext/2 an odd multiple of 2.5 MHz moves each closure by half a divider cycle
    bits = macro.bits("alternate", BITS=2000, KAPPA=0.0, F_EXT_HZ=415e6, F_OSC_HZ=F_OSC)
    assert np.all(bits[1:] != bits[:-1])


def test_thermal_entropy_grows_with_jitter():
    low = model.thermal_entropy(1.0, 0.0)
    high = model.thermal_entropy(4.0, 0.0)
    assert 0.0 < low < high < 1.0
    assert model.thermal_entropy(0.0, 0.0) == 0.0
