import json

import pytest

from elvane import report


def write_reports(root, seconds):
    folder = root / "build" / "report"
    folder.mkdir(parents=True)
    for name, value in seconds.items():
        (folder / f"{name}.json").write_text(json.dumps({"cpu_seconds": value, "candidates_tried": 1}))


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
    (tmp_path / "build" / "report" / "elv_a.json").write_text("{\"candidates_tried\": 1}")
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
