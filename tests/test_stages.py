import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import stages  # noqa: E402

OMEGA = 2 * math.pi * 2.45e9


def chain(resistance, capacitance):
    return 1 / (1 / resistance + 1j * OMEGA * capacitance)


def seen_at_rfin(impedance, inductance, shunt, q=stages.COIL_Q):
    return 1 / (1 / impedance + 1j * OMEGA * shunt) + complex(OMEGA * inductance / q, OMEGA * inductance)


@pytest.mark.parametrize("resistance, capacitance", [(9e3, 40e-15), (4e3, 20e-15)])
def test_match_brings_the_chain_to_50_ohm(resistance, capacitance):
    impedance = chain(resistance, capacitance)
    inductance, shunt, share = stages.design_match(impedance)
    print(f"{resistance:g} ohm, {capacitance * 1e15:g} fF: coil {inductance * 1e9:.2f} nH, shunt {shunt * 1e15:.1f} fF")
    assert abs(seen_at_rfin(impedance, inductance, shunt) - 50) < 1e-6
    assert 0 < share < 1


def test_match_share_falls_with_the_transformation():
    assert stages.design_match(chain(4e3, 20e-15))[2] > stages.design_match(chain(9e3, 20e-15))[2]


def test_a_chain_that_fills_the_shunt_arm_is_refused():
    with pytest.raises(ValueError, match="exceeds the shunt arm"):
        stages.design_match(chain(9e3, 400e-15))


@pytest.mark.parametrize("name", ["n4_w3_l0.3", "n4_w8_l0.3_c14", "n8_w2_l0.5_mss_cold"])
def test_variant_names_round_trip(name):
    assert stages.variant_name(*stages.parse_variant(name)) == name
