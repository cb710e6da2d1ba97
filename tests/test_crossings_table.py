"""Crossings page tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import crossings_table  # noqa: E402
from crossings_table import LogError  # noqa: E402

CASES = ROOT / "tests/cases/crossings"
GARBLED = ROOT / "tests/cases/crossings_garbled"
CONFIGURATION = ROOT / "crossings/ctdsm_crossings.toml"


def table_rows(text, bench):
    """The cells of one bench's table, by stub, as lists in column order."""
    section = text.split(f"\n{bench}\n{'-' * len(bench)}\n", 1)[1]
    rows = {}
    stub = None
    for line in section.splitlines():
        if line.startswith("   * - "):
            stub = line.removeprefix("   * - ")
            rows[stub] = []
        elif line.startswith("     - ") and stub is not None:
            rows[stub].append(line.removeprefix("     - "))
        elif line and not line.startswith(" ") and stub is not None:
            break
    return rows


def test_known_figures_and_verdicts_reach_the_page():
    logs = [CASES / "startup.ss_cold_low.log", CASES / "startup.ff_hot_low.log"]
    text, runs = crossings_table.page(logs, CONFIGURATION)
    rows = table_rows(text, "startup")
    print("startup table:", rows)

    # keep the columns in the order of the logs
    assert rows["Crossing"] == ["ss_cold_low", "ff_hot_low"]
    assert rows["vcm_v"] == ["0.89777", "0.8981"]
    assert rows["settle_us"] == ["0.53237", "1.3125"]
    assert rows["settle_enable_us"] == ["0.53237", "1.2107..1.3125"]
    assert rows["ib_dac_ua"] == ["10.191", "not printed"]

    # give each verdict with its figure and limit
    assert rows["row bias_startup"] == [
        "met on the schematic: 0.53237 us (at most 1.5)",
        "met on the schematic: 1.3125 us (at most 1.5)",
    ]
    assert rows["row bias_settle_fast"][1] == "missed on the schematic: 1.3125 us (at most 0.8)"
    assert rows["row bias_ramp"][0] == "not judged"
    assert rows["row bias_ramp"][1].startswith("not measured: 1 of 1 runs gave no value")
    assert rows["Result"] == ["ran, every row met", "ran, not met: bias_settle_fast, bias_ramp"]

    # name the command and both commits
    assert "signoff sim crossings/ctdsm_crossings.toml startup --corner CROSSING --samples 0" in text
    assert rows["Commit"] == ["35bb479c5ca7", "0123456789ab"]


def test_failed_runs_name_their_cause():
    names = ["ss_cold_low", "ff_hot_low", "ss_lowrc_cold", "ss_lowrc_hot"]
    logs = [CASES / f"comp_delay.{name}.log" for name in names] + [CASES / "comp_delay.ff_highrc_hot.log"]
    text, runs = crossings_table.page(logs, CONFIGURATION)
    rows = table_rows(text, "comp_delay")
    print("comp_delay results:", rows["Result"])

    # every failure says why, and none reads as a pass or a blank
    assert rows["Result"][0].startswith("failed: ngspice: Error: unknown subckt")
    assert rows["Result"][1] == "failed: the log is empty"
    assert rows["Result"][2] == "failed: the run did not finish (no exit status in the log)"
    assert rows["Result"][3] == "failed: there is no corner ss_lowrc_hot; there are tt, ss_hot, ss_cold, ff_cold"
    assert rows["Result"][4] == "failed: no log was written"
    assert rows["row comp_clk_to_q"][0].startswith("not measured:")
    for entries in rows.values():
        assert all(entry.strip() for entry in entries)
        assert not any(entry.startswith("met") for entry in entries)


def test_nonzero_exit_with_every_row_met_fails(tmp_path):
    log = tmp_path / "startup.ss_cold_low.log"
    log.write_text((CASES / "startup.ss_cold_low.log").read_text().replace("exit: 0", "exit: 1"))
    run = crossings_table.read_log(log)
    print("result:", run.result())
    assert run.result() == "failed: signoff sim exited with status 1"


@pytest.mark.parametrize("name", ["startup.ss_cold_low", "startup.ff_hot_low", "startup.ss_lowrc_cold"])
def test_garbled_line_fails_loudly(name, tmp_path):
    print("reading garbled", name)
    with pytest.raises(LogError, match=f"{name}.log:"):
        crossings_table.read_log(GARBLED / f"{name}.log")

    # write no page at all
    output = tmp_path / "crossings.rst"
    status = crossings_table.main([str(GARBLED / f"{name}.log"), "-o", str(output), "--crossings", str(CONFIGURATION)])
    assert status == 1
    assert not output.exists()


def test_run_without_rows_is_not_a_pass(tmp_path):
    log = tmp_path / "startup.ss_cold_low.log"
    log.write_text("\n".join(line for line in (CASES / "startup.ss_cold_low.log").read_text().splitlines()
                             if not line.startswith("row ")))
    run = crossings_table.read_log(log)
    print("result:", run.result())
    assert run.result() == "ran, no row judged"


def test_log_without_command_fails(tmp_path):
    log = tmp_path / "startup.ss_cold_low.log"
    log.write_text("\n".join(line for line in (CASES / "startup.ss_cold_low.log").read_text().splitlines()
                             if not line.startswith("command: ")))
    with pytest.raises(LogError, match="command"):
        crossings_table.read_log(log)


def test_page_lists_every_crossing(tmp_path):
    output = tmp_path / "crossings.rst"
    status = crossings_table.main([str(CASES / "startup.ss_cold_low.log"), "-o", str(output),
                                   "--crossings", str(CONFIGURATION)])
    assert status == 0
    text = output.read_text()
    print(text[:400])
    assert text.startswith(".. Generated by scripts/crossings_table.py")
    crossings = table_rows(text.replace("Crossings\n=========", "crossings\n---------"), "crossings")
    assert crossings["Crossing"] == ["Transistors", "Supply", "Temperature", "Resistors", "Capacitors"]
    assert crossings["ss_cold_low"] == ["ss", "1.62 V", "-40 C", "typical", "typical"]
    assert crossings["ff_highrc_hot"] == ["ff", "1.8 V", "105 C", "high", "high"]
    assert len(crossings) == 7
