import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import records  # noqa: E402


def write_run(tmp_path, shown, total, logged=None):
    folder = tmp_path / "run" / "spec"
    (folder / "bench" / "tt").mkdir(parents=True)
    names = [f"figure{k}" for k in range(total if logged is None else logged)]
    (folder / "bench" / "tt" / "command.log").write_text(
        "bench: a printed line\n" + "".join(f"{name} = {k}.5\n" for k, name in enumerate(names)))
    pairs = ", ".join(f"figure{k}={k}.5" for k in range(shown))
    more = f" and {total - shown} more" if total > shown else ""
    log = tmp_path / "bench__tt.log"
    log.write_text(f"bench tt: {pairs}{more}\nNot a sign-off. Schematic of x; runs in {folder}\n")
    return log


def test_whole_line_of_figures(tmp_path):
    _, figures, failures = records.read_log(write_run(tmp_path, 3, 3))
    assert figures == {"figure0": "0.5", "figure1": "1.5", "figure2": "2.5"}
    assert failures == []


def test_shortened_line_reads_the_command_log(tmp_path):
    _, figures, failures = records.read_log(write_run(tmp_path, 2, 5))
    assert list(figures) == [f"figure{k}" for k in range(5)]
    assert figures["figure4"] == "4.5"
    assert failures == []


def test_shortened_line_with_a_wrong_count_fails(tmp_path):
    with pytest.raises(ValueError, match="announced 5"):
        records.read_log(write_run(tmp_path, 2, 5, logged=4))


def test_shortened_line_without_its_command_log_fails(tmp_path):
    log = write_run(tmp_path, 2, 5)
    (tmp_path / "run" / "spec" / "bench" / "tt" / "command.log").unlink()
    with pytest.raises(ValueError, match="missing"):
        records.read_log(log)


def record_of(tmp_path, *extra):
    log = write_run(tmp_path, 3, 3)
    config = tmp_path / "corners.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n')
    out = tmp_path / "record.rst"
    records.main(["figures", str(log), "--config", str(config), "--title", "T", "--intro", "I",
                  "--run", "a run", "--out", str(out), *extra])
    return out.read_text()


def test_void_marks_only_its_figure_and_lists_the_reason(tmp_path):
    text = record_of(tmp_path, "--void", "figure1=window held no point")
    assert "     - 1.5 (not valid)" in text
    assert "     - 0.5\n" in text and "     - 2.5\n" in text
    assert "- figure1 at tt (bench): not valid, window held no point" in text
    assert "None." not in text


def test_without_void_every_value_stands(tmp_path):
    text = record_of(tmp_path)
    assert "not valid" not in text
    assert "None." in text


@pytest.mark.parametrize("entry", ["figure9=no such figure", "figure1", "=reason"])
def test_void_that_matches_nothing_or_is_garbled_fails(tmp_path, entry):
    with pytest.raises(ValueError):
        record_of(tmp_path, "--void", entry)
