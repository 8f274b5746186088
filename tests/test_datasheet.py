import math
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from megamotioncolumn import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
FIRST_SAMPLE = [
    "first_sample,typ iph=100p,63.3,mV,schematic",
    "first_sample,typ iph=1n,63.2,mV,schematic",
    "first_sample,slow iph=100p,57.7,mV,schematic",
    "first_sample,fast iph=100p,72.3,mV,schematic",
    "first_sample,fast iph=1n,72.2,mV,schematic",
]


def write(path, text):
    path.write_text(text)
    return path


def table_line(text, name, condition):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == f"`{name}`" and cells[2] == condition:
            return dict(zip(["row", "figure", "condition", "limit", *datasheet.CORNERS, "source"], cells))
    raise AssertionError(f"no line for {name} at {condition}")


# missing rows

def test_missing_figure_is_printed_not_dropped(tmp_path):
    values = datasheet.read_values(write(tmp_path / "values.csv", HEADER + "\n".join(FIRST_SAMPLE) + "\n"))
    core4 = datasheet.read_values(write(tmp_path / "core4.csv", HEADER + "alpha,typ,0.958,,layout\n"))
    text = datasheet.specification_table(datasheet.specification_rows(),
                                         {"megamotioncolumn": values, "core4": core4})

    stepped = table_line(text, "first_sample", "1 nA")
    assert stepped["typ"] == "63.2 mV"
    assert stepped["slow"] == datasheet.MISSING
    assert stepped["fast"] == "72.2 mV"

    power = table_line(text, "power", "100 pA")
    assert power["typ"] == datasheet.MISSING
    assert power["slow"] == "" and power["fast"] == ""

    alpha = table_line(text, "alpha", "")
    assert alpha["typ"] == "0.958"
    assert alpha["slow"] == datasheet.MISSING


# garbled records

@pytest.mark.parametrize("text, message", [
    ("row;where;value\nfirst_sample;typ;63\n", "header"),
    (HEADER + "first_sample,typ iph=100p,sixty,mV,schematic\n", ":2: figure 'sixty'"),
    (HEADER + "first_sample,typ iph=100p,63.3,mV\n", ":2: expected 5 fields"),
    (HEADER + "first_sample,typ at 100 pA,63.3,mV,schematic\n", ":2: unreadable condition"),
    (HEADER + "first_sample,typ iph=100p,nan,mV,schematic\n", "not finite"),
    (HEADER, "holds no figures"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(write(tmp_path / "values.csv", text))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="values.csv: missing"):
        datasheet.read_values(tmp_path / "values.csv")


def test_missing_model_record_fails(tmp_path):
    for corner in ("typ", "fast"):
        shutil.copyfile(datasheet.FIGURES / f"model_{corner}.json", tmp_path / f"model_{corner}.json")
    with pytest.raises(datasheet.DatasheetError, match="model_slow.json: missing"):
        datasheet.read_models(tmp_path)


def test_garbled_model_record_fails(tmp_path):
    for corner in datasheet.CORNERS:
        shutil.copyfile(datasheet.FIGURES / f"model_{corner}.json", tmp_path / f"model_{corner}.json")
    write(tmp_path / "model_slow.json", '{"c_vs_vp_short": 1.7e-13}')
    with pytest.raises(datasheet.DatasheetError, match="model_slow.json: no block figure"):
        datasheet.read_models(tmp_path)


def test_record_with_a_file_missing_copies_nothing(tmp_path, capsys):
    spec = tmp_path / "run/megamotioncolumn/spec"
    spec.mkdir(parents=True)
    write(spec / "values.csv", HEADER + "\n".join(FIRST_SAMPLE) + "\n")
    target = tmp_path / "figures"
    status = datasheet.main(["record", "--from", str(tmp_path / "run"), "--figures", str(target),
                             "--commit", "0000000", "--date", "today"])
    assert status == 1
    assert "core4/spec/values.csv" in capsys.readouterr().err
    assert not target.exists()


def test_least_contrast_known_answers():
    # a first sample of six sigma for a 10% step is seen at 10% exactly
    assert datasheet.least_contrast(1.0, 6.0) == pytest.approx(0.1, rel=1e-12)
    # half the noise: ln(1 + c) halves
    assert datasheet.least_contrast(0.5, 6.0) == pytest.approx(math.sqrt(1.1) - 1.0, rel=1e-12)
    assert datasheet.least_contrast(0.8, 50.0) == pytest.approx(math.exp(4.8 * math.log(1.1) / 50.0) - 1.0)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.least_contrast(0.0, 50.0)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.least_contrast(0.8, -50.0)


# supply rejection

def supply_log(scale, check=0.05):
    lines = []
    for index, frequency in enumerate(datasheet.SUPPLY_FREQUENCIES):
        sampled = scale * 0.01 / (index + 1)
        readout = scale * 0.002 * 3 ** index
        lines += [f"psr_{frequency} = {sampled + readout:.6g}",
                  f"sampled_path_{frequency} = {sampled:.6g}",
                  f"readout_path_{frequency} = {readout:.6g}"]
    lines += [f"psr_max = {scale * 1.3:.6g}", "psr_max_at_hz = 90530"]
    if check is not None:
        lines.append(f"check_relative_error = {check}")
    return "\n".join(["supply figures are small-signal AC estimates", *lines, ""])


def write_supply_run(folder, check=0.05):
    for scale, corner in zip((1.0, 1.2, 0.9), datasheet.CORNERS):
        log = folder / "spec/supply" / corner / "run.log"
        log.parent.mkdir(parents=True)
        write(log, supply_log(scale, check))


def test_supply_record_reads_back_into_its_section(tmp_path):
    write_supply_run(tmp_path / "run")
    datasheet.record_supply(tmp_path / "run", tmp_path / "figures", commit="0000000")
    run, figures = datasheet.read_supply(tmp_path / "figures")
    assert run.startswith("`make supply`") and "commit 0000000" in run

    text = datasheet.supply_section(run, figures)
    assert "| 100 Hz | 0.012 | 0.0144 | 0.0108 | 0.01 | 0.002 |" in text
    assert "| 100 kHz |" in text
    assert "1.56 at 90530 Hz (slow)" in text
    assert "within 5% at every corner" in text
    assert "VPF" in text


def test_supply_run_without_its_transient_check_fails(tmp_path):
    write_supply_run(tmp_path / "run", check=None)
    with pytest.raises(datasheet.DatasheetError, match="no transient check"):
        datasheet.record_supply(tmp_path / "run", tmp_path / "figures", commit="0000000")
    assert not (tmp_path / "figures" / datasheet.SUPPLY_FILE).exists()


def test_supply_record_missing_a_corner_fails(tmp_path):
    write_supply_run(tmp_path / "run")
    datasheet.record_supply(tmp_path / "run", tmp_path / "figures", commit="0000000")
    path = tmp_path / "figures" / datasheet.SUPPLY_FILE
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("fast,")))
    with pytest.raises(datasheet.DatasheetError, match="no figure at fast, 100"):
        datasheet.read_supply(tmp_path / "figures")


# sequencer's flow figures

def test_flow_record_reads_back(tmp_path):
    write(tmp_path / datasheet.FLOW_FILE,
          "slack_slow_ns = 0.41\nslack_fast_ns = 0.15\nroute_violations = 0\npower_uw = 0.0896\n")
    assert datasheet.read_flow(tmp_path)["power_uw"] == pytest.approx(0.0896)


def test_flow_record_without_power_fails(tmp_path):
    write(tmp_path / datasheet.FLOW_FILE, "slack_slow_ns = 0.41\nslack_fast_ns = 0.15\nroute_violations = 0\n")
    with pytest.raises(datasheet.DatasheetError, match="no power_uw"):
        datasheet.read_flow(tmp_path)


def test_missing_flow_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_flow(tmp_path)
