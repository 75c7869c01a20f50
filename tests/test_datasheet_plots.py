import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402

LIBERTY = {"tt_27C_1v80": "sky130_fd_sc_hd__tt_025C_1v80", "ss_n40C_1v62": "sky130_fd_sc_hd__ss_n40C_1v60",
           "ss_125C_1v62": "sky130_fd_sc_hd__ss_100C_1v60", "ff_125C_1v98": "sky130_fd_sc_hd__ff_100C_1v95"}


def converter_run(folder, skip=()):
    for index, corner in enumerate(datasheet_plots.CORNERS):
        parts = {"comparator_power_uw": 40.0 + index, "samplers_power_uw": 2.0, "bank_drivers_power_uw": 1.3,
                 "reference_power_uw": 12.5, "logic_power_uw": 50.0}
        lines = ["level  +7.324 mV  code  514", f"power_uw = {sum(parts.values()):.3f}"]
        lines += [f"{name} = {value:.3f}" for name, value in parts.items() if name not in skip]
        lines.append(f"logic_liberty: {LIBERTY[corner]}")
        (folder / "spec/converter" / corner).mkdir(parents=True)
        (folder / "spec/converter" / corner / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def test_power_table_by_corner(tmp_path):
    runs = datasheet_plots.converter_runs(converter_run(tmp_path))
    table = datasheet_plots.power_table(runs, "the run of today").splitlines()
    assert table[0].startswith("Made by scripts/datasheet_plots.py from the run of today.")
    assert table[4] == "| tt_27C_1v80 | 40.0 | 2.0 | 1.3 | 12.5 | 50.0 | sky130_fd_sc_hd__tt_025C_1v80 | 105.8 |"
    assert table[7] == "| ff_125C_1v98 | 43.0 | 2.0 | 1.3 | 12.5 | 50.0 | sky130_fd_sc_hd__ff_100C_1v95 | 108.8 |"


def test_run_without_a_block_fails(tmp_path):
    with pytest.raises(SystemExit, match="samplers_power_uw"):
        datasheet_plots.converter_runs(converter_run(tmp_path, skip=["samplers_power_uw"]))


def test_power_table_goes_between_its_markers(tmp_path):
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(f"## Power\n\n{datasheet_plots.POWER_BEGIN}\nold\n{datasheet_plots.POWER_END}\n\nText.\n")
    datasheet_plots.write_table(datasheet, "new", datasheet_plots.POWER_BEGIN, datasheet_plots.POWER_END)
    assert datasheet.read_text() == f"## Power\n\n{datasheet_plots.POWER_BEGIN}\nnew\n{datasheet_plots.POWER_END}\n\nText.\n"
    datasheet.write_text("## Power\n")
    with pytest.raises(SystemExit):
        datasheet_plots.write_table(datasheet, "new", datasheet_plots.POWER_BEGIN, datasheet_plots.POWER_END)
