import json
import math
import re
import subprocess

import pytest

from elvane import quantizer as q
from elvane.characterise import MODELS, SECTIONS, ngspice
from elvane.rules import kit_root
from elvane.views import CORNERS

from .conftest import CASES, ROOT


@pytest.fixture(scope="module")
def inverter_at_tt(tmp_path_factory):
    """The bench of elv_inv_1 at tt on its extracted netlist, by our own runner."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", "ihp-sg13g2")
        out = tmp_path_factory.mktemp("bench")
        return q.run_cells({"inv": "elv_inv_1"}, ["tt"], root=ROOT, out=out, workers=1)[("inv", "elv_inv_1", "tt")]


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
    with pytest.raises(q.QuantizerError, match=r"report.json: checks: has no spec; run make signoff"):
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
def test_decision_time_at_100mv_is_the_hand_relation(inverter_at_tt):
    """t_d = C_L (V_DD/2) / I_D at tt within 35 %, each way: a factor of 2 or a swapped edge falls outside."""
    run = inverter_at_tt
    for way in ("up", "down"):
        assert run[f"td_100mv_{way}_ps"] == pytest.approx(run[f"td_hand_100mv_{way}_ps"], rel=0.35)
    assert run["td_hand_100mv_up_ps"] < run["td_hand_100mv_down_ps"]
    assert run["td_100mv_up_ps"] < run["td_100mv_down_ps"]


def test_gain_is_the_hand_relation(tmp_path, monkeypatch, inverter_at_tt):
    """The bench's gain against (g_mn + g_mp) / (g_dsn + g_dsp) of the schematic at V_M, within 20 %."""
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    switching = (inverter_at_tt["threshold_up_mv"] + inverter_at_tt["threshold_down_mv"]) / 2000
    _, vdd, temperature = CORNERS["tt"]
    title, *body = (CASES / "inverter_switching_point.sp").read_text().splitlines()
    header = [f".lib {kit_root() / MODELS} {SECTIONS['tt']}", f".include {ROOT / 'cells' / 'elv_inv_1.spice'}",
              f".param vdd={vdd} vm={switching}", f".temp {temperature}"]
    output, _ = ngspice(tmp_path, "\n".join([title, *header, *body]) + "\n")
    point = q.required(q.figures(output, "run.log"), "run.log", ("gm_n", "gds_n", "gm_p", "gds_p"))
    relation = (point["gm_n"] + point["gm_p"]) / (point["gds_n"] + point["gds_p"])
    assert inverter_at_tt["gain"] < 0
    assert -inverter_at_tt["gain"] == pytest.approx(relation, rel=0.2)


# GAIN LINES ON A KNOWN CURVE
def transfer(rise, fall, out="y"):
    """The gain lines on 0.6 + 0.3 tanh(rise (V_a - 0.4)) - 0.3 tanh(fall (V_a - 0.8))."""
    deck = [(CASES / "transfer_curve.sp").read_text(), f".param rise={rise} fall={fall}", ".control",
            "tran 1n 20u 0 1n", *q.transfer_gain("a", out), "quit", ".endc", ".end"]
    return "\n".join(deck) + "\n"


@pytest.mark.parametrize("fall", [40, 3.5])
def test_gain_and_width_of_a_known_curve(tmp_path, monkeypatch, fall):
    """Slope -0.3 fall at the step, and unit gain acosh(sqrt(0.3 fall)) / fall either side of it."""
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    output, _ = ngspice(tmp_path, transfer(0, fall))
    found = q.figures(output, "run.log")
    assert found["gain"] == pytest.approx(-0.3 * fall, rel=1e-3)
    assert found["transition_width_mv"] == pytest.approx(2000 * math.acosh(math.sqrt(0.3 * fall)) / fall, rel=1e-3)


@pytest.mark.parametrize("rise, fall, gain", [(40, 30, 12), (30, 40, -12)])
def test_steeper_slope_wins_in_either_order(tmp_path, monkeypatch, rise, fall, gain):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    output, _ = ngspice(tmp_path, transfer(rise, fall))
    assert q.figures(output, "run.log")["gain"] == pytest.approx(gain, rel=1e-3)


def test_curve_without_unit_gain_fails(tmp_path, monkeypatch):
    """A peak slope of 0.9 has no unit-gain points: the run fails and no width is printed."""
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    with pytest.raises(q.QuantizerError, match="ngspice failed"):
        q.execute(q.Job(tmp_path, transfer(0, 3)))
    found = q.figures((tmp_path / "run.log").read_text(), "run.log")
    assert found["gain"] == pytest.approx(-0.9, rel=1e-3)
    assert "transition_width_mv" not in found


def test_failed_slope_prints_no_gain(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    with pytest.raises(q.QuantizerError, match="ngspice failed"):
        q.execute(q.Job(tmp_path, transfer(0, 40, out="missing")))
    found = q.figures((tmp_path / "run.log").read_text(), "run.log")
    assert "gain" not in found and "transition_width_mv" not in found


@pytest.mark.parametrize("name", ["gain", "transition_width_mv"])
def test_missing_gain_figure_names_it(name):
    found = {other: 1.0 for other in q.FIGURES if other != name}
    with pytest.raises(q.QuantizerError, match=f"run.log: no {name} was printed"):
        q.required(found, "run.log")


@pytest.mark.parametrize("value", ["-17.3x", "nan", "inf"])
def test_garbled_gain_names_it(value):
    with pytest.raises(q.QuantizerError, match=f"run.log: gain is printed as '{value}'"):
        q.figures(f"hysteresis_mv = 0.19\ngain = {value}\n", "run.log")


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


# A FAILED DECISION-TIME MEASURE
def test_a_step_whose_measure_fails_prints_no_figure(tmp_path):
    """The notched inverter's output never crosses half the supply on the 20 mV step down and the 100 mV
    step up, each after a step in the same direction that did."""
    body = q.bench(q.SLICES[0], "notched_inverter").splitlines()
    deck = "\n".join([body[0], f".include {CASES / 'notched_inverter.spice'}", ".param vdd=1.2", *body[1:]]) + "\n"
    output, _ = ngspice(tmp_path, deck, "bench.sp")
    found = q.figures(output, "bench.sp")
    assert {"td_20mv_up_ps", "td_100mv_down_ps", "td_300mv_up_ps", "td_300mv_down_ps", "td_300mv_ps"} <= set(found)
    for name in ("td_20mv_down_ps", "td_20mv_ps", "td_100mv_up_ps", "td_100mv_ps"):
        assert not re.search(rf"^\s*{name} =", output, re.M), name
