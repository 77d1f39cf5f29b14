import re

from .conftest import ROOT

SLICES = {"elv_inv_1", "elv_einvn_1", "elv_ebufn_1", "elv_mux2_1", "elv_muxi2_1"}


def instances():
    text = (ROOT / "block" / "chain.v").read_text()
    found = []
    for cell, name, pins in re.findall(r"^\s+(\w+) (\w+) \((.*)\);$", text, re.M):
        found.append((cell, name, dict(re.findall(r"\.(\w+)\(([^)]*)\)", pins))))
    return found


def test_block_uses_every_slice():
    assert SLICES <= {cell for cell, _, _ in instances()}


def test_every_flip_flop_takes_its_data_from_a_mux():
    netlist = instances()
    muxes = {pins["X"] for cell, _, pins in netlist if cell == "elv_mux2_1"}
    flops = [pins for cell, _, pins in netlist if cell == "sg13g2_dfrbp_1"]
    assert len(flops) == 32
    assert all(pins["D"] in muxes for pins in flops)


def test_one_driver_holds_the_bus_for_every_select_code():
    netlist = instances()
    drivers = [pins["TE_B"] for cell, _, pins in netlist if cell in ("elv_einvn_1", "elv_ebufn_1")]
    for code in range(64):
        values = {f"sel[{bit}]": code >> bit & 1 for bit in range(6)}
        for cell, _, pins in netlist:
            if cell == "elv_inv_1" and pins["A"] in values:
                values[pins["Y"]] = 1 - values[pins["A"]]
        for cell, _, pins in netlist:
            if cell == "sg13g2_nor3_1":
                values[pins["Y"]] = int(not (values[pins["A"]] or values[pins["B"]] or values[pins["C"]]))
        for cell, _, pins in netlist:
            if cell == "sg13g2_nand2_1":
                values[pins["Y"]] = int(not (values[pins["A"]] and values[pins["B"]]))
        assert [values[te_b] for te_b in drivers].count(0) == 1, code
