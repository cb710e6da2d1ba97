"""DAC unit currents of the modulator bench"""

import os
from pathlib import Path

import pytest

from measure import dac_unit
from measure.__main__ import DAC_ALIASES, DAC_COLUMNS, MODULATOR_COLUMNS, modulator_table
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CORNER = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
          "corners/tt.spice", "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice"]


def test_unit_line_reads_the_dac_units():
    model, sizes = dac_unit.unit_line(ROOT / "circuits/ctdsm_dac.spice", "xmp_u1")
    assert model == "sky130_fd_pr__pfet_01v8_lvt" and "w=8" in sizes.split() and "l=7" in sizes.split()
    model, sizes = dac_unit.unit_line(ROOT / "circuits/ctdsm_dac.spice", "xmn_u1")
    assert model == "sky130_fd_pr__nfet_01v8" and "w=5" in sizes.split() and "l=10" in sizes.split()
    with pytest.raises(MeasureError):
        dac_unit.unit_line(ROOT / "circuits/ctdsm_dac.spice", "xmp_none")
    with pytest.raises(MeasureError):
        dac_unit.unit_line(ROOT / "circuits/absent.spice", "xmp_u1")


def test_unit_line_refuses_a_device_without_four_terminals(tmp_path):
    schematic = tmp_path / "dac.spice"
    schematic.write_text("xmp_u1 psrc pgate vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=7\n")
    with pytest.raises(MeasureError):
        dac_unit.unit_line(schematic, "xmp_u1")


def test_read_currents_in_order_and_refuses_gaps():
    text = "unit_source_0 = 5e-06\nunit_sink_0 = 4e-06\nunit_source_1 = 6e-06\nunit_sink_1 = 3e-06\n"
    assert dac_unit.read_currents(text, 2) == [(5e-6, 4e-6), (6e-6, 3e-6)]
    with pytest.raises(MeasureError):
        dac_unit.read_currents(text, 3)
    with pytest.raises(MeasureError):
        dac_unit.read_currents(text.replace("4e-06", "nan"), 2)
    with pytest.raises(MeasureError):
        dac_unit.read_currents(text.replace("4e-06", "-4e-06"), 2)
    with pytest.raises(MeasureError):
        dac_unit.read_currents(text.replace("6e-06", "six"), 2)


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(str(v) for v in row) for row in rows) + "\n")


def test_modulator_table_joins_the_dac_nets_under_either_name(tmp_path):
    main_names = [name for name in MODULATOR_COLUMNS]
    write(tmp_path / "modulator.txt", main_names, [[0.0] + [1.0] * (len(main_names) - 1),
                                                   [1e-9] + [2.0] * (len(main_names) - 1)])
    extracted = ["time"] + [DAC_ALIASES[column] for column in DAC_COLUMNS]
    write(tmp_path / "dac.txt", extracted, [[0.0, 0.7, 1.4, 0.6, 0.3], [1e-9, 0.8, 1.5, 0.5, 0.2]])
    table = modulator_table(tmp_path)
    assert list(table["xdut.xcore.xdac.pgate"]) == [0.7, 0.8] and list(table["xdut.xcore.xdac.nsrc"]) == [0.3, 0.2]
    assert list(table["v(clk)"]) == [1.0, 2.0]
    # the schematic's names read the same
    write(tmp_path / "dac.txt", ["time"] + DAC_COLUMNS, [[0.0, 0.7, 1.4, 0.6, 0.3], [1e-9, 0.8, 1.5, 0.5, 0.2]])
    assert list(modulator_table(tmp_path)["xdut.xcore.xdac.psrc"]) == [1.4, 1.5]
    # another time scale, a missing net or a missing file fails
    write(tmp_path / "dac.txt", ["time"] + DAC_COLUMNS, [[0.0, 0.7, 1.4, 0.6, 0.3], [2e-9, 0.8, 1.5, 0.5, 0.2]])
    with pytest.raises(MeasureError):
        modulator_table(tmp_path)
    write(tmp_path / "dac.txt", ["time"] + DAC_COLUMNS[:3], [[0.0, 0.7, 1.4, 0.6], [1e-9, 0.8, 1.5, 0.5]])
    with pytest.raises(MeasureError):
        modulator_table(tmp_path)
    (tmp_path / "dac.txt").unlink()
    with pytest.raises(MeasureError):
        modulator_table(tmp_path)


def test_unit_currents_of_the_kit_devices(tmp_path):
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT must name the kit"
    models = Path(kit) / "sky130A/libs.tech/combined"
    switches = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
    header = [f".param {switch}" for switch in switches] + [f".include {models / name}" for name in CORNER]
    (tmp_path / "run.sp").write_text("* run at tt\n" + "\n".join(header + [".temp 27", ".param vdd=1.8"])
                                     + "\n.include cells.spice\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    # the source at 0.9 V and 1.0 V of gate drive, the sink at 0.7 V and 0.8 V on its gate
    points = [(0.9, 1.4, 0.7, 0.3), (0.8, 1.4, 0.8, 0.3), (0.9, 1.4, 0.7, 0.3)]
    currents = dac_unit.unit_currents(tmp_path, points, root=ROOT)
    (source_low, sink_low), (source_high, sink_high), again = currents
    # a source unit carries near a seventh of the 34.5 uA source at 0.9 V of drive, more with more drive,
    # and the same again at the same point
    assert 3e-6 < source_low < 7e-6 and 0.5e-6 < sink_low < 5e-6
    assert 1.1 < source_high / source_low < 2.0
    assert 1.1 < sink_high / sink_low < 3.0
    assert again == pytest.approx((source_low, sink_low), rel=1e-6)
