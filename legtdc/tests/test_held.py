"""The held-flop load keeps exactly the devices that a D edge moves."""

import os

import pytest

from legtdc import held

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

TOY = """
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
X1 a_27_47# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1
X2 a_381_47# D VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1
X3 a_381_47# a_193_47# a_466_413# VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1
X4 a_466_413# a_27_47# a_891_413# VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1
X5 Q a_891_413# VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def test_toy_cell_keeps_the_moving_side():
    pins, devices = held.subckt(TOY, held.CELL)
    kept = held.held(devices)
    names = [d["name"] for d in kept]
    # X1 is the clock inverter, X5 the slave's output: neither touches a moving node
    assert names == ["X2", "X3", "X4"]
    # the off slave switch keeps its device, its gate and far side tied to the rails
    x4 = kept[2]
    assert (x4["g"], x4["s"]) == ("VPWR", "VGND")
    assert x4["d"] == "a_466_413#"


def test_untied_still_node_stops_the_generator():
    toy = TOY.replace("a_891_413#", "a_900_1#")
    pins, devices = held.subckt(toy, held.CELL)
    with pytest.raises(held.HeldError):
        held.held(devices)


def test_kit_flop():
    with open(KIT) as handle:
        text = handle.read()
    out = held.write(text)
    single = out.split(f".ends {held.HELD}")[0]
    devices = [line for line in single.splitlines() if line.startswith("X")]
    assert len(devices) == 12
    for tied in held.TIES:
        assert tied not in out.split(".subckt")[1]


def test_pair_is_the_single_cell_doubled():
    with open(KIT) as handle:
        out = held.write(handle.read())
    single = out.split(f".subckt {held.HELD} ")[1].split(".ends")[0].splitlines()[1:]
    pair = out.split(f".subckt {held.PAIR} ")[1].split(".ends")[0].splitlines()[1:]
    assert len(single) == 12
    assert pair == [line + " mult=2 m=2" for line in single]
