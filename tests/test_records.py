import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sweeps"))
import records  # noqa: E402


def test_decimate_keeps_ends():
    rows = np.arange(174 * 2, dtype=float).reshape(174, 2)
    kept = records.decimate(rows, 60)
    assert len(kept) <= 60
    assert kept[0, 0] == rows[0, 0] and kept[-1, 0] == rows[-1, 0]


def test_decimate_short_table_unchanged():
    rows = np.ones((5, 2))
    assert records.decimate(rows, 60) is rows


def test_read_csv_skips_comments(tmp_path):
    path = tmp_path / "hd3_model.csv"
    path.write_text("# from the model\namplitude_mvpp,hd3_dbc\n50,-77.5\n1000,-24\n")
    rows = records.read_csv(path, records.HD3_COLUMNS)
    assert rows.tolist() == [[50, -77.5], [1000, -24]]


@pytest.mark.parametrize("text", ["amplitude,hd3\n50,-70\n", "amplitude_mvpp,hd3_dbc\n50,x\n",
                                  "amplitude_mvpp,hd3_dbc\n", "amplitude_mvpp,hd3_dbc\n50,nan\n"])
def test_read_csv_refuses(tmp_path, text):
    path = tmp_path / "hd3_model.csv"
    path.write_text(text)
    with pytest.raises(records.RecordError):
        records.read_csv(path, records.HD3_COLUMNS)


def test_missing_model_run_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no run"):
        records.model_records(tmp_path)


def test_printed_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("hd3_50mvpp_dbc = -77.024\nlow_p               =  2.7e-01 at=  5.3e-06\n")
    figures = records.read_figures(path)
    assert records.printed(figures, "hd3_50mvpp_dbc", path) == pytest.approx(-77.024)
    assert "low_p" not in figures
    with pytest.raises(records.RecordError):
        records.printed(figures, "hd3_100mvpp_dbc", path)


def test_read_columns_refuses_bad_line(tmp_path):
    path = tmp_path / "noise_density.txt"
    path.write_text(" frequency density_nv\n 1e3 232.1\n 1e4 nan\n")
    with pytest.raises(records.RecordError, match=":3:"):
        records.read_columns(path, ("frequency", "density_nv"))
