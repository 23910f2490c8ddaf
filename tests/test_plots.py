import pytest

from botrell.characterize import plots

LOG = ("hold_snm_mv = {hold}\nread_snm_mv = 251.1\nwrite_trip_mv = 409.0\nleakage_pa = 53.18\n"
       "svnm_mv = 450.8\nsinm_ua = 215.02\nwwtv_mv = 405.0\n")


@pytest.fixture
def runs(tmp_path):
    for index, corner in enumerate(plots.CORNERS):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text(LOG.format(hold=400 + index))
    for sample, hold in ((1, 450.0), (2, 460.0), (3, 470.0)):
        (tmp_path / f"tt_sample_{sample}").mkdir()
        (tmp_path / f"tt_sample_{sample}" / "command.log").write_text(LOG.format(hold=hold))
    return tmp_path


def test_summary_tables(runs):
    text = plots.summary(runs, plots.corner_folders(runs))
    assert "hold SNM (mV)    400     401      402     403      404" in text
    # mean 460, sample sigma 10
    assert "hold SNM (mV)    460.0  10.00  430.0" in text
    assert "3 samples" in text


def test_missing_corner_fails(runs):
    (runs / "ff_hot" / "command.log").unlink()
    (runs / "ff_hot").rmdir()
    with pytest.raises(ValueError, match="ff_hot"):
        plots.corner_folders(runs)


def test_garbled_log_fails(runs):
    (runs / "ss_hot" / "command.log").write_text(LOG.format(hold="nan"))
    with pytest.raises(ValueError, match="not"):
        plots.summary(runs, plots.corner_folders(runs))


def test_no_samples_fails(runs):
    for folder in runs.glob("tt_sample_*"):
        (folder / "command.log").unlink()
        folder.rmdir()
    with pytest.raises(ValueError, match="no mismatch samples"):
        plots.summary(runs, plots.corner_folders(runs))
