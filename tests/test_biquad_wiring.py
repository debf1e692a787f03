# ==========================================================================================
# tests/test_biquad_wiring.py: the biquad schematic wires the proven node table
# ==========================================================================================
import pytest

from taflay import topology
from taflay.netlist import render


def table(text: str) -> topology.Table:
    return topology.from_schematic(text, render.VDTAS)


def x_line(text: str, name: str) -> str:
    return next(l for l in text.splitlines() if l.startswith(f"{name} "))


def test_schematic_table_passes_every_response():
    assert topology.table_passes(table(render.render_biquad()))


def test_schematic_table_is_the_proven_table():
    derived = table(render.render_biquad())
    key = lambda o: (o.node, o.sign, o.gm, o.plus, o.minus)
    assert sorted(map(key, derived.outputs)) == sorted(map(key, topology.TABLE.outputs))
    assert key(derived.pin.source) == key(topology.TABLE.pin.source)
    assert set(derived.passives) == set(topology.TABLE.passives)
    assert set(derived.inputs) == set(topology.TABLE.inputs)


def rewired(old_new: tuple[str, str]) -> str:
    text = render.render_biquad()
    old, new = old_new
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("change", [
    # VDTA2's X+ on its unused X- pin: gm4 inverts
    ("IOUT N1 VDD IB3", "IOUT VDD N1 IB3"),
    # VDTA1's inputs swapped: gm1 inverts
    ("X1 VCM IN2 N1", "X1 IN2 VCM N1"),
    # VDTA1's X- on its unused X+ pin and the other way round: gm2 inverts
    ("N1 VDD VDD IN1 IB1", "N1 VDD IN1 VDD IB1"),
    # R1 and R2 swapped
    ("XR1 IN1 VCM", "XR1 IN3 VCM"),
])
def test_a_rewired_schematic_fails(change):
    text = rewired(change)
    if change[1].startswith("XR1 IN3"):
        text = text.replace("XR2 IN3 VCM", "XR2 IN1 VCM", 1)
    assert not topology.table_passes(table(text))


def test_swapped_z_outputs_are_the_same_table():
    # ZN1 and ZN2 are equal copies in the ideal table; their tail ratio, the LP gain at DC,
    # is the ota2 bench's to judge
    text = rewired(("X2 IN1 VCM IN3 IN2 IOUT N1", "X2 IN1 VCM IN3 IOUT IN2 N1"))
    assert topology.table_passes(table(text))


def test_an_output_on_an_unknown_net_is_an_error():
    with pytest.raises(topology.TopologyError, match="no node of the table"):
        table(rewired(("X1 VCM IN2 N1", "X1 VCM IN2 N9")))


def test_a_garbled_schematic_is_an_error():
    with pytest.raises(topology.TopologyError, match="cannot be read"):
        table(render.render_biquad().replace(".ends biquad", ""))


def test_a_schematic_without_the_top_is_an_error():
    text = render.render_biquad().replace(".subckt biquad ", ".subckt other ")
    text = text.replace(".ends biquad", ".ends other")
    with pytest.raises(topology.TopologyError, match="no .subckt biquad"):
        table(text)
