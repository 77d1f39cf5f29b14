import json
import os
import re
import shutil
import subprocess
import sys
import time
from contextlib import chdir

import pytest

from elvane.__main__ import main
from elvane import files

from .conftest import CASES, ROOT

NOT_UTF8 = r"holds a byte that is not UTF-8 \(line \d+, byte \d+\)"

INVERTER = '[elv_inv_1]\nneighbour = "sg13g2_inv_1"\nfunction = { Y = "!A" }\n'
BAD_CELL = '[elv_bad_1]\nneighbour = "sg13g2_inv_1"\nfunction = { Y = "!A" }\n'


@pytest.fixture
def project(tmp_path):
    """A copy of the cells, the committed views and the pages, for a test to spoil."""
    for folder in ("cells", "lef", "doc"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def put(root, relative, text):
    path = root / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def files_of(root):
    return {path.relative_to(root): path.read_bytes() for path in sorted(root.rglob("*")) if path.is_file()}


def refused(capsys, root, *arguments):
    """elvane run in root: it must fail with one line on stderr and leave every file as it was."""
    before = files_of(root)
    with chdir(root):
        try:
            status = main(list(arguments))
        except SystemExit as exit:
            status = exit.code
    errors = capsys.readouterr().err.splitlines()
    assert status not in (0, None)
    assert len(errors) == 1 and errors[0].startswith("elvane: "), errors
    assert files_of(root) == before
    return errors[0]


def limited(command, cwd, kilobytes=4):
    """A shell command under a file-size limit, as a full disk would cut a file short."""
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run(["bash", "-c", f"ulimit -f {kilobytes}; {command}"], cwd=cwd, env=environment,
                          capture_output=True, text=True)


# FILE-SIZE LIMIT
def make_project(root):
    """The Makefile, the cells and the package, with the virtual environment taken as made."""
    shutil.copy(ROOT / "Makefile", root)
    shutil.copytree(ROOT / "cells", root / "cells")
    shutil.copytree(ROOT / "elvane", root / "elvane", ignore=shutil.ignore_patterns("__pycache__"))
    put(root, ".venv/installed", "")


def make(root, *arguments):
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run(["make", f"PYTHON={sys.executable}", *arguments], cwd=root, env=environment,
                          capture_output=True, text=True)


def test_gds_cut_short_by_the_file_size_limit_is_no_target(tmp_path):
    solution = ROOT / "build" / "solution" / "elv_inv_1.json"
    assert solution.is_file(), "make cells first"
    make_project(tmp_path)
    put(tmp_path, "build/solution/elv_inv_1.json", solution.read_text())
    result = limited(f"make PYTHON={sys.executable} build/gds/elv_inv_1.gds", tmp_path)
    assert result.returncode != 0
    assert "elvane: cannot write build/gds/elv_inv_1.gds" in result.stderr
    assert list((tmp_path / "build" / "gds").iterdir()) == []
    assert subprocess.run(["make", "-q", "build/gds/elv_inv_1.gds"], cwd=tmp_path).returncode != 0


def test_chain_cut_short_by_the_file_size_limit_is_no_target(tmp_path):
    make_project(tmp_path)
    put(tmp_path, "block/chain.py", (ROOT / "block" / "chain.py").read_text())
    result = limited(f"make PYTHON={sys.executable} build/chain.v", tmp_path)
    assert result.returncode != 0
    assert "elvane: cannot write build/chain.v: File too large" in result.stderr.splitlines()
    assert [path.name for path in (tmp_path / "build").iterdir()] == ["cells.mk"]
    assert subprocess.run(["make", "-q", "build/chain.v"], cwd=tmp_path).returncode != 0


def test_make_deletes_the_target_of_a_failed_rule():
    assert re.search(r"^\.DELETE_ON_ERROR:$", (ROOT / "Makefile").read_text(), re.M)


@pytest.mark.parametrize("view", ["text", "gds"])
def test_a_write_cut_short_keeps_the_old_file(tmp_path, view):
    target = tmp_path / f"old.{view}"
    target.write_text("old")
    script = {"text": f"from elvane import files; files.write_text({str(target)!r}, 'x' * 10000)",
              "gds": ("import klayout.db as db; from elvane import files\n"
                      "layout = db.Layout(); top = layout.create_cell('T'); layer = layout.layer(1, 0)\n"
                      "for i in range(500): top.shapes(layer).insert(db.Box(10 * i, 0, 10 * i + 5, 5))\n"
                      f"files.write_gds(layout, {str(target)!r}, db.SaveLayoutOptions())")}[view]
    result = limited(f"{sys.executable} -c \"{script}\"", ROOT)
    assert result.returncode != 0
    assert f"WriteError: cannot write {target}" in result.stderr
    assert [path.name for path in tmp_path.iterdir()] == [target.name]
    assert target.read_text() == "old"


def test_a_file_under_a_file_is_one_error(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("a file, not a folder")
    with pytest.raises(files.WriteError, match=f"^cannot write {blocker}/cells.md: Not a directory$"):
        files.write_text(blocker / "cells.md", "page")
    assert [path.name for path in tmp_path.iterdir()] == ["blocker"]


class ReadFault(Exception):
    pass


def test_text_reader_names_the_line_and_byte_of_a_bad_byte(tmp_path):
    path = tmp_path / "run.out"
    path.write_bytes(b"ok\nnot \xff\n")
    with pytest.raises(ReadFault, match=rf"^{re.escape(str(path))} holds a byte that is not UTF-8 \(line 2, byte 7\); rerun$"):
        files.read_text(path, ReadFault, "rerun")
    path.write_bytes(b"ok\nnot ascii \xc3\xa9\n")
    assert files.read_text(path, ReadFault) == "ok\nnot ascii \u00e9\n"


def test_text_reader_refuses_a_missing_file_and_a_folder(tmp_path):
    with pytest.raises(ReadFault, match=rf"^{re.escape(str(tmp_path))}/none is missing$"):
        files.read_text(tmp_path / "none", ReadFault)
    with pytest.raises(ReadFault, match=rf"^cannot read {re.escape(str(tmp_path))}: Is a directory; rerun$"):
        files.read_text(tmp_path, ReadFault, "rerun")


def test_json_reader_refuses_nan_and_a_list(tmp_path):
    path = tmp_path / "result.json"
    for text, message in (('{"a": NaN}', "holds NaN, which is no finite number"), ("[1]", "holds no JSON object"),
                          ('{"a": 1', "is not valid JSON")):
        path.write_text(text)
        with pytest.raises(ReadFault, match=f"result.json {message}; rerun$"):
            files.read_json(path, ReadFault, "rerun")
    path.write_text('{"a": 1}')
    with pytest.raises(ReadFault, match="result.json has no b; rerun$"):
        files.read_json(path, ReadFault, "rerun", keys=("a", "b"))
    assert files.read_json(path, ReadFault, "rerun", keys=("a",)) == {"a": 1}


# CELL LIST
def test_make_builds_every_cell_of_the_table(tmp_path):
    make_project(tmp_path)
    result = make(tmp_path, "-n", "cells")
    assert result.returncode == 0, result.stderr
    solved = re.findall(r"-m elvane solve (\S+)", result.stdout)
    assert solved == ["elv_inv_1", "elv_einvn_1", "elv_ebufn_1", "elv_mux2_1", "elv_muxi2_1"]
    assert (tmp_path / "build" / "cells.mk").read_text() == f"CELLS := {' '.join(solved)}\n"


@pytest.mark.parametrize("spoil, message", [
    (lambda root: (root / "cells" / "elv_mux2_1.spice").unlink(),
     "elvane: cells/cells.toml: elv_mux2_1 has no schematic cells/elv_mux2_1.spice"),
    (lambda root: put(root, "cells/cells.toml", (root / "cells" / "cells.toml").read_text() + BAD_CELL.replace("elv_bad_1", "elv-bad-1")),
     "elvane: cells/cells.toml: 'elv-bad-1' is no slice name (elv_ and then lower-case letters, digits and underscores)"),
])
def test_make_refuses_a_cell_that_it_cannot_build(tmp_path, spoil, message):
    make_project(tmp_path)
    assert make(tmp_path, "build/cells.mk").returncode == 0
    time.sleep(0.01)
    spoil(tmp_path)
    result = make(tmp_path, "-n", "cells")
    assert result.returncode != 0
    assert message in result.stderr.splitlines()
    assert "elvane solve" not in result.stdout


@pytest.mark.parametrize("goal", ["clean", "venv"])
def test_clean_and_venv_need_no_cell_list(tmp_path, goal):
    make_project(tmp_path)
    shutil.copy(ROOT / "pyproject.toml", tmp_path)
    (tmp_path / ".venv" / "installed").unlink()
    (tmp_path / "cells" / "cells.toml").unlink()
    result = make(tmp_path, "-n", goal)
    assert result.returncode == 0, result.stderr
    assert "cell-list" not in result.stdout and not (tmp_path / "build").exists()


# KLAYOUT WRITES AND READS
UNWRITABLE = "(Permission denied|Read-only file system)"        # /sys, for root as for anyone


def test_gds_in_a_folder_that_cannot_be_written_is_one_line(project, capsys):
    put(project, "build/solution/elv_inv_1.json", built_solution_text())
    (project / "build" / "gds").symlink_to("/sys", target_is_directory=True)
    message = refused(capsys, project, "draw", "elv_inv_1")
    assert re.fullmatch(f"elvane: cannot write build/gds/elv_inv_1.gds: {UNWRITABLE}", message), message
    assert list((project / "build" / "lef").iterdir()) == list((project / "build" / "report").iterdir()) == []


def test_lef_that_fails_leaves_no_new_gds(project, rules):
    from elvane import build, lef
    put(project, "build/gds/elv_inv_1.gds", "old")
    put(project, "build/lef/elv_inv_1.lef", "old")
    cell = build.draw("elv_inv_1", built_solution(), ROOT, rules)
    for shape in cell.shapes:
        if shape.layer == "GatPoly.drawing" and shape.net == "A":
            shape.net = "B"
    before = files_of(project)
    with pytest.raises(lef.AntennaError, match="elv_inv_1: input A reaches no drawn gate"):
        build.write_views("elv_inv_1", cell, built_solution(), rules, root=ROOT, out=project / "build")
    assert files_of(project) == before


def test_picture_in_a_folder_that_cannot_be_written_is_one_line(project, capsys):
    (project / "build" / "gds").mkdir(parents=True)
    shutil.copy(ROOT / "build" / "gds" / "elv_inv_1.gds", project / "build" / "gds")
    (project / "build" / "png").symlink_to("/sys", target_is_directory=True)
    message = refused(capsys, project, "pictures", "elv_inv_1")
    assert re.fullmatch(f"elvane: cannot write build/png/elv_inv_1.png: {UNWRITABLE}", message), message


def test_picture_of_a_garbled_gds_is_one_line(project, capsys):
    (project / "build" / "gds").mkdir(parents=True)
    shutil.copy(CASES / "garbled.gds", project / "build" / "gds" / "elv_inv_1.gds")
    message = refused(capsys, project, "pictures", "elv_inv_1")
    assert re.fullmatch(r"elvane: build/gds/elv_inv_1.gds cannot be read: .*; run make cells", message), message


# ENCODING
@pytest.mark.parametrize("kit_file", ["TECH_LEF", "CELL_LEF"])
def test_kit_lef_that_is_not_utf8_is_one_line(project, capsys, monkeypatch, kit_file):
    from elvane import rules as kit_rules
    kit = project / "pdk" / kit_rules.KIT
    for name in ("RULE_FILE", "LAYER_MAP", "TECH_LEF", "CELL_LEF"):
        relative = getattr(kit_rules, name)
        (kit / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit_rules.kit_root() / relative, kit / relative)
    spoilt = kit / getattr(kit_rules, kit_file)
    spoilt.write_bytes(spoilt.read_bytes() + (CASES / "latin1_comment.lef").read_bytes())
    monkeypatch.setenv("PDK_ROOT", str(project / "pdk"))
    assert re.fullmatch(rf"elvane: {re.escape(str(spoilt))} {NOT_UTF8}", refused(capsys, project, "solve", "elv_inv_1"))


def test_cell_lef_that_is_not_utf8_is_one_line_of_the_access_table(tmp_path, capsys):
    from elvane import access
    lef = tmp_path / "elv_inv_1.lef"
    lef.write_bytes((ROOT / "lef" / "elv_inv_1.lef").read_bytes() + (CASES / "latin1_comment.lef").read_bytes())
    assert access.main([str(lef)]) == 1
    expected = rf"elvane.access: {re.escape(str(lef))} {NOT_UTF8}"
    assert re.fullmatch(expected, "\n".join(capsys.readouterr().err.splitlines()))
    assert access.main([str(ROOT / "lef" / "elv_inv_1.lef"), "--tracks", str(lef)]) == 1
    assert re.fullmatch(expected, "\n".join(capsys.readouterr().err.splitlines()))


def test_schematic_that_is_not_utf8_is_one_line(project, capsys):
    path = project / "cells" / "elv_inv_1.spice"
    path.write_bytes((CASES / "latin1_comment.lef").read_bytes().replace(b"#", b"*") + path.read_bytes())
    assert re.fullmatch(rf"elvane: cells/elv_inv_1.spice {NOT_UTF8}", refused(capsys, project, "solve", "elv_inv_1"))


# BLOCK NETLIST
def chain(cwd, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "block" / "chain.py"), *arguments], cwd=cwd,
                          capture_output=True, text=True)


def test_chain_help_writes_no_file(tmp_path):
    result = chain(tmp_path, "--help")
    assert result.returncode == 0 and result.stdout.startswith("usage: block/chain.py")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("arguments, status, message", [
    ((), 2, r"the following arguments are required: output"),
    (("one.v", "two.v"), 2, r"unrecognized arguments: two.v"),
    (("missing/chain.v",), 1, r"cannot write missing/chain.v: No such file or directory"),
    (("/sys/chain.v",), 1, r"cannot write /sys/chain.v: "),
])
def test_chain_refuses_a_bad_output(tmp_path, arguments, status, message):
    result = chain(tmp_path, *arguments)
    assert result.returncode == status
    assert len(result.stderr.splitlines()) == 1 and re.match(rf"elvane: .*{message}", result.stderr)
    assert list(tmp_path.iterdir()) == []


# SCHEMATICS
@pytest.mark.parametrize("case, message", [
    ("drain_is_source", r"cells/elv_bad_1.spice:4: XMP has its drain and source both on Y"),
    ("body_only_port", r"cells/elv_bad_1.spice: port VDD of elv_bad_1 is used by no device"),
    ("short_gate", r"cells/elv_bad_1.spice:3: XMN has l=125 nm, under the kit's least gate length"),
    ("narrow_finger", r"cells/elv_bad_1.spice:4: XMP has fingers of 145 nm, under the kit's least width"),
    ("dangling_net", r"cells/elv_bad_1.spice:5: the source of XMN1 is on N1, which no other terminal"),
    ("port_twice", r"cells/elv_bad_1.spice:1: port A of elv_bad_1 is named twice"),
    ("uncontacted_finger", r"elv_bad_1: XMN has fingers of 150 nm, narrower than the 300 nm that hold a contact row in the NMOS row"),
])
def test_schematic_fault_is_refused_before_solving(project, capsys, case, message):
    put(project, "cells/cells.toml", BAD_CELL)
    put(project, "cells/elv_bad_1.spice", (CASES / f"{case}.spice").read_text())
    assert re.search(message, refused(capsys, project, "solve", "elv_bad_1"))


def test_schematic_that_is_not_text_is_refused(project, capsys):
    (project / "cells" / "elv_inv_1.spice").write_bytes(b"\xff\xfe.subckt")
    assert refused(capsys, project, "solve", "elv_inv_1") == ("elvane: cells/elv_inv_1.spice holds a byte that is not UTF-8 "
                                                              "(line 1, byte 0)")


# CELL TABLE
@pytest.mark.parametrize("text, message", [
    ('[elv_inv_1]\nneighbour = "sg13g2_inv_1"\nfunction = { Y = "!A" \n', r"cells/cells.toml: .*\(at line 3"),
    ('[elv_inv_1]\nneighbour = "sg13g2_inv_1"\n', r"cells/cells.toml: elv_inv_1 has no function table"),
    ('[elv_inv_1]\nneighbour = "sg13g2_inv_1"\nfunction = { Y = 1 }\n', r"gives the function of Y as 1, which is no text"),
    (INVERTER + 'three_state = { Z = "TE_B" }\n', r"gives a three_state for Z, which has no function"),
    ('elv_inv_1 = 3\n', r"cells/cells.toml: elv_inv_1 is not a table"),
    ('', r"cells/cells.toml names no cell"),
    (INVERTER + 'drive = 2\n', r"cells/cells.toml: elv_inv_1 has the unknown key drive"),
    (INVERTER.replace("elv_inv_1", "inv_1"), r"cells/cells.toml: 'inv_1' is no slice name"),
    (INVERTER.replace("elv_inv_1", "elv_Inv_1"), r"cells/cells.toml: 'elv_Inv_1' is no slice name"),
    (INVERTER + BAD_CELL, r"cells/cells.toml: elv_bad_1 has no schematic cells/elv_bad_1.spice"),
])
@pytest.mark.parametrize("command", ["solve", "liberty", "budget"])
def test_cell_table_fault_is_refused(project, capsys, text, message, command):
    put(project, "cells/cells.toml", text)
    assert re.search(message, refused(capsys, project, command))


@pytest.mark.parametrize("command", ["liberty", "characterise", "solve"])
def test_misspelt_cell_key_is_refused(project, capsys, command):
    put(project, "cells/cells.toml", (CASES / "misspelt_key.toml").read_text())
    put(project, "build/verilog/elv_einvn_1.v", "old")
    message = refused(capsys, project, command)
    assert message == "elvane: cells/cells.toml: elv_einvn_1 has the unknown key three_sate (known: neighbour, function, three_state, footprint, max_load)"


def test_missing_cell_table_is_refused(project, capsys):
    (project / "cells" / "cells.toml").unlink()
    assert refused(capsys, project, "report") == "elvane: cells/cells.toml is missing"


# FUNCTIONS
@pytest.mark.parametrize("entry, message", [
    ('function = { Y = "!(A" }', r"cells/cells.toml, elv_inv_1: cannot read the function of Y, '!\(A'"),
    ('function = { Y = "!B" }', r"the function of Y names B, which is no input of cells/elv_inv_1.spice"),
    ('function = { Y = "!Y" }', r"the function of Y names Y, which is no input"),
    ('function = { Q = "!A" }', r"Q is no output of cells/elv_inv_1.spice"),
    ('function = { Y = "!A", Q = "A" }', r"Q is no output of cells/elv_inv_1.spice"),
    ('function = { Y = "!A" }\nthree_state = { Y = "EN" }', r"the three_state of Y names EN"),
    ('function = { Y = "!A" }\nthree_state = { Y = "A &" }', r"cannot read the three_state of Y, 'A &'"),
])
@pytest.mark.parametrize("command", ["liberty", "characterise"])
def test_function_fault_is_refused_before_anything_runs(project, capsys, entry, message, command):
    put(project, "cells/cells.toml", f'[elv_inv_1]\nneighbour = "sg13g2_inv_1"\n{entry}\n')
    put(project, "build/lib/elvane_typ_1p20V_25C.lib", "old")
    put(project, "build/verilog/elv_inv_1.v", "old")
    assert re.search(message, refused(capsys, project, command))


def test_output_without_a_function_is_refused(project, capsys):
    put(project, "cells/cells.toml", INVERTER)
    put(project, "cells/elv_inv_1.spice", (CASES / "two_outputs.spice").read_text())
    assert "output Z of cells/elv_inv_1.spice has no function" in refused(capsys, project, "liberty")


# CHARACTERISATION
@pytest.mark.parametrize("arguments, message", [
    (("--corners", "xx"), r"no corner 'xx'; the corners are tt, ss, ff"),
    (("--corners", "tt,xx"), r"no corner 'xx'"),
    (("--corners", ""), r"no corner ''"),
    (("elv_nosuch_1",), r"elv_nosuch_1 is not in cells/cells.toml"),
    (("-j", "0"), r"argument -j/--jobs: '0' is no count of runs"),
])
def test_characterise_refuses_before_anything_runs(project, capsys, arguments, message):
    assert re.search(message, refused(capsys, project, "characterise", *arguments))


@pytest.mark.parametrize("command", ["characterise", "liberty"])
def test_missing_kit_is_refused(project, capsys, monkeypatch, command):
    monkeypatch.setenv("PDK_ROOT", str(project / "nokit"))
    assert re.search(r"kit ihp-sg13g2 is not under .*nokit$", refused(capsys, project, command))
    monkeypatch.delenv("PDK_ROOT")
    assert refused(capsys, project, command) == "elvane: PDK_ROOT is not set"


@pytest.mark.parametrize("text, message", [
    ('{"cell": "elv_inv_1", "index_1": [0.0', r"build/char/tt/elv_inv_1.json is not valid JSON"),
    ('{"cell": "elv_inv_1", "index_1": [], "index_2": []}', r"build/char/tt/elv_inv_1.json has no timing"),
    ('[]', r"build/char/tt/elv_inv_1.json holds no JSON object"),
])
def test_broken_characterisation_result_is_refused(project, capsys, text, message):
    put(project, "build/char/tt/elv_inv_1.json", text)
    put(project, "build/lib/elvane_typ_1p20V_25C.lib", "old")
    assert re.search(message, refused(capsys, project, "liberty"))


# SOLUTIONS
@pytest.mark.parametrize("text, message", [
    ('{"placement": {"cell": "elv_inv_1", "col', r"build/solution/elv_inv_1.json is not valid JSON"),
    ('{"placement": {"cell": "elv_inv_1"}, "used": [], "wire_length": {}, "report": {}}',
     r"build/solution/elv_inv_1.json has no placement width"),
    ('{"used": [], "wire_length": {}, "report": {}}', r"build/solution/elv_inv_1.json has no placement"),
])
def test_broken_solution_is_refused_before_drawing(project, capsys, text, message):
    put(project, "build/solution/elv_inv_1.json", text)
    put(project, "build/gds/elv_inv_1.gds", "old")
    assert re.search(message, refused(capsys, project, "draw", "elv_inv_1"))


def built_solution_text(name="elv_inv_1"):
    path = ROOT / "build" / "solution" / f"{name}.json"
    assert path.is_file(), "make cells first"
    return path.read_text()


def built_solution(name="elv_inv_1"):
    return json.loads(built_solution_text(name))


def spoilt_solution(where, key, value):
    """The inverter's solution with the entry at where and key set to value."""
    solution = built_solution()
    entry = solution
    for step in where:
        entry = entry[step]
    entry[key] = value
    return solution


@pytest.mark.parametrize("where, key, message", [
    ((), "route", r"build/solution/elv_inv_1.json has the unknown key route; solve the slice"),
    (("placement",), "flip", r"build/solution/elv_inv_1.json has the unknown placement key flip; solve the slice"),
])
def test_solution_with_an_unknown_key_is_refused(project, capsys, where, key, message):
    put(project, "build/solution/elv_inv_1.json", json.dumps(spoilt_solution(where, key, [])))
    put(project, "build/gds/elv_inv_1.gds", "old")
    assert re.fullmatch(f"elvane: {message}", refused(capsys, project, "draw", "elv_inv_1"))


@pytest.mark.parametrize("where, key, value, message", [
    ((), "used", [1], "used elements are not [key, net] with a net of cells/elv_inv_1.spice"),
    (("used", 0), 1, "Q", "used elements are not [key, net] with a net of cells/elv_inv_1.spice"),
    ((), "wire_length", [], "wire lengths are not whole numbers of nm"),
    (("placement",), "cell", "elv_mux2_1", "placement is of 'elv_mux2_1'"),
    (("placement",), "width", "1440", "placement width and gate length are not whole numbers of nm"),
    (("placement",), "columns", [["XMN"]], "placement columns do not hold each finger of cells/elv_inv_1.spice once"),
    (("placement",), "xs", [720, 1200], "placement xs are not one whole number for each column"),
    (("placement", "flips"), "XMN", ["VDD", "Y"], "placement flips do not give each finger its source and drain"),
    (("placement",), "gaps", [["n", 0]], "placement gaps are not [row, column, kind, contacted]"),
    (("placement",), "spread", [1], "placement spread is not a list of flags"),
])
def test_solution_that_does_not_fit_the_schematic_is_refused(project, capsys, where, key, value, message):
    put(project, "build/solution/elv_inv_1.json", json.dumps(spoilt_solution(where, key, value)))
    put(project, "build/gds/elv_inv_1.gds", "old")
    assert refused(capsys, project, "draw", "elv_inv_1") == f"elvane: elv_inv_1: the solution's {message}; solve the slice again"


@pytest.mark.parametrize("case, message", [
    ("open_net", "elv_inv_1: net Y is drawn open, the NMOS diffusion at x = 975 nm and the PMOS diffusion at x = 975 nm "
                 "do not connect; solve the slice again"),
    ("shorted_nets", "elv_inv_1: nets A and Y are drawn shorted, the gate of XMN and the NMOS diffusion at x = 975 nm "
                     "connect; solve the slice again"),
])
def test_solution_drawn_open_or_shorted_is_refused(project, capsys, case, message):
    put(project, "build/solution/elv_inv_1.json", (CASES / f"{case}.json").read_text())
    put(project, "build/gds/elv_inv_1.gds", "old")
    assert refused(capsys, project, "draw", "elv_inv_1") == f"elvane: {message}"


# PAGES AND PICTURES
def test_study_refuses_a_truncated_report_and_kit_run(project, capsys):
    put(project, "build/signoff/slices/report.json", '{"checks": {"spec": ')
    message = refused(capsys, project, "study", "--output", "doc/quantizer.md")
    assert message == "elvane: build/signoff/slices/report.json is not valid JSON; run make signoff"
    put(project, "build/signoff/slices/report.json", '{"checks": {"spec": {"items": []}}}')
    put(project, "build/quantizer/kit.json", '{"inv/tt": {"cell": "sg13g2_inv_1", ')
    message = refused(capsys, project, "study", "--output", "doc/quantizer.md")
    assert message.startswith("elvane: build/quantizer/kit.json is not valid JSON")



def test_compare_refuses_a_missing_or_truncated_kit_run(project, capsys):
    for corner in ("tt", "ss", "ff"):
        put(project, f"build/char/{corner}/elv_inv_1.json", (ROOT / "build" / "char" / corner / "elv_inv_1.json").read_text())
    put(project, "cells/cells.toml", INVERTER)
    message = refused(capsys, project, "compare", "--output", "doc/kit_comparison.md")
    assert message.startswith("elvane: kit sg13g2_inv_1 at tt: build/compare/char/tt/sg13g2_inv_1.json is missing")
    put(project, "build/compare/char/tt/sg13g2_inv_1.json", '{"index_1": [0.0186, ')
    message = refused(capsys, project, "compare", "--output", "doc/kit_comparison.md")
    assert message == ("elvane: kit sg13g2_inv_1 at tt: build/compare/char/tt/sg13g2_inv_1.json is not valid JSON; "
                       "run make compare")


def test_study_refuses_a_spec_item_without_a_name(project, capsys):
    put(project, "build/signoff/slices/report.json", '{"checks": {"spec": {"items": [{"verdict": "pass"}]}}}')
    message = refused(capsys, project, "study", "--output", "doc/quantizer.md")
    assert message == "elvane: build/signoff/slices/report.json: checks.spec.items[0]: has no name; run make signoff"


def test_antenna_fault_is_one_line(project, capsys, monkeypatch):
    from elvane import build, lef

    def no_gate(*arguments, **keywords):
        raise lef.AntennaError("elv_inv_1: input A reaches no drawn gate")

    monkeypatch.setattr(build, "write_views", no_gate)
    put(project, "build/solution/elv_inv_1.json", (ROOT / "build/solution/elv_inv_1.json").read_text())
    message = refused(capsys, project, "draw", "elv_inv_1")
    assert message == "elvane: elv_inv_1: input A reaches no drawn gate"


def test_cover_fault_is_one_line(project, capsys, monkeypatch):
    from elvane import lef

    def unproved(*arguments, **keywords):
        raise lef.CoverError("the cover of 12 rectangles of metal is FEASIBLE, not proved least")

    monkeypatch.setattr(lef, "obstruction_cover", unproved)
    put(project, "build/solution/elv_inv_1.json", built_solution_text())
    put(project, "build/gds/elv_inv_1.gds", "old")
    message = refused(capsys, project, "draw", "elv_inv_1")
    assert message == "elvane: elv_inv_1: Metal1: the cover of 12 rectangles of metal is FEASIBLE, not proved least"


@pytest.mark.parametrize("arguments", [("report", "--output", "doc/cells.md"), ("budget",)])
def test_pages_without_a_build_are_refused(project, capsys, arguments):
    message = refused(capsys, project, *arguments)
    assert message == "elvane: build/report/elv_inv_1.json is missing; run make cells"


def test_benches_refuse_a_file_for_their_folder(project, capsys):
    put(project, "notes.txt", "keep")
    assert refused(capsys, project, "benches", "notes.txt") == "elvane: notes.txt is not a folder"


def test_pictures_without_a_gds_are_refused(project, capsys):
    message = refused(capsys, project, "pictures", "elv_inv_1")
    assert message == "elvane: build/gds/elv_inv_1.gds is missing; run make cells"


def test_unknown_cell_is_refused(project, capsys):
    assert refused(capsys, project, "draw", "elv_nosuch_1") == "elvane: elv_nosuch_1 is not in cells/cells.toml"
