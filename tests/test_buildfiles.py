# ---------------------------------------------------------------------------
# test_buildfiles.py : the steps' JSON reader
# ---------------------------------------------------------------------------

import pytest

from nilgai_shift import buildfiles, cli


def test_reads_a_whole_file(tmp_path):
    (tmp_path / "figures.json").write_text('{"phase_range_deg": 93.6}\n')
    assert buildfiles.read_json(tmp_path / "figures.json") == {"phase_range_deg": 93.6}


def test_missing_file_names_the_step_to_run(tmp_path):
    with pytest.raises(buildfiles.BuildFileError, match="cannot read: .*; run nilgai-shift size"):
        buildfiles.read_json(tmp_path / "sizing.json", "run nilgai-shift size")


def test_missing_file_without_a_hint(tmp_path):
    with pytest.raises(buildfiles.BuildFileError, match=r"cannot read: [^;]*$"):
        buildfiles.read_json(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["{ not json", "", '{"a": 1}\n{"b": 2}\n'])
def test_garbled_file_is_refused(tmp_path, text):
    (tmp_path / "garbled.json").write_text(text)
    with pytest.raises(buildfiles.BuildFileError, match="garbled"):
        buildfiles.read_json(tmp_path / "garbled.json")


def test_report_step_without_its_input_names_the_step(tmp_path, capsys):
    folder = tmp_path / "build"
    folder.mkdir()
    (folder / "sizing.json").write_text(f'{{"version": {cli.SIZING_VERSION}, "source": "x"}}\n')
    assert cli.main(["report-lines", "--build", str(folder), "--out", str(tmp_path / "x.rst")]) == 2
    assert "line_checks.json: cannot read" in capsys.readouterr().err


def test_sizing_that_is_not_a_table_is_refused(tmp_path, capsys):
    folder = tmp_path / "build"
    folder.mkdir()
    (folder / "sizing.json").write_text("[4]\n")
    assert cli.main(["render", "--build", str(folder)]) == 2
    assert "version None" in capsys.readouterr().err
