import shutil

import pytest

from conftest import CASES
from doc import tables

CASE = CASES / "tables"


@pytest.fixture
def run(tmp_path):
    for folder in ("signoff", "macro", "core"):
        shutil.copytree(CASE / folder, tmp_path / folder)
    shutil.copy(CASE / "datasheet.md", tmp_path / "datasheet.md")
    return tmp_path


def make(run):
    return tables.main([str(run / "macro" / "spec"), str(run / "core" / "spec"),
                        "--signoff", str(run / "signoff"), "--datasheet", str(run / "datasheet.md")])


def rows(run):
    text = (run / "datasheet.md").read_text()
    return {line.split(" | ")[0].strip("| "): line.split(" | ") for line in text.splitlines() if line.startswith("| ")}


def test_rows_land_with_their_source_and_run(run):
    assert make(run) == 0
    table = rows(run)
    assert table["Held gain"][2:] == ["0.9096", "V/V", "ss_cold", "extracted core", "`macro/spec/hold/ss_cold`", "met |"]
    assert table["Hold noise, 85 C"][4:7] == ["tt temp=85", "extracted core", "`macro/spec/noise/tt_temp_85`"]
    assert table["Model SFDR minus transistor SFDR"][5] == "model"
    assert table["Trim population within 1.5 mV"][2] == "not measured"
    assert table["Trim population within 1.5 mV"][-1] == "not measured (stretch) |"
    assert table["Lowest held right plate, mismatch"][4:7] == [
        "ss_cold sample 2", "extracted core", "`macro/spec/hold/ss_cold_sample_2`"]
    assert table["Held gain of the extracted core"][4:7] == ["ff_hot", "extracted", "`core/spec/core/ff_hot`"]
    assert "| an old table |" not in table
    text = (run / "datasheet.md").read_text()
    assert text.startswith("# Datasheet\n\nText above the table.\n")
    assert text.endswith("<!-- end of results -->\n\nText below the table.\n")


def test_rerun_gives_the_same_page(run):
    assert make(run) == 0
    first = (run / "datasheet.md").read_text()
    assert make(run) == 0
    assert (run / "datasheet.md").read_text() == first


@pytest.mark.parametrize("file, line, wrong", [
    # a measured row with no figure behind it
    ("macro/spec/values.csv", "function,ss_cold,0.9096,V/V,schematic\n", ""),
    ("core/spec/values.csv", "core_function,ff_hot,0.887141625,V/V,layout\n", ""),
    # a locked row missing from the run's table
    ("macro/spec/table.md", "| Hold noise, 85 C | at most 200 | 161.4 | uV | tt temp=85 | 151.6 | 161.4 | met on the schematic |\n", ""),
    # an own row missing
    ("macro/spec/table.md", "| Lowest held right plate, mismatch | at least 0.15 | 0.32348 | V | ss_cold sample 2 | 0.32348 | 0.32766 | met on the schematic |\n", ""),
    # no worst figure on a row that says met
    ("macro/spec/table.md", "| at most 3 | 1.25 | dB | tt | 1.25 | 1.25 | met", "| at most 3 |  | dB |  |  |  | met"),
    # a worst figure that values.csv does not hold
    ("macro/spec/table.md", "| 0.9096 | V/V | ss_cold |", "| 0.9196 | V/V | ss_cold |"),
    ("macro/spec/table.md", "| 0.9096 | V/V | ss_cold |", "| 0.9096 | V/V | tt |"),
])
def test_missing_figure_fails(run, file, line, wrong):
    path = run / file
    text = path.read_text()
    assert line in text
    path.write_text(text.replace(line, wrong))
    assert make(run) == 1


@pytest.mark.parametrize("file", ["macro/spec/values.csv", "core/spec/table.md", "signoff/macro.limits.toml",
                                  "datasheet.md"])
def test_missing_file_fails(run, file):
    (run / file).unlink()
    assert make(run) == 1


@pytest.mark.parametrize("file, line, wrong", [
    ("macro/spec/values.csv", "noise,ss_cold temp=85,151.6,uV", "noise,ss_cold temp=85,15l.6,uV"),
    ("macro/spec/values.csv", "model_sfdr,tt,1.25,dB,schematic", "model_sfdr,tt,1.25,dB"),
    ("macro/spec/values.csv", "row,where,value", "row,corner,value"),
    ("macro/spec/table.md", "| Held gain | at least 0.75, at most 1 | 0.9096 |", "| Held gain | at least 0.75, at most 1 0.9096 |"),
    ("macro/spec/table.md", "| 0.32348 | V | ss_cold sample 2 |", "| 0.3z348 | V | ss_cold sample 2 |"),
    ("core/spec/table.md", "| Row | Limit |", "Row | Limit |"),
    ("datasheet.md", "<!-- end of results -->", ""),
])
def test_garbled_line_fails(run, file, line, wrong):
    path = run / file
    text = path.read_text()
    assert line in text
    path.write_text(text.replace(line, wrong))
    assert make(run) == 1


@pytest.mark.parametrize("line", ["trim_yield_stretch,tt,99.5,%,schematic\n", "trim_range,tt,28.7,mV,schematic\n"])
def test_figures_the_table_does_not_show_fail(run, line):
    path = run / "macro" / "spec" / "values.csv"
    path.write_text(path.read_text() + line)
    assert make(run) == 1


def test_rows_on_several_extracted_blocks_say_so(run):
    config = run / "signoff" / "macro.toml"
    config.write_text(config.read_text().replace('[[spec]]', '''[[cell]]
name = "bias"
layout = "build/bias/bias.mag"
parasitics = "c"

[[spec]]''', 1))
    assert make(run) == 0
    table = rows(run)
    assert table["Held gain"][5] == "extracted blocks"
    assert table["Held gain of the extracted core"][5] == "extracted"


def test_configured_netlists_read_as_the_extracted_cells(run):
    values = run / "macro" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",schematic", ",configured"))
    assert make(run) == 0
    assert rows(run)["Held gain"][5] == "extracted core"
