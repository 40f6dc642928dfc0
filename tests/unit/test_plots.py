# ==============================================================================
# test_plots.py   Datasheet plots from small run folders
# ==============================================================================

import os
import struct
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import addleak_constants as k  # noqa: E402
import plots  # noqa: E402

# tests/cases/transfer_sample.csv is a hand-written table in the format that
# make model will write (corner, range, temp_c, leakage_na, code, ideal_code).
# Its figures are made up and are not model output.
TRANSFER = os.path.join(os.path.dirname(__file__), "..", "cases", "transfer_sample.csv")

WAVE_NAMES = ["time", "v(dout)", "v(xdut.xanalog.node)", "v(xdut.xanalog.vref)"]
VALUES = """row,where,value,unit,netlist
estimate_L_typical,typical range=0 temp=85,-1.3486,%,schematic
estimate_L,typical range=0 temp=85,-1.3486,%,schematic
estimate_L,slow range=0 temp=85,4.54074,%,schematic
estimate_L,fast range=0 temp=85,-1.3486,%,schematic
estimate_H,typical range=1 temp=125,0.407214,%,schematic
estimate_H,slow range=1 temp=125,0.363126,%,schematic
estimate_H,fast range=1 temp=125,3.3317,%,schematic
mismatch_L,"typical range=0 temp=85, sigma of 16 samples",0.83,%,schematic
"""


# ------------------------------------------------------------------------------
# Small run folder
# ------------------------------------------------------------------------------
def write_wave(folder, names=WAVE_NAMES):
    os.makedirs(folder, exist_ok=True)
    lines = [" ".join(names)]
    start = k.CYCLE0_S + (plots.FIRST_CYCLE - 1) * k.PERIOD_S
    for step in range(200):
        when = start + step * 0.1e-6
        phase = (when - k.CYCLE0_S) % k.PERIOD_S
        dout = 1.8 if int((when - k.CYCLE0_S) / k.PERIOD_S) % 4 == 0 else 0.0
        node = 0.550 + 0.002 * (1.0 - phase / k.PERIOD_S)
        vref = 0.550 + (0.28 if phase < 0.2e-6 else 0.0)
        lines.append(" ".join("%.9g" % value for value in [when, dout, node, vref][:len(names)]))
    with open(os.path.join(folder, "loop_wave.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def make_run(tmp_path, values=VALUES):
    spec = tmp_path / "run" / "spec"
    write_wave(str(spec / "loop" / "typical_range_0_temp_85"))
    # signoff sim's folder names, for range H
    write_wave(str(spec / "loop" / "typical_range_1.0_temp_125.0"))
    for sample, error in ((1, -1.03), (2, 0.62)):
        folder = spec / "loop" / ("typical_range_0_temp_85_sample_%d" % sample)
        os.makedirs(folder)
        (folder / "post.log").write_text("count = 54\nerror_pct = %g\n" % error)
    (spec / "values.csv").write_text(values)
    os.makedirs(spec / "psrr" / "typical")
    (spec / "psrr" / "typical" / "psrr_curve.txt").write_text(
        " frequency rejection\n" + "".join(" %g %g\n" % (10.0 ** (step / 4), 99.0 - 2.0 * step)
                                           for step in range(29)))
    return str(tmp_path / "run")


def draw(run, out, *only, transfer=TRANSFER):
    arguments = ["--run", run, "--out", str(out), "--transfer", transfer]
    if only:
        arguments += ["--only"] + list(only)
    return plots.main(arguments)


def png_size(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# ------------------------------------------------------------------------------
# Good input
# ------------------------------------------------------------------------------
def test_every_plot_from_good_input(tmp_path):
    out = tmp_path / "plots"
    assert draw(make_run(tmp_path), out) == 0
    for name in ("node_dout_L", "node_dout_H", "estimate_error", "psrr", "code_transfer"):
        path = out / (name + ".png")
        assert png_size(path) == (640, 400)
        assert os.path.getsize(path) < 60000


def test_only_draws_the_plots_asked_for(tmp_path):
    out = tmp_path / "plots"
    run = str(tmp_path / "empty")
    assert draw(run, out, "code_transfer") == 0
    assert sorted(os.listdir(out)) == ["code_transfer.png"]


def test_estimate_error_reads_every_corner(tmp_path):
    data = plots.load_estimate_error(make_run(tmp_path), os.path.join(plots.ROOT, "signoff", "addleak.toml"))
    assert data["errors"]["L", "slow"] == pytest.approx(4.54074)
    assert data["errors"]["H", "fast"] == pytest.approx(3.3317)
    assert data["samples"]["L"] == [-1.03, 0.62]
    assert data["samples"]["H"] == []
    assert data["limits"] == [-10, 10]


# ------------------------------------------------------------------------------
# Missing or broken input
# ------------------------------------------------------------------------------
def failure(capsys, run, out, *only, transfer=TRANSFER):
    assert draw(run, out, *only, transfer=transfer) == 1
    return capsys.readouterr().err


def test_missing_values_file_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    os.remove(os.path.join(run, "spec", "values.csv"))
    assert "values.csv is missing" in failure(capsys, run, tmp_path / "plots", "estimate_error")


def test_missing_corner_fails(tmp_path, capsys):
    run = make_run(tmp_path, VALUES.replace("estimate_H,slow", "estimate_H,slower"))
    assert "loop.error_pct at slow range=1 temp=125" in failure(capsys, run, tmp_path / "plots", "estimate_error")


def test_unparsed_error_fails(tmp_path, capsys):
    run = make_run(tmp_path, VALUES.replace("3.3317", "3.3x"))
    assert "'3.3x' is not a number" in failure(capsys, run, tmp_path / "plots", "estimate_error")


def test_missing_wave_column_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    write_wave(os.path.join(run, "spec", "loop", "typical_range_0_temp_85"), WAVE_NAMES[:2] + WAVE_NAMES[3:])
    assert "has no column v(xdut.xanalog.node)" in failure(capsys, run, tmp_path / "plots", "node_dout_L")


def test_missing_loop_run_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    os.rename(os.path.join(run, "spec", "loop", "typical_range_1.0_temp_125.0"),
              os.path.join(run, "spec", "loop", "slow_range_1.0_temp_125.0"))
    assert "no loop run at typical range=1 temp=125" in failure(capsys, run, tmp_path / "plots", "node_dout_H")


def test_missing_psrr_curve_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    os.remove(os.path.join(run, "spec", "psrr", "typical", "psrr_curve.txt"))
    assert "psrr_curve.txt is missing" in failure(capsys, run, tmp_path / "plots", "psrr")


def test_sample_without_error_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    with open(os.path.join(run, "spec", "loop", "typical_range_0_temp_85_sample_2", "post.log"), "w") as handle:
        handle.write("count = 54\n")
    assert "holds no error_pct" in failure(capsys, run, tmp_path / "plots", "estimate_error")


def test_missing_transfer_file_fails(tmp_path, capsys):
    missing = str(tmp_path / "transfer.csv")
    assert "transfer.csv is missing" in failure(capsys, "run", tmp_path / "plots", "code_transfer", transfer=missing)


def test_transfer_without_code_column_fails(tmp_path, capsys):
    with open(TRANSFER) as handle:
        text = handle.read()
    broken = tmp_path / "transfer.csv"
    broken.write_text(text.replace(",code,", ",count,", 1))
    assert "has no column code" in failure(capsys, "run", tmp_path / "plots", "code_transfer", transfer=str(broken))


def test_transfer_with_unparsed_code_fails(tmp_path, capsys):
    with open(TRANSFER) as handle:
        lines = handle.read().splitlines()
    fields = lines[3].split(",")
    fields[4] = "n/a"
    lines[3] = ",".join(fields)
    broken = tmp_path / "transfer.csv"
    broken.write_text("\n".join(lines) + "\n")
    message = failure(capsys, "run", tmp_path / "plots", "code_transfer", transfer=str(broken))
    assert "line 4, code: 'n/a' is not a number" in message


def test_a_failure_writes_no_plot(tmp_path, capsys):
    out = tmp_path / "plots"
    missing = str(tmp_path / "transfer.csv")
    failure(capsys, make_run(tmp_path), out, transfer=missing)
    assert not os.path.exists(out) or os.listdir(out) == []
