import json
import subprocess

import pytest

from elvane import quantizer as q

from .conftest import ROOT


# FIGURES PRINTED
def test_figures_are_read_by_name():
    found = q.figures("Doing analysis\nvm_frac = 0.5018\ntd_20mv_ps = 790.2\n", "run.log")
    assert found == {"vm_frac": pytest.approx(0.5018), "td_20mv_ps": pytest.approx(790.2)}


def test_garbled_figure_names_it():
    with pytest.raises(q.QuantizerError, match=r"run.log: td_100mv_ps is printed as '2.3e-1x'"):
        q.figures("vm_frac = 0.5\ntd_100mv_ps = 2.3e-1x\n", "run.log")


def test_missing_figure_names_it():
    found = {name: 1.0 for name in q.FIGURES if name != "decided_current_na"}
    with pytest.raises(q.QuantizerError, match="run.log: no decided_current_na was printed"):
        q.required(found, "run.log")


def test_report_without_a_spec_section_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"drc": {"items": []}}}))
    with pytest.raises(q.QuantizerError, match="has no spec section"):
        q.spec_rows(path)


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": ')
    with pytest.raises(q.QuantizerError, match="is not valid JSON"):
        q.spec_rows(path)


def test_missing_bench_run_names_the_bench(tmp_path):
    with pytest.raises(q.QuantizerError, match="ran no bench quantizer_einvn at tt"):
        q.signoff_runs(tmp_path, "einvn")


# THE SLOWER DIRECTION
@pytest.mark.parametrize("up, down", [(790.2, 783.3), (783.3, 790.2)])
def test_slower_direction_in_either_order(tmp_path, up, down):
    lines = ["larger", ".control", f"set td_up = {up}", f"set td_down = {down}",
             *q.larger("td_20mv_ps", "$td_up", "$td_down"), "quit", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    assert q.figures(result.stdout, "deck.sp")["td_20mv_ps"] == pytest.approx(790.2)


# THE NOTE'S HAND RELATION
def test_decision_time_at_100mv_is_the_hand_relation(tmp_path):
    """t_d = C_L (V_DD/2) / I_D at tt within 35 %, each way: a factor of 2 or a swapped edge falls outside."""
    run = q.run_cells({"inv": "elv_inv_1"}, ["tt"], root=ROOT, out=tmp_path)[("inv", "elv_inv_1", "tt")]
    for way in ("up", "down"):
        assert run[f"td_100mv_{way}_ps"] == pytest.approx(run[f"td_hand_100mv_{way}_ps"], rel=0.35)
    assert run["td_hand_100mv_up_ps"] < run["td_hand_100mv_down_ps"]
    assert run["td_100mv_up_ps"] < run["td_100mv_down_ps"]


def test_missing_kit_run_names_the_neighbour(tmp_path):
    report = tmp_path / "build" / "signoff" / "slices" / "report.json"
    report.parent.mkdir(parents=True)
    report.write_text(json.dumps({"checks": {"spec": {"items": []}}}))
    kit = tmp_path / "build" / "quantizer" / "kit.json"
    kit.parent.mkdir(parents=True)
    kit.write_text(json.dumps({}))
    with pytest.raises(q.QuantizerError, match="has no run of sg13g2_inv_1 at tt"):
        q.study_page(tmp_path, made_at="abc1234")


def test_kit_run_without_a_shown_figure_names_it(tmp_path):
    run = {name: 1.0 for name in q.FIGURES + q.SHOWN if name != "threshold_down_mv"}
    with pytest.raises(q.QuantizerError, match="no threshold_down_mv was printed"):
        q.required(run, "kit.json", q.FIGURES + q.SHOWN)
