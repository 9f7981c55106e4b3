import pytest

from measure import yieldstats


def write_run(root, name, bits, margin):
    folder = root / "spec" / "mismatch" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"bits_correct = {bits}\nmargin_mv = {margin}\ncpu_s = 1\n")


def test_bound_of_a_clean_run_is_the_zero_failure_bound():
    assert yieldstats.lower_bound(80, 80) == pytest.approx(0.05 ** (1 / 80))
    assert yieldstats.lower_bound(0, 10) == 0.0


def test_bound_falls_with_a_failure():
    assert yieldstats.lower_bound(39, 40) < yieldstats.lower_bound(40, 40)


def test_summary_groups_by_temperature_and_lists_failures(tmp_path):
    write_run(tmp_path, "ss_cold_temp_0_sample_1", 2, 4.0)
    write_run(tmp_path, "ss_cold_temp_0_sample_2", 1, -1.0)
    write_run(tmp_path, "ss_cold_temp_70_sample_1", 2, 6.0)
    write_run(tmp_path, "ss_cold_temp_70_sample_2", 2, 8.0)
    cold, hot = yieldstats.summary(yieldstats.read_samples(tmp_path))
    assert (cold["temp"], cold["passed"], cold["failed"]) == (0, 1, [2])
    assert (hot["temp"], hot["passed"], hot["mean_mv"]) == (70, 2, pytest.approx(7.0))
    assert hot["sigma_mv"] == pytest.approx(2 ** 0.5)


def test_a_run_without_its_figure_fails(tmp_path):
    folder = tmp_path / "spec" / "mismatch" / "ss_cold_temp_0_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("bits_correct = 2\n")
    with pytest.raises(ValueError, match="margin_mv"):
        yieldstats.read_samples(tmp_path)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no runs"):
        yieldstats.read_samples(tmp_path)
