import dataclasses
import hashlib
import json
import re
import shutil
import sys
import tomllib

import pytest

from .conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "rings"))
import ring  # noqa: E402


def pins_of(found, cell):
    return [instance.pins for instance in found if instance.cell == cell]


def verilog_instances(text):
    found = {}
    for cell, name, pins in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\);", text, re.M | re.S):
        found[name] = (cell, dict(re.findall(r"\.(\w+)\(\s*([^)\s]*)\s*\)", pins)))
    return found


# LOOP
def test_every_ring_has_an_odd_number_of_inversions():
    for entry in ring.RINGS.values():
        assert ring.inversions(entry) % 2 == 1
        ring.instances(entry)


def test_an_even_loop_is_refused():
    even = dataclasses.replace(ring.RINGS["elv_ring_inv"], stages=21)
    with pytest.raises(ring.RingError, match="22 inversions"):
        ring.instances(even)
    odd = dataclasses.replace(even, stages=20)
    assert len(pins_of(ring.instances(odd), "elv_inv_1")) == 20


def test_a_ring_of_buffers_takes_any_count():
    for stages in (1, 2, 7):
        entry = dataclasses.replace(ring.RINGS["elv_ring_ebufn"], stages=stages)
        assert ring.inversions(entry) == 1
        ring.instances(entry)


def test_a_ring_without_stages_is_refused():
    with pytest.raises(ring.RingError, match="no stage"):
        ring.instances(dataclasses.replace(ring.RINGS["elv_ring_mux2"], stages=0))


def test_the_enable_gate_closes_the_loop():
    for entry in ring.RINGS.values():
        found = ring.instances(entry)
        (gate,) = pins_of(found, "sg13g2_nand2_1")
        assert gate == {"A": f"s{entry.stages}", "B": "EN", "Y": ring.RING_NODE}
        stages = pins_of(found, entry.stage.cell)
        assert stages[0][entry.stage.data] == ring.RING_NODE
        for before, after in zip(stages, stages[1:]):
            assert after[entry.stage.data] == before[entry.stage.output]


def test_tied_inputs_go_through_the_kit_tie_cells():
    for entry in ring.RINGS.values():
        found = ring.instances(entry)
        drivers = {pins.get("L_LO") for pins in pins_of(found, "sg13g2_tielo")} | \
                  {pins.get("L_HI") for pins in pins_of(found, "sg13g2_tiehi")}
        for pins in pins_of(found, entry.stage.cell):
            for pin, level in entry.stage.ties:
                assert pins[pin] == f"tie_{level}" and pins[pin] in drivers


def test_the_rings_of_inverters_have_no_tie_cell():
    found = ring.instances(ring.RINGS["elv_ring_inv"])
    assert not pins_of(found, "sg13g2_tielo") and not pins_of(found, "sg13g2_tiehi")


# DIVIDER
def test_the_divider_counts_down_by_64():
    for entry in ring.RINGS.values():
        found = ring.instances(entry)
        (buffer,) = [pins for pins in pins_of(found, "sg13g2_buf_1")]
        assert buffer == {"A": ring.RING_NODE, "X": "clock"}
        flops = pins_of(found, "sg13g2_dfrbp_1")
        assert len(flops) == 6 and 2 ** len(flops) == 64
        assert flops[0]["CLK"] == "clock" and flops[0]["Q"] == ring.FIRST_STAGE
        for index, pins in enumerate(flops):
            assert pins["D"] == pins["Q_N"] and pins["RESET_B"] == "RESET_B"
            if index:
                assert pins["CLK"] == flops[index - 1]["Q"]
        (output,) = pins_of(found, "sg13g2_buf_2")
        assert output == {"A": flops[-1]["Q"], "X": "DIV"}


# KIT REFERENCES
def test_a_kit_ring_has_exactly_the_stages_of_its_neighbour():
    table = tomllib.loads((ROOT / "cells" / "cells.toml").read_text())
    compared = [entry for entry in ring.RINGS.values() if entry.compared_with]
    assert len(compared) == 4
    for entry in compared:
        kit = ring.RINGS[entry.compared_with]
        assert kit.stage.cell == table[entry.stage.cell]["neighbour"]
        assert kit.stages == entry.stages
        assert (kit.stage.data, kit.stage.output, kit.stage.inverting, kit.stage.ties) == \
               (entry.stage.data, entry.stage.output, entry.stage.inverting, entry.stage.ties)
    assert not ring.RINGS["elv_ring_muxi2"].compared_with


# TESTBENCH
def test_the_run_reads_a_ring_slower_than_expected():
    for entry in ring.RINGS.values():
        for corner in (0, 1):
            hold, held, stop, step = ring.timeline(entry, corner)
            period = 1e-6 / entry.expected_mhz[corner] * ring.SLOWER
            enable = ring.ENABLE_NS * 1e-9
            # the first stage's third rise comes near the ring's fifth, about five periods in
            assert hold >= enable + 5 * period - 1e-15
            assert stop >= held + 2 * period - 1e-15
            assert step == pytest.approx(period / ring.SLOWER / 140)


def test_each_corner_takes_its_own_timeline():
    text = ring.bench(ring.RINGS["elv_ring_kit_mux2"])
    slow, typical = re.findall(r"^  tran (\S+) (\S+)$", text, re.M)
    assert float(slow[1]) > float(typical[1]) and float(slow[0]) > float(typical[0])
    assert text.index(f"if $supply < {ring.SLOW_SUPPLY}") < text.index(f"  tran {slow[0]}")


# VIEWS
def test_verilog_and_schematic_carry_the_same_instances():
    entry = ring.RINGS["elv_ring_mux2"]
    verilog = verilog_instances(ring.verilog(entry))
    schematic = ring.schematic(entry, ring.kit_root())
    for instance in ring.instances(entry):
        assert verilog[instance.name] == (instance.cell, instance.pins)
        assert re.search(rf"^x{instance.name} .* {instance.cell}$", schematic, re.M)
    for cell in ("elv_mux2_1", "sg13g2_dfrbp_1", "sg13g2_tielo"):
        assert re.search(rf"^\.subckt {cell} ", schematic, re.M | re.I)
    assert not re.search(r"^M", schematic, re.M)


def test_a_pin_that_the_subcircuit_lacks_is_refused(monkeypatch):
    real = ring.instances

    def spoiled(entry):
        found = real(entry)
        found[0].pins["C"] = "EN"
        return found

    monkeypatch.setattr(ring, "instances", spoiled)
    with pytest.raises(ring.RingError, match=r"names \['C'\]"):
        ring.schematic(ring.RINGS["elv_ring_inv"], ring.kit_root())


def test_a_missing_kit_netlist_is_refused(tmp_path):
    with pytest.raises(ring.RingError, match="netlist .* is missing"):
        ring.schematic(ring.RINGS["elv_ring_kit_inv"], tmp_path / "nokit")


def test_a_kit_netlist_that_is_not_utf8_is_refused(tmp_path):
    cdl = tmp_path / ring.KIT_CDL
    cdl.parent.mkdir(parents=True)
    shutil.copy(CASES / "ring_kit_latin1.cdl", cdl)
    with pytest.raises(ring.RingError, match=rf"{re.escape(str(cdl))} holds a byte that is not UTF-8 \(line 1, byte \d+\)"):
        ring.schematic(ring.RINGS["elv_ring_kit_inv"], tmp_path)


@pytest.mark.parametrize("argv", [[], ["verilog"], ["label", "elv_ring_inv"], ["draw", "elv_ring_inv", "x.v"]])
def test_bad_arguments_end_in_one_line(capsys, argv):
    with pytest.raises(SystemExit) as exit:
        ring.main(argv)
    assert exit.value.code == 2
    error = capsys.readouterr().err
    assert error.startswith("elvane: ") and error.count("\n") == 1


def test_an_unknown_ring_is_refused(capsys, tmp_path):
    assert ring.main(["verilog", "nokit_ring", str(tmp_path / "x.v")]) == 1
    assert "no ring nokit_ring" in capsys.readouterr().err
    assert not (tmp_path / "x.v").exists()


# LABELS
def nodes_file(tmp_path, text):
    path = tmp_path / "ring.nodes"
    path.write_text(text)
    return path


def test_a_nodes_file_gives_each_probed_net(tmp_path):
    nodes = ring.read_nodes(nodes_file(tmp_path, "ring Metal1 11040 28130\nq0 Metal2 -5 7\n"))
    assert nodes == {"ring": ("Metal1", 11040, 28130), "q0": ("Metal2", -5, 7)}


@pytest.mark.parametrize("text, message", [
    ("ring Metal1 11040 28130\n", "no point on q0"),
    ("ring Metal1 11040\nq0 Metal1 1 2\n", "expected a net"),
    ("ring Poly 1 2\nq0 Metal1 1 2\n", "expected a net"),
    ("ring Metal1 1.5 2\nq0 Metal1 1 2\n", "expected a net"),
])
def test_a_garbled_nodes_file_is_refused(tmp_path, text, message):
    with pytest.raises(ring.RingError, match=message):
        ring.read_nodes(nodes_file(tmp_path, text))


def test_a_missing_nodes_file_is_refused(tmp_path):
    with pytest.raises(ring.RingError, match="is missing"):
        ring.read_nodes(tmp_path / "none.nodes")


def small_layout(tmp_path):
    """A top cell with Metal1 and Metal2 over 0 to 1000 in both axes, and nothing on Metal3."""
    import klayout.db as db
    layout = db.Layout()
    top = layout.create_cell("elv_ring_inv")
    for layer in ((8, 0), (10, 0)):
        top.shapes(layout.layer(*layer)).insert(db.Box(0, 0, 1000, 1000))
    source = tmp_path / "in.gds"
    layout.write(str(source))
    return source


def test_labels_go_on_the_top_cell(tmp_path):
    import klayout.db as db
    target = tmp_path / "out.gds"
    ring.label("elv_ring_inv", small_layout(tmp_path), nodes_file(tmp_path, "ring Metal1 100 200\nq0 Metal2 300 400\n"),
               target)
    written = db.Layout()
    written.read(str(target))
    texts = {(written.get_info(layer).layer, written.get_info(layer).datatype, shape.text.string,
              shape.text.x, shape.text.y)
             for layer in written.layer_indexes() for shape in written.top_cell().shapes(layer).each()
             if shape.is_text()}
    assert texts == {(8, 25, "ring", 100, 200), (10, 25, "q0", 300, 400)}


@pytest.mark.parametrize("case, message", [
    ("ring_nodes_off_layout.nodes", r"point of q0 at \(5000, 400\) is on no Metal2"),
    ("ring_nodes_off_metal.nodes", r"point of q0 at \(300, 400\) is on no Metal3"),
    ("ring_nodes_twice.nodes", "ring is named twice"),
    ("ring_nodes_unknown_net.nodes", "clock is not a probed net"),
    ("ring_nodes_latin1.nodes", r"holds a byte that is not UTF-8 \(line 2, byte \d+\)"),
    ("ring_nodes_empty.nodes", "gives no point on ring"),
])
def test_a_bad_nodes_file_writes_no_layout(tmp_path, capsys, case, message):
    target = tmp_path / "out.gds"
    argv = ["label", "elv_ring_inv", str(small_layout(tmp_path)), str(CASES / case), str(target)]
    assert ring.main(argv) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"elvane: {CASES / case}") and error.count("\n") == 1
    assert re.search(message, error)
    assert list(tmp_path.iterdir()) == [tmp_path / "in.gds"]


def test_a_point_on_the_edge_of_its_metal_is_taken(tmp_path):
    ring.label("elv_ring_inv", small_layout(tmp_path), nodes_file(tmp_path, "ring Metal1 0 0\nq0 Metal2 999 999\n"),
               tmp_path / "out.gds")
    with pytest.raises(ring.RingError, match="on no Metal2"):
        ring.label("elv_ring_inv", small_layout(tmp_path), nodes_file(tmp_path, "ring Metal1 0 0\nq0 Metal2 1000 1001\n"),
                   tmp_path / "out.gds")


def test_a_layout_of_another_ring_is_refused(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("elv_ring_kit_inv")
    source = tmp_path / "in.gds"
    layout.write(str(source))
    with pytest.raises(ring.RingError, match="not elv_ring_inv alone"):
        ring.label("elv_ring_inv", source, nodes_file(tmp_path, "ring Metal1 1 2\nq0 Metal1 3 4\n"),
                   tmp_path / "out.gds")


# PAGE
import page  # noqa: E402

def test_a_run_log_gives_every_figure():
    found = page.printed((CASES / "ring_run.out").read_text(), "log")
    assert found["ring_supply_ua"] == 151.64 and found["freq_mhz"] == 734.05
    assert "ring_start" not in found and "disabled_low" not in found


@pytest.mark.parametrize("case, message", [
    ("ring_run_cut.out", "no first_stage_ratio, output_toggles, ring_supply_ua was printed"),
    ("ring_run_nan.out", "freq_mhz is printed as 'nan'"),
    ("ring_run_overflow.out", "supply_ua is printed as '2.07e999'"),
    ("ring_run_garbled.out", "first_stage_ratio is printed as '2.00o3'"),
    ("ring_run_twice.out", "swing_frac is printed twice"),
])
def test_a_garbled_run_log_is_refused(case, message):
    with pytest.raises(page.PageError, match=f"^log: {message}"):
        page.printed((CASES / case).read_text(), "log")


def test_an_empty_run_log_is_refused():
    with pytest.raises(page.PageError, match="^log: no freq_mhz"):
        page.printed("", "log")


def test_stage_delay_counts_the_enable_gate():
    entry = ring.RINGS["elv_ring_inv"]
    assert page.stage_delay_ps(entry, 1000) == pytest.approx(1e6 / (2 * 23 * 1000))
    with pytest.raises(page.PageError):
        page.stage_delay_ps(entry, 0)


def test_energy_is_current_times_supply_over_frequency_and_stages():
    entry = ring.RINGS["elv_ring_ebufn"]
    assert page.energy_fj(entry, 1.2, 100, 500) == pytest.approx(1.2 * 100e-6 / 500e6 / 9 * 1e15)
    with pytest.raises(page.PageError):
        page.energy_fj(entry, 1.2, 100, -1)


def test_a_ratio_is_ours_over_the_kit_in_either_order():
    assert page.ratio(600, 750, "x") == pytest.approx(0.8)
    assert page.ratio(750, 600, "x") == pytest.approx(1.25)
    with pytest.raises(page.PageError):
        page.ratio(600, 0, "x")


NETLIST = """.subckt r ring s1 VDD VSS
X0 s1__a_1 ring VSS VSS sg13_lv_nmos ad=0.25p pd=2u as=0.25p ps=2u w=0.74u l=0.13u
X1 VDD ring s1 VDD sg13_lv_pmos ad=0.35p pd=3u as=0.35p ps=3u w=1u l=0.13u
C0 s1__a_1 VSS 1f
C1 s1 ring 0.5f
C2 ring VDD 2e-15
.ends r
"""


def test_node_capacitance_takes_wires_couplings_junctions_and_gates():
    found = page.node_capacitance(NETLIST, ["s1", "ring"])
    nmos, pmos = page.JUNCTION["sg13_lv_nmos"], page.JUNCTION["sg13_lv_pmos"]
    junctions = 0.25e-12 * nmos[0] + 2e-6 * nmos[1] + 0.35e-12 * pmos[0] + 3e-6 * pmos[1]
    gates = 0.74e-6 * 0.13e-6 * page.OXIDE["sg13_lv_nmos"] + 1e-6 * 0.13e-6 * page.OXIDE["sg13_lv_pmos"]
    assert found["s1"] == pytest.approx(1.5e-15 + junctions)
    assert found["ring"] == pytest.approx(2.5e-15 + gates)
    assert page.switched_fj(NETLIST, ["s1", "ring"], 1.2) == pytest.approx((found["s1"] + found["ring"]) * 1.44e15)


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("ad=0.25p ", ""), "gives no ad"),
    (NETLIST.replace("w=1u ", ""), "gives no w"),
    (NETLIST.replace("1f", "one"), "no value"),
    ("X0 a b c d sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n", "no capacitor"),
])
def test_a_garbled_netlist_is_refused(netlist, message):
    with pytest.raises(page.PageError, match=message):
        page.node_capacitance(netlist, ["s1", "ring"])


@pytest.mark.parametrize("text", ["0 1.2\n1e-10 x\n", "0 1.2\n1e-10 nan\n", "0 1.2\ninf 1.2\n"])
def test_a_garbled_waveform_is_refused(tmp_path, text):
    path = tmp_path / "ring.txt"
    path.write_text(text)
    with pytest.raises(page.PageError, match=r"ring.txt:2: expected a time and a voltage"):
        page.read_wave(path)


def signed_off_run(tmp_path, log):
    """A sign-off folder of the rings that passed, with the given run log for every testbench."""
    folder = tmp_path / "rings"
    folder.mkdir()
    report = {"verdict": "PASS", "checks": {"spec": {"status": "pass"}}, "inputs": {
        f"benches/{ring.bench_name(entry)}": hashlib.sha256(
            (ROOT / "benches" / ring.bench_name(entry)).read_bytes()).hexdigest() for entry in ring.RINGS.values()}}
    (folder / "report.json").write_text(json.dumps(report))
    for entry in ring.RINGS.values():
        for corner in page.CORNERS:
            run = folder / "spec" / ring.bench_name(entry).removesuffix(".sp") / corner
            run.mkdir(parents=True)
            shutil.copy(log, run / "run.log")
    return folder


def test_a_run_gives_every_ring_at_every_corner(tmp_path):
    report, found = page.runs(signed_off_run(tmp_path, CASES / "ring_run.out"), ROOT / "benches")
    assert report["verdict"] == "PASS"
    assert set(found) == {(name, corner) for name in ring.RINGS for corner in page.CORNERS}


def test_a_run_log_that_is_not_utf8_is_refused(tmp_path):
    folder = signed_off_run(tmp_path, CASES / "ring_run_latin1.out")
    with pytest.raises(page.PageError, match=r"spec/ring_inv/tt/run.log holds a byte that is not UTF-8 \(line 1, byte \d+\)"):
        page.runs(folder, ROOT / "benches")


@pytest.mark.parametrize("case, message", [
    (None, "report.json is missing; run make signoff-rings"),
    ("ring_report_garbled.json", "report.json is not valid JSON"),
    ("ring_report_no_inputs.json", "report.json has no inputs"),
    ("ring_report_checks_list.json", "report.json: checks is list, not dict"),
    ("ring_report_spec_list.json", "report.json: the spec check did not pass"),
])
def test_a_bad_report_is_refused(tmp_path, capsys, case, message):
    folder = tmp_path / "build" / "signoff" / "rings"
    folder.mkdir(parents=True)
    if case:
        shutil.copy(CASES / case, folder / "report.json")
    output = tmp_path / "rings.md"
    assert page.main(["--run", str(tmp_path), "--output", str(output)]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"elvane: {folder / 'report.json'}") and error.count("\n") == 1
    assert message in error
    assert not output.exists()


def test_the_supplies_come_from_the_limits(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "ring_limits.toml", tmp_path / "signoff" / "rings.limits.toml")
    assert page.supplies(tmp_path) == {"tt": 1.2, "ss": 1.08}


@pytest.mark.parametrize("case, message", [
    (None, "is missing"),
    ("ring_limits_garbled.toml", "is not valid TOML"),
    ("ring_limits_no_vdd.toml", "a corner has no name and supply"),
    ("ring_limits_text_vdd.toml", "a corner has no name and supply"),
    ("ring_limits_zero_vdd.toml", "a corner has no name and supply"),
    ("ring_limits_no_ss.toml", "gives no supply at ss"),
    ("ring_limits_latin1.toml", " holds a byte that is not UTF-8 (line 1, byte 16)"),
])
def test_bad_limits_are_refused(tmp_path, case, message):
    (tmp_path / "signoff").mkdir()
    limits = tmp_path / "signoff" / "rings.limits.toml"
    if case:
        shutil.copy(CASES / case, limits)
    with pytest.raises(page.PageError, match=f"^{re.escape(str(limits))}.*{re.escape(message)}"):
        page.supplies(tmp_path)


def test_bad_page_arguments_end_in_one_line(capsys):
    with pytest.raises(SystemExit) as exit:
        page.main(["--run"])
    assert exit.value.code == 2
    error = capsys.readouterr().err
    assert error.startswith("elvane: ") and error.count("\n") == 1


def test_a_run_without_its_logs_is_refused(tmp_path):
    folder = tmp_path / "rings"
    folder.mkdir()
    report = {"verdict": "PASS", "checks": {"spec": {"status": "pass"}}, "inputs": {}}
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(page.PageError, match="report.json was made with another benches/ring_inv.sp"):
        page.runs(folder, ROOT / "benches")
    report["inputs"] = {f"benches/{ring.bench_name(entry)}": hashlib.sha256(
        (ROOT / "benches" / ring.bench_name(entry)).read_bytes()).hexdigest() for entry in ring.RINGS.values()}
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(page.PageError, match="ran no testbench of elv_ring_inv at tt"):
        page.runs(folder, ROOT / "benches")
    report["checks"]["spec"]["status"] = "fail"
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(page.PageError, match="spec check did not pass"):
        page.runs(folder, ROOT / "benches")
