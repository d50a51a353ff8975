"""Datasheet results table"""

import pytest

from project_modules import ROOT, load

results = load("scripts/datasheet_results.py")
CASES = ROOT / "tests" / "cases" / "results"


def test_known_table_gives_rows_and_views():
    print("case known table", flush=True)
    rows = results.results(CASES, configs=["calstep_ldo"])
    assert [row["name"] for row in rows] == ["ripple", "model_ripple_typical", "logic_failures",
                                             "model_ripple_error_pct"]
    assert rows[-1]["worst"] == "8.1387" and rows[-1]["limit"] == "at most 25" and rows[-1]["status"] == "met"
    assert [row["view"] for row in rows[:3]] == [results.WHOLE_REGULATOR, results.VIEWS["model"],
                                             results.VIEWS["logic"]]
    assert rows[0]["worst"] == "13.2" and rows[0]["where"] == "ff_cold"
    assert rows[1]["status"] == "measured (stretch)"
    text = results.render(rows, "CI run of commit 0000000")
    assert "CI run of commit 0000000" in text
    assert "     - at most 40 mV" in text


def test_missing_table_fails(tmp_path):
    print("case missing table", flush=True)
    with pytest.raises(results.ResultsError):
        results.results(tmp_path, configs=["calstep_ldo"])


@pytest.mark.parametrize("report", ['{"checks": {}}', "not json", '{"checks": {"goals": {"items": [{"name": "g", '
                                                                   '"status": "pass", "text": "8.1"}]}}}'],
                         ids=["no_goals", "garbled", "no_limit"])
def test_bad_goal_report_fails(tmp_path, report):
    print("case bad goal report", flush=True)
    folder = tmp_path / "calstep_ldo"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text((CASES / "calstep_ldo" / "spec" / "table.md").read_text())
    (folder / "report.json").write_text(report)
    with pytest.raises(results.ResultsError):
        results.results(tmp_path, configs=["calstep_ldo"])


@pytest.mark.parametrize("change", ["columns", "row", "about"])
def test_garbled_table_fails(tmp_path, change):
    print(f"case garbled table: {change}", flush=True)
    text = (CASES / "calstep_ldo" / "spec" / "table.md").read_text()
    if change == "columns":
        text = text.replace("| Where |", "| Place |")
    elif change == "row":
        text = text.replace("| ff_cold | 4.67 |", "| ff_cold |")
    else:
        text = text.replace("after settling", "after settle")
    folder = tmp_path / "calstep_ldo" / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text(text)
    (folder.parent / "report.json").write_text((CASES / "calstep_ldo" / "report.json").read_text())
    with pytest.raises(results.ResultsError):
        results.results(tmp_path, configs=["calstep_ldo"])


SHARED_ABOUT = ("ripple at 10 mA from the loop model on block runs of the corner, with the trim code found on the die "
                "at 27 C, 1.8 V and 5 mA")


def shared_about_table(tmp_path, corners):
    """A table whose rows share one about text, one row at each corner given."""
    header = (CASES / "calstep_ldo" / "spec" / "table.md").read_text().splitlines()[:2]
    rows = [f"| {SHARED_ABOUT} | no limit | {6 + index}.5 | mV | {corner} | {6 + index}.5 | {6 + index}.5 | "
            "measured on the schematic (stretch) |" for index, corner in enumerate(corners)]
    folder = tmp_path / "calstep_ldo" / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text("\n".join(header + rows) + "\n")
    (folder.parent / "report.json").write_text('{"checks": {"goals": {"items": []}}}')


def test_rows_sharing_an_about_text_go_by_corner(tmp_path):
    print("case rows sharing an about text", flush=True)
    shared_about_table(tmp_path, ["ff_cold", "ss_cold", "ss_hot"])
    rows = results.results(tmp_path, configs=["calstep_ldo"])
    assert [(row["name"], row["worst"]) for row in rows] == [
        ("model_ripple_ff_cold", "6.5"), ("model_ripple_ss_cold", "7.5"), ("model_ripple_ss_hot", "8.5")]


def test_row_sharing_an_about_text_at_no_corner_of_its_rows_fails(tmp_path):
    print("case shared about text at an unknown corner", flush=True)
    shared_about_table(tmp_path, ["tt"])
    with pytest.raises(results.ResultsError):
        results.results(tmp_path, configs=["calstep_ldo"])


def goal_report(tmp_path, name):
    """The known table with one goal item of the given name."""
    folder = tmp_path / "calstep_ldo" / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text((CASES / "calstep_ldo" / "spec" / "table.md").read_text())
    (folder.parent / "report.json").write_text('{"checks": {"goals": {"items": [{"name": "%s", "status": "fail", '
                                               '"text": "73.3 (at most 25)"}]}}}' % name)


def test_goal_of_the_project_names_its_corner(tmp_path):
    print("case goal of the project's own", flush=True)
    goal_report(tmp_path, "model_ripple_error_ss_cold_pct")
    goal = results.results(tmp_path, configs=["calstep_ldo"])[-1]
    assert (goal["about"], goal["where"], goal["worst"], goal["status"]) == (
        "goal of the project's own", "ss_cold", "73.3", "missed")


def test_unknown_goal_fails(tmp_path):
    print("case unknown goal", flush=True)
    goal_report(tmp_path, "model_ripple_error_nokit_pct")
    with pytest.raises(results.ResultsError):
        results.results(tmp_path, configs=["calstep_ldo"])
