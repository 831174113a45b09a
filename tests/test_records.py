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
