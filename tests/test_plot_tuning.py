# =============================================================================
# test_plot_tuning.py   tuning table reader and plot
# =============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import plot_tuning  # noqa: E402

HEADER = " band_column    vcoarse_v      frequency_mhz \n"
COARSE = (0.4, 0.6375, 0.875, 1.1125, 1.35)


# -----------------------------------------------------------------------------
# Known table
# -----------------------------------------------------------------------------

def known_frequency(band, coarse):
    """Band 0 fastest, each band 10 % below the last, 40 % rise over vcoarse."""
    return 2000.0 * 0.9 ** band * (1 + 0.4 * (coarse - 0.4) / 0.95)


def write_known(path, rows=None):
    rows = rows if rows is not None else [(band, coarse, known_frequency(band, coarse))
                                          for band in range(16) for coarse in COARSE]
    with open(path, "w") as handle:
        handle.write(HEADER)
        for band, coarse, frequency in rows:
            handle.write(f" {band:.7e}  {coarse:.7e}  {frequency:.7e} \n")
    return path


def test_known_table_gives_its_curves(tmp_path):
    curves = plot_tuning.read_table(write_known(tmp_path / "tuning.txt"))
    assert sorted(curves) == list(range(16))
    coarse, frequency = curves[3]
    assert coarse == pytest.approx(list(COARSE))
    assert frequency == pytest.approx([known_frequency(3, value) for value in COARSE])
    assert curves[0][1][-1] == pytest.approx(2800.0)
    assert curves[15][1][0] == pytest.approx(2000.0 * 0.9 ** 15)


def test_rows_out_of_order_are_sorted_by_vcoarse(tmp_path):
    rows = [(band, coarse, known_frequency(band, coarse))
            for band in reversed(range(16)) for coarse in reversed(COARSE)]
    curves = plot_tuning.read_table(write_known(tmp_path / "tuning.txt", rows))
    coarse, frequency = curves[7]
    assert coarse == sorted(coarse)
    assert frequency[0] < frequency[-1]


def test_plot_draws_each_band_against_vcoarse(tmp_path):
    curves = plot_tuning.read_table(write_known(tmp_path / "tuning.txt"))
    figure = plot_tuning.plot(curves, "title", "caption")
    axes = figure.axes[0]
    bands = [line for line in axes.lines if line.get_label().startswith("band")]
    assert len(bands) == 16
    band_five = next(line for line in bands if line.get_label() == "band 5")
    assert list(band_five.get_xdata()) == pytest.approx(list(COARSE))
    assert list(band_five.get_ydata()) == pytest.approx([known_frequency(5, value) for value in COARSE])
    limits = sorted(line.get_ydata()[0] for line in axes.lines if not line.get_label().startswith("band"))
    assert limits == pytest.approx([500.0, 1000.0])


def test_command_writes_a_small_png_with_its_source_named(tmp_path):
    table = write_known(tmp_path / "tuning.txt")
    output = tmp_path / "tuning.png"
    assert plot_tuning.main([str(table), str(output), "--corner", "tt"]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 100_000


# -----------------------------------------------------------------------------
# Bad tables
# -----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    script = os.path.join(ROOT, "model", "plot_tuning.py")
    result = subprocess.run([sys.executable, script, str(tmp_path / "none.txt"),
                             str(tmp_path / "out.png"), "--corner", "tt"], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.png").exists()


@pytest.mark.parametrize("garble", ["header", "text", "short", "band", "zero", "nan", "missing", "repeat"])
def test_garbled_table_fails(tmp_path, garble):
    rows = [(band, coarse, known_frequency(band, coarse)) for band in range(16) for coarse in COARSE]
    path = tmp_path / "tuning.txt"
    write_known(path, rows)
    text = path.read_text().splitlines(keepends=True)
    if garble == "header":
        text[0] = " vcoarse_v band_column frequency_mhz\n"
    elif garble == "text":
        text[7] = text[7].replace("e+0", "x+0", 1)
    elif garble == "short":
        text[7] = " ".join(text[7].split()[:2]) + "\n"
    elif garble == "band":
        text[7] = " 1.6000000e+01" + text[7][14:]
    elif garble == "zero":
        text[7] = " ".join(text[7].split()[:2] + ["0.0"]) + "\n"
    elif garble == "nan":
        text[7] = " ".join(text[7].split()[:2] + ["nan"]) + "\n"
    elif garble == "missing":
        text = [line for line in text if not line.startswith(" 9.0000000e+00")]
    elif garble == "repeat":
        text[2] = text[1]
    path.write_text("".join(text))
    with pytest.raises(plot_tuning.TableError):
        plot_tuning.read_table(path)
    assert plot_tuning.main([str(path), str(tmp_path / "out.png"), "--corner", "tt"]) == 1
