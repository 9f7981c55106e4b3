import pytest

from measure import cputime


def fake_process(root, pid, name, parent, utime, stime):
    folder = root / str(pid)
    folder.mkdir()
    fields = ["S", str(parent)] + ["0"] * 9 + [str(utime), str(stime)] + ["0"] * 5
    (folder / "stat").write_text(f"{pid} ({name}) " + " ".join(fields) + "\n")


@pytest.fixture
def tree(tmp_path):
    fake_process(tmp_path, 10, "ngspice", 1, 4 * cputime.TICKS, cputime.TICKS // 2)
    fake_process(tmp_path, 20, "sh", 10, 0, 0)
    fake_process(tmp_path, 30, "python3 (x)", 20, 1, 1)
    return tmp_path


def test_cpu_seconds_adds_user_and_system_time(tree):
    assert cputime.cpu_seconds(10, tree) == pytest.approx(4.5)


def test_ancestor_walks_up_past_other_processes(tree):
    assert cputime.ancestor("ngspice", 30, tree) == 10
    assert cputime.ancestor("python3", 30, tree) == 30


def test_missing_ancestor_fails(tree):
    with pytest.raises(RuntimeError, match="no xyce process"):
        cputime.ancestor("xyce", 30, tree)


def test_garbled_status_line_fails(tmp_path):
    (tmp_path / "5").mkdir()
    (tmp_path / "5" / "stat").write_text("5 ngspice S 1\n")
    with pytest.raises(RuntimeError, match="not a process status line"):
        cputime.cpu_seconds(5, tmp_path)
    with pytest.raises(RuntimeError, match="cannot read"):
        cputime.cpu_seconds(6, tmp_path)
