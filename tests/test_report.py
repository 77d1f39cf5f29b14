import json

import pytest

from elvane import report

from .conftest import CASES

BUILD_REPORT = json.loads((CASES / "build_report.json").read_text())


def write_reports(root, seconds):
    folder = root / "build" / "report"
    folder.mkdir(parents=True, exist_ok=True)
    for name, value in seconds.items():
        (folder / f"{name}.json").write_text(json.dumps({**BUILD_REPORT, "cpu_seconds": value}))


def rows(text):
    return {line.split("|")[1].strip(): line.split("|")[5].strip() for line in text.splitlines()
            if line.startswith("| ") and not line.startswith("| slice")}


def test_a_slice_just_past_its_budget_is_over(tmp_path):
    write_reports(tmp_path, {"elv_a": 120, "elv_b": 121})
    verdicts = rows(report.budget_table({"elv_a": {}, "elv_b": {}}, tmp_path, "abc1234"))
    assert verdicts == {"elv_a": "within", "elv_b": "over", "library": "within"}


def test_a_tenth_of_a_second_past_the_budget_is_over(tmp_path):
    write_reports(tmp_path, {"elv_a": 120.1, "elv_b": 119.9})
    verdicts = rows(report.budget_table({"elv_a": {}, "elv_b": {}}, tmp_path, "abc1234"))
    assert verdicts["elv_a"] == "over" and verdicts["elv_b"] == "within"


def test_the_library_just_past_its_budget_is_over(tmp_path):
    write_reports(tmp_path, {"elv_a": 100, "elv_b": 620, "elv_c": 1})
    verdicts = rows(report.budget_table({"elv_a": {}, "elv_b": {}, "elv_c": {}}, tmp_path, "abc1234"))
    assert verdicts["library"] == "over" and verdicts["elv_b"] == "over" and verdicts["elv_a"] == "within"


def test_a_missing_report_fails(tmp_path):
    write_reports(tmp_path, {"elv_a": 10})
    with pytest.raises(report.ReportError, match="elv_b.json is missing"):
        report.budget_table({"elv_a": {}, "elv_b": {}}, tmp_path, "abc1234")


def test_a_garbled_report_fails(tmp_path):
    write_reports(tmp_path, {"elv_a": 10})
    (tmp_path / "build" / "report" / "elv_a.json").write_text("{\"cpu_seconds\": ")
    with pytest.raises(report.ReportError, match="elv_a.json is not valid JSON"):
        report.budget_table({"elv_a": {}}, tmp_path, "abc1234")


def test_a_report_without_its_time_fails(tmp_path):
    write_reports(tmp_path, {"elv_a": 10})
    spoiled = dict(BUILD_REPORT)
    del spoiled["cpu_seconds"]
    (tmp_path / "build" / "report" / "elv_a.json").write_text(json.dumps(spoiled))
    with pytest.raises(report.ReportError, match="elv_a.json has no cpu_seconds"):
        report.budget_table({"elv_a": {}}, tmp_path, "abc1234")


def test_stage_gap_in_both_orders():
    assert report.gap({"objective": 200, "bound": 150}) == pytest.approx(25.0)
    assert report.gap({"objective": -20, "bound": -30}) == pytest.approx(50.0)


def test_stage_text_names_polish_and_gap():
    text = report.stages([{"stage": "first", "status": "FEASIBLE", "time": 3.3, "objective": 200, "bound": 150},
                          {"stage": "polish", "status": "FEASIBLE", "time": 6.9, "objective": 120, "neighbourhoods": 27,
                           "improved": 11},
                          {"stage": "whole", "status": "UNKNOWN", "time": 2.0, "kept": "the routing of the stage before"}])
    assert text == ("first FEASIBLE in 3.3 units (objective 200, bound 150, gap 25.0 %), "
                    "polish FEASIBLE in 6.9 units (27 neighbourhoods, 11 kept, objective 120), "
                    "whole UNKNOWN in 2 units, kept the routing of the stage before")


def test_area_against_the_kit_neighbour():
    # 4.32 um by 3.78 um against sg13g2_mux2_1's 4.8 um by 3.78 um: 16.3296 / 18.144 = 0.9
    area, kit_area = report.areas({"width_nm": 4320, "height_nm": 3780}, "sg13g2_mux2_1")
    assert (area, kit_area) == (pytest.approx(16.3296), pytest.approx(18.144))
    area, kit_area = report.areas({"width_nm": 5760, "height_nm": 3780}, "sg13g2_einvn_2")
    assert area / kit_area == pytest.approx(21.7728 / 16.3296)


# BAD REPORTS
@pytest.mark.parametrize("seconds, message", [
    (-0.1, r"cpu_seconds: is -0.1, below 0"),
    ("12", r"cpu_seconds: is a string, not a number"),
    (True, r"cpu_seconds: is true or false, not a number"),
])
def test_a_time_below_zero_or_of_the_wrong_type_is_refused(tmp_path, seconds, message):
    write_reports(tmp_path, {"elv_a": seconds})
    with pytest.raises(report.ReportError, match=rf"elv_a.json: {message}; run make cells"):
        report.budget_table({"elv_a": {}}, tmp_path, "abc1234")


def test_a_time_of_zero_is_within(tmp_path):
    write_reports(tmp_path, {"elv_a": 0})
    assert rows(report.budget_table({"elv_a": {}}, tmp_path, "abc1234"))["elv_a"] == "within"


@pytest.mark.parametrize("text", ["NaN", "Infinity", "-Infinity"])
def test_a_time_that_is_no_finite_number_is_refused(tmp_path, text):
    write_reports(tmp_path, {"elv_a": 10})
    path = tmp_path / "build" / "report" / "elv_a.json"
    path.write_text(path.read_text().replace('"cpu_seconds": 10', f'"cpu_seconds": {text}'))
    with pytest.raises(report.ReportError, match=rf"elv_a.json holds {text}, which is no finite number"):
        report.budget_table({"elv_a": {}}, tmp_path, "abc1234")


def test_a_time_too_large_for_a_float_is_refused(tmp_path):
    write_reports(tmp_path, {"elv_a": 10})
    path = tmp_path / "build" / "report" / "elv_a.json"
    path.write_text(path.read_text().replace('"cpu_seconds": 10', '"cpu_seconds": 1e999'))
    with pytest.raises(report.ReportError, match=r"cpu_seconds: is inf, not a finite number"):
        report.budget_table({"elv_a": {}}, tmp_path, "abc1234")


def test_an_unknown_key_is_refused(tmp_path):
    write_reports(tmp_path, {"elv_a": 10})
    path = tmp_path / "build" / "report" / "elv_a.json"
    path.write_text(json.dumps({**json.loads(path.read_text()), "cpu_second": 10}))
    with pytest.raises(report.ReportError, match=r"elv_a.json has the unknown key 'cpu_second'"):
        report.budget_table({"elv_a": {}}, tmp_path, "abc1234")


def test_an_unknown_key_in_a_stage_is_refused(tmp_path):
    spoiled = json.loads(json.dumps(BUILD_REPORT))
    spoiled["tried"][0]["routing"][0]["gap"] = 1
    (tmp_path / "build" / "report").mkdir(parents=True)
    (tmp_path / "build" / "report" / "elv_a.json").write_text(json.dumps(spoiled))
    with pytest.raises(report.ReportError, match=r"elv_a.json: tried\[0\].routing\[0\]: has the unknown key 'gap'"):
        report.read_report(tmp_path, "elv_a")


def test_a_report_of_non_utf8_bytes_is_refused(tmp_path):
    write_reports(tmp_path, {"elv_a": 10})
    (tmp_path / "build" / "report" / "elv_a.json").write_bytes(b'{"cell": "elv_\xe9"}')
    with pytest.raises(report.ReportError, match=r"elv_a.json holds a byte that is not UTF-8 \(line 1, byte 14\)"):
        report.read_report(tmp_path, "elv_a")


def test_the_build_reports_of_this_checkout_are_read():
    from .conftest import ROOT
    for path in sorted((ROOT / "build" / "report").glob("*.json")):
        report.read_report(ROOT, path.stem)
