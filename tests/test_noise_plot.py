import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model.bench import write_densities

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("noise_plot", ROOT / "doc" / "noise_plot.py")
noise_plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_plot)

FREQS = [100.0, 1000.0, 10000.0, 36000.0]
# flat densities: 1000, 300 and 200 nV/sqrt(Hz); int2's ota rises tenfold in power
KTC1, KTC2, OTA1 = 1e-12, 9e-14, 4e-14
OTA2 = [1e-15, 1e-15, 1e-14, 1e-14]


def known_csv(path, corner="ss_hot"):
    lines = ["# test", f"# corner = {corner}", "# temp_c = 85",
             "freq_hz,total_v2_hz,ktc_int1_v2_hz,ota_int1_v2_hz,ktc_int2_v2_hz,ota_int2_v2_hz"]
    for f, o2 in zip(FREQS, OTA2):
        lines.append(f"{f},{KTC1 + OTA1 + KTC2 + o2:.6e},{KTC1},{OTA1},{KTC2},{o2}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_csv_is_read_and_drawn(tmp_path):
    keys, freqs, total, parts = noise_plot.read(known_csv(tmp_path / "noise_density.csv"))
    assert keys["corner"] == "ss_hot" and keys["temp_c"] == "85"
    assert list(freqs) == FREQS
    assert parts[("ktc", "int1")] == pytest.approx([KTC1] * 4)
    assert parts[("ota", "int1")] == pytest.approx([OTA1] * 4)
    assert parts[("ota", "int2")] == pytest.approx(OTA2)
    # a flat 1e-12 V^2/Hz over 0.1 to 36 kHz: sqrt(1e-12 * 35900) V
    assert noise_plot.band_rms(freqs, parts[("ktc", "int1")]) == pytest.approx(np.sqrt(1e-12 * 35900))
    fig = noise_plot.figure(keys, freqs, total, parts)
    lines = fig.axes[0].lines
    assert lines[0].get_xdata() == pytest.approx([0.1, 1.0, 10.0, 36.0])
    assert lines[0].get_ydata() == pytest.approx(1e9 * np.sqrt(KTC1 + OTA1 + KTC2 + np.array(OTA2)), rel=1e-5)
    # largest first: int1 kT/C (1000 nV/sqrt(Hz)), int2 kT/C (300), int1 OTA (200)
    assert lines[1].get_ydata() == pytest.approx([1000.0] * 4)
    assert lines[2].get_ydata() == pytest.approx([300.0] * 4)
    assert lines[3].get_ydata() == pytest.approx([200.0] * 4)
    assert lines[1].get_label().startswith("int1 kT/C") and lines[3].get_label().startswith("int1 OTA")
    assert "ss_hot" in fig.axes[0].get_title() and "estimate" in fig.axes[0].get_title()


def test_main_writes_a_small_png(tmp_path):
    png = tmp_path / "noise.png"
    assert noise_plot.main([str(known_csv(tmp_path / "n.csv")), str(png)]) == 0
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 60e3
    # 6 x 3.2 inches at 100 dpi
    assert int.from_bytes(data[16:20], "big") == 600 and int.from_bytes(data[20:24], "big") == 320


def test_the_bench_writes_what_the_plot_reads(tmp_path):
    freqs = np.linspace(100.0, 36e3, 5)
    per = {"int1": (np.full(5, KTC1), np.full(5, OTA1)), "int2": (np.full(5, KTC2), np.linspace(1e-15, 1e-14, 5))}
    path = tmp_path / "noise_density.csv"
    write_densities(path, freqs, per, "ss_hot", 85.0)
    keys, back, total, parts = noise_plot.read(path)
    assert keys == {"corner": "ss_hot", "temp_c": "85"}
    assert back == pytest.approx(freqs)
    assert total == pytest.approx(KTC1 + OTA1 + KTC2 + per["int2"][1], rel=1e-6)
    assert parts[("ota", "int2")] == pytest.approx(per["int2"][1], rel=1e-6)


def garble(text):
    header = "freq_hz,total_v2_hz,ktc_int1_v2_hz,ota_int1_v2_hz,ktc_int2_v2_hz,ota_int2_v2_hz"
    return {
        "short row": text.rstrip("\n").rsplit(",", 1)[0] + "\n",
        "word": text.replace("1e-12", "loud", 1),
        "swapped total": text.replace(header, "freq_hz,ktc_int1_v2_hz,total_v2_hz,ota_int1_v2_hz,"
                                              "ktc_int2_v2_hz,ota_int2_v2_hz"),
        "twice total": "\n".join(line if line.startswith(("#", "f")) else
                                 ",".join([line.split(",")[0], str(2 * float(line.split(",")[1]))]
                                          + line.split(",")[2:]) for line in text.splitlines()),
        "no corner": text.replace("# corner = ss_hot\n", ""),
        "short band": "\n".join(line for line in text.splitlines() if not line.startswith("36000")),
        "negative": text.replace(f",{OTA1}", f",-{OTA1}"),
        "empty": "",
    }


def test_missing_or_garbled_csv_fails(tmp_path, capsys):
    text = known_csv(tmp_path / "good.csv").read_text()
    for name, broken in garble(text).items():
        path = tmp_path / "broken.csv"
        path.write_text(broken)
        with pytest.raises(noise_plot.CsvError):
            noise_plot.read(path)
        png = tmp_path / "broken.png"
        assert noise_plot.main([str(path), str(png)]) == 1, name
        assert not png.exists()
        assert "doc/noise_plot.py: " in capsys.readouterr().err
    assert noise_plot.main([str(tmp_path / "absent.csv"), str(tmp_path / "x.png")]) == 1
    assert "absent.csv" in capsys.readouterr().err
