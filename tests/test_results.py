import json
import re
import shutil
import sys

import pytest

from elvane import characterise as ch
from elvane import compare as cmp
from elvane import liberty, results
from elvane import quantizer as q
from elvane.__main__ import cpu_seconds

from .conftest import CASES, ROOT
from .test_inputs import limited, project, put, refused  # noqa: F401


def result(name="result_elv_inv_1.json"):
    return json.loads((CASES / name).read_text())


def first_arc(data):
    return data["timing"][0]


def spoil_type(data):
    data["pins"]["A"]["capacitance"] = "0.003"


def spoil_short_row(data):
    first_arc(data)["cell_rise"][2].pop()


def spoil_negative_delay(data):
    first_arc(data)["cell_fall"][0][0] = -0.001


def spoil_negative_transition(data):
    first_arc(data)["rise_transition"][6][6] = -0.001


def spoil_negative_time(data):
    data["cpu_seconds"] = -0.1


def spoil_unknown_key(data):
    data["cpu_second"] = 1.0


def spoil_unknown_arc_key(data):
    first_arc(data)["cell_rise_max"] = first_arc(data)["cell_rise"]


def spoil_kind(data):
    first_arc(data)["kind"] = "three_state"


def spoil_missing_rows(data):
    first_arc(data)["cell_rise"].pop()


# CHARACTERISER RESULTS
@pytest.mark.parametrize("spoil, message", [
    (spoil_type, r"pins.A.capacitance: is a string, not a number"),
    (spoil_short_row, r"timing\[0\].cell_rise\[2\]: has 6 values, not 7"),
    (spoil_missing_rows, r"timing\[0\].cell_rise: has 6 values, not 7"),
    (spoil_negative_delay, r"timing\[0\].cell_fall\[0\]\[0\]: is -0.001, below 0"),
    (spoil_negative_transition, r"timing\[0\].rise_transition\[6\]\[6\]: is -0.001, below 0"),
    (spoil_negative_time, r"cpu_seconds: is -0.1, below 0"),
    (spoil_unknown_key, r"has the unknown key 'cpu_second'"),
    (spoil_unknown_arc_key, r"timing\[0\]: has the unknown key 'cell_rise_max'"),
    (spoil_kind, r"timing\[0\].kind: is 'three_state', not one of"),
])
def test_a_spoiled_result_is_refused_by_both_readers(tmp_path, spoil, message):
    data = result()
    spoil(data)
    put(tmp_path, "tt/elv_inv_1.json", json.dumps(data))
    with pytest.raises(ch.CharacteriseError, match=rf"tt/elv_inv_1.json:? {message}.*; run make lib"):
        liberty.read_figures(tmp_path, "tt", "elv_inv_1")
    with pytest.raises(cmp.CompareError, match=rf"^slice elv_inv_1 at tt: .*{message}"):
        cmp.figures(tmp_path, "elv_inv_1", "tt", "slice")


@pytest.mark.parametrize("text", ["NaN", "Infinity", "-Infinity"])
def test_a_delay_that_is_no_finite_number_is_refused(tmp_path, text):
    spoiled = (CASES / "result_elv_inv_1.json").read_text().replace('"cpu_seconds": ', f'"cpu_seconds": {text}, "x": ', 1)
    put(tmp_path, "tt/elv_inv_1.json", spoiled)
    with pytest.raises(ch.CharacteriseError, match=rf"holds {text}, which is no finite number"):
        liberty.read_figures(tmp_path, "tt", "elv_inv_1")


def test_a_delay_too_large_for_a_float_is_refused(tmp_path):
    data = result()
    text = json.dumps(data).replace(json.dumps(first_arc(data)["cell_rise"][0][0]), "1e999", 1)
    put(tmp_path, "tt/elv_inv_1.json", text)
    with pytest.raises(ch.CharacteriseError, match=r"is inf, not a finite number"):
        liberty.read_figures(tmp_path, "tt", "elv_inv_1")


def test_a_delay_of_zero_is_read(tmp_path):
    data = result()
    first_arc(data)["cell_fall"][0][0] = 0
    put(tmp_path, "tt/elv_inv_1.json", json.dumps(data))
    assert liberty.read_figures(tmp_path, "tt", "elv_inv_1")["timing"][0]["cell_fall"][0][0] == 0


def test_an_enable_delay_below_zero_is_read(tmp_path):
    data = result("result_elv_einvn_1.json")
    enables = [arc for arc in data["timing"] if arc["kind"] == "three_state_enable"]
    assert min(value for arc in enables for row in arc["cell_rise"] for value in row) < 0
    put(tmp_path, "tt/elv_einvn_1.json", json.dumps(data))
    liberty.read_figures(tmp_path, "tt", "elv_einvn_1")


def test_a_disable_delay_below_zero_is_refused(tmp_path):
    data = result("result_elv_einvn_1.json")
    index = next(index for index, arc in enumerate(data["timing"]) if arc["kind"] == "three_state_disable")
    data["timing"][index]["cell_rise"][0][0] = -0.01
    put(tmp_path, "tt/elv_einvn_1.json", json.dumps(data))
    with pytest.raises(ch.CharacteriseError, match=rf"timing\[{index}\].cell_rise\[0\]\[0\]: is -0.01, below 0"):
        liberty.read_figures(tmp_path, "tt", "elv_einvn_1")


def test_the_results_of_this_checkout_are_read():
    for path in sorted((ROOT / "build" / "char").glob("*/*.json")):
        liberty.read_figures(ROOT / "build" / "char", path.parent.name, path.stem)


def test_cpu_time_is_summed_from_checked_results(tmp_path):
    data = result()
    put(tmp_path, "a.json", json.dumps({**data, "cpu_seconds": 2.5}))
    put(tmp_path, "b.json", json.dumps({**data, "cpu_seconds": 0}))
    assert cpu_seconds([tmp_path / "a.json", tmp_path / "b.json"], ch.CharacteriseError) == 2.5
    put(tmp_path, "b.json", json.dumps({**data, "cpu_seconds": -2.5}))
    with pytest.raises(cmp.CompareError, match=r"b.json: cpu_seconds: is -2.5, below 0"):
        cpu_seconds([tmp_path / "a.json", tmp_path / "b.json"], cmp.CompareError)


def test_liberty_refuses_a_nan_in_a_result(project, capsys):
    for corner in ("tt", "ss", "ff"):
        put(project, f"build/char/{corner}/elv_inv_1.json", (ROOT / "build" / "char" / corner / "elv_inv_1.json").read_text())
    put(project, "cells/cells.toml", '[elv_inv_1]\nneighbour = "sg13g2_inv_1"\nfunction = { Y = "!A" }\n')
    path = project / "build" / "char" / "ss" / "elv_inv_1.json"
    path.write_text(path.read_text().replace('"cell_leakage_power": ', '"cell_leakage_power": NaN, "x": ', 1))
    put(project, "build/lib/elvane_slow_1p08V_125C.lib", "old")
    message = refused(capsys, project, "liberty")
    assert message == ("elvane: build/char/ss/elv_inv_1.json holds NaN, which is no finite number; run make lib")


# ONE CELL'S VIEWS
def test_a_verilog_file_that_cannot_be_written_leaves_no_new_liberty(project, capsys):
    for corner in ("tt", "ss", "ff"):
        put(project, f"build/char/{corner}/elv_inv_1.json", (ROOT / "build" / "char" / corner / "elv_inv_1.json").read_text())
    put(project, "cells/cells.toml", '[elv_inv_1]\nneighbour = "sg13g2_inv_1"\nfunction = { Y = "!A" }\n')
    for name in ("elvane_typ_1p20V_25C", "elvane_slow_1p08V_125C", "elvane_fast_1p32V_m40C"):
        put(project, f"build/lib/{name}.lib", "old")
    put(project, "build/verilog", "a file where the folder should be")
    assert refused(capsys, project, "liberty") == "elvane: build/verilog is not a folder"


def test_all_views_are_written_together(tmp_path):
    from elvane import files
    files.write_texts({tmp_path / "lib" / "a.lib": "a", tmp_path / "verilog" / "a.v": "b"})
    assert (tmp_path / "lib" / "a.lib").read_text() == "a" and (tmp_path / "verilog" / "a.v").read_text() == "b"
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["a.lib", "a.v", "lib", "verilog"]


# KIT RUNS AND THE SIGN-OFF REPORT
@pytest.mark.parametrize("case, message", [
    ("kit_run_nan.json", r"kit_run_nan.json holds NaN, which is no finite number"),
    ("kit_run_unknown_key.json", r"kit_run_unknown_key.json: inv/tt: has the unknown key 'td_20mv_ps_old'"),
    ("kit_run_negative_time.json", r"kit_run_negative_time.json: inv/tt.td_20mv_ps: is -3.5, below 0"),
])
def test_a_spoiled_kit_run_is_refused(case, message):
    with pytest.raises(q.QuantizerError, match=message):
        results.read(CASES / case, q.kit_shape(), q.QuantizerError, "run python -m elvane quantizer")


def test_a_kit_run_of_an_unknown_bench_is_refused(tmp_path):
    put(tmp_path, "kit.json", json.dumps({"nand2/tt": {"cell": "sg13g2_nand2_1"}}))
    with pytest.raises(q.QuantizerError, match=r"kit.json has the unknown key 'nand2/tt'"):
        results.read(tmp_path / "kit.json", q.kit_shape(), q.QuantizerError, "run python -m elvane quantizer")


def test_study_refuses_a_nan_in_a_kit_run(project, capsys):
    put(project, "build/signoff/slices/report.json", '{"checks": {"spec": {"items": []}}}')
    put(project, "build/quantizer/kit.json", (CASES / "kit_run_nan.json").read_text())
    message = refused(capsys, project, "study", "--output", "doc/quantizer.md")
    assert message == ("elvane: build/quantizer/kit.json holds NaN, which is no finite number; "
                       "run python -m elvane quantizer")


def test_a_mistyped_spec_row_is_refused_and_other_keys_pass(tmp_path):
    with pytest.raises(q.QuantizerError, match=r"spec_report_mistyped.json: checks.spec.items\[0\].status: is a number, "
                                               r"not a string; run make signoff"):
        q.spec_rows(CASES / "spec_report_mistyped.json")
    report = json.loads((CASES / "spec_report_mistyped.json").read_text())
    report["checks"]["spec"]["items"][0]["status"] = "pass"
    put(tmp_path, "report.json", json.dumps(report))
    assert q.spec_rows(tmp_path / "report.json")["inv_vm_frac_tt"]["status"] == "pass"


def test_a_spec_section_that_is_no_object_is_refused(tmp_path):
    put(tmp_path, "report.json", json.dumps({"checks": {"spec": []}}))
    with pytest.raises(q.QuantizerError, match=r"report.json: checks.spec: is a list, not an object"):
        q.spec_rows(tmp_path / "report.json")


def test_a_decision_time_below_zero_in_a_log_is_refused():
    with pytest.raises(q.QuantizerError, match=r"run.log: td_20mv_up_ps is -1, and a decision time below zero"):
        q.figures("td_20mv_up_ps = -1\n", "run.log")
    assert q.figures("td_20mv_up_ps = 0\n", "run.log") == {"td_20mv_up_ps": 0}


# ENCODING
def test_a_signoff_log_that_is_not_utf8_names_the_file(tmp_path):
    log = tmp_path / "quantizer_inv" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    shutil.copy(CASES / "run_log_latin1.out", log)
    with pytest.raises(q.QuantizerError, match=r"quantizer_inv/tt/run.log holds a byte that is not UTF-8 \(line \d+, byte 41\)"):
        q.signoff_runs(tmp_path, "inv")


def test_a_waveform_that_is_not_utf8_names_the_file(tmp_path):
    with pytest.raises(q.QuantizerError, match=r"run_log_latin1.out holds a byte that is not UTF-8"):
        q.read_columns(CASES / "run_log_latin1.out")
    with pytest.raises(q.QuantizerError, match=r"vtc.txt is missing; run make signoff"):
        q.read_columns(tmp_path / "vtc.txt")


def test_ngspice_output_that_is_not_utf8_names_the_log(tmp_path):
    deck = (CASES / "prints_latin1.sp").read_text()
    with pytest.raises(ch.CharacteriseError, match=r"run/run.log: ngspice printed a byte that is not UTF-8"):
        ch.ngspice(tmp_path / "run", deck)
    assert "caf\ufffd" in (tmp_path / "run" / "run.log").read_bytes().decode("utf-8", errors="replace")


# WRITE ERRORS IN THE WORKERS
def test_a_run_folder_that_cannot_be_made_is_one_error(tmp_path):
    put(tmp_path, "char", "a file where the folder should be")
    run = ch.Run(name="run", folder=tmp_path / "char" / "run", deck="* empty\n.end\n", kind="capacitance")
    with pytest.raises(ch.CharacteriseError, match=r"cannot write .*char/run: Not a directory"):
        ch.run_all([run], 1)


def test_a_bench_folder_that_cannot_be_made_is_one_error(tmp_path):
    put(tmp_path, "quantizer", "a file where the folder should be")
    with pytest.raises(q.QuantizerError, match=r"cannot write .*quantizer/tt/inv_elv_inv_1: Not a directory"):
        q.run_cells({"inv": "elv_inv_1"}, ["tt"], root=ROOT, out=tmp_path / "quantizer", workers=1)


def test_a_deck_cut_short_by_the_file_size_limit_is_one_line(tmp_path):
    """The decks of elv_inv_1 are far larger than 8 kB, so a worker meets the limit on its first deck."""
    for folder in ("cells", "lef"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    put(tmp_path, "build/extracted/elv_inv_1.spice", (ROOT / "build" / "extracted" / "elv_inv_1.spice").read_text())
    run = limited(f"{sys.executable} -m elvane characterise elv_inv_1 --corners tt -j 2", tmp_path, kilobytes=8)
    lines = run.stderr.splitlines()
    assert run.returncode == 1 and len(lines) == 1, run.stderr
    assert re.fullmatch(r"elvane: cannot write .*build/char/tt/elv_inv_1/\w+/deck.sp: File too large", lines[0])
    assert not (tmp_path / "build" / "char" / "tt" / "elv_inv_1.json").exists()


# PLOTS
def test_plots_without_matplotlib_are_one_line(project, capsys, monkeypatch):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    message = refused(capsys, project, "plots")
    assert message == ("elvane: plots need matplotlib, which the package's study extra holds; "
                       "install it with .venv/bin/pip install -e '.[study]' (make study does)")


def test_signoff_output_that_is_not_utf8_ends_in_one_line(tmp_path, monkeypatch):
    from elvane.extraction import ExtractionError, extract
    shutil.copy(CASES / "failing_signoff", tmp_path / "signoff")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(ExtractionError) as raised:
        extract(["sg13g2_inv_1"], ROOT)
    assert str(raised.value) == ("signoff extract signoff/slices.toml sg13g2_inv_1 failed: FAIL  sg13g2_inv_1: the deck "
                                 "stopped; at line 3 of caf\\xe9.gds")


def test_a_number_past_the_largest_float_is_refused(tmp_path):
    data = result()
    text = json.dumps({**data, "cpu_seconds": 0}).replace('"cpu_seconds": 0', '"cpu_seconds": 1' + "0" * 400)
    put(tmp_path, "tt/elv_inv_1.json", text)
    with pytest.raises(ch.CharacteriseError, match=r"cpu_seconds: has 401 digits, past the largest float"):
        liberty.read_figures(tmp_path, "tt", "elv_inv_1")


def test_an_arc_kind_of_the_wrong_type_is_refused(tmp_path):
    data = result()
    first_arc(data)["kind"] = ["combinational"]
    put(tmp_path, "tt/elv_inv_1.json", json.dumps(data))
    with pytest.raises(ch.CharacteriseError, match=r"timing\[0\].kind: is a list, not a string"):
        liberty.read_figures(tmp_path, "tt", "elv_inv_1")


def test_a_kit_liberty_that_is_not_utf8_names_the_file():
    with pytest.raises(ch.CharacteriseError, match=r"liberty_latin1.lib holds a byte that is not UTF-8 \(line \d+, byte 26\)"):
        ch.kit_index(CASES / "liberty_latin1.lib")
    with pytest.raises(cmp.CompareError, match=r"liberty_latin1.lib holds a byte that is not UTF-8 \(line \d+, byte 26\)"):
        cmp.library(str(CASES / "liberty_latin1.lib"))
