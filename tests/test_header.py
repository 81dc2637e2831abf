# ==============================================================================
# test_header.py      Header reading and its refusals
# ==============================================================================

import copy
import gzip
import re

import pytest

from strobewave import build, header as headers
from strobewave.header import HeaderError

DELAY_TEMPLATE = re.compile(r"  lu_table_template \(delay_template_7x7\) \{.*?\}\n", re.DOTALL)


# ------------------------------------------------------------------------------
# The shipped header
# ------------------------------------------------------------------------------

def test_grid(header):
    slews, loads = header.template("delay").indices
    assert slews == [5, 10, 20, 40, 80, 160, 320]
    assert loads == [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
    assert header.template("constraint").indices == [slews, slews]


def test_thresholds(header):
    for edge in ("rise", "fall"):
        assert header.thresholds[f"input_threshold_pct_{edge}"] == 50
        assert header.thresholds[f"output_threshold_pct_{edge}"] == 50
        assert header.thresholds[f"slew_lower_threshold_pct_{edge}"] == 10
        assert header.thresholds[f"slew_upper_threshold_pct_{edge}"] == 90
    assert header.fraction("output_threshold_pct_rise") == 0.5


def test_units(header):
    assert header.units["time_unit"] == "1ps"
    assert header.unit_scale["time_unit"] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert header.units["capacitive_load_unit"] == [1.0, "ff"]
    assert header.unit_scale["capacitive_load_unit"] == pytest.approx(1e-15, rel=1e-9, abs=0)
    assert header.unit_scale["voltage_unit"] == 1.0
    assert header.vdd == 0.7
    assert header.temperature == 25


def test_header_part_reads_alone(tmp_path, header, header_part):
    path = tmp_path / "part.lib"
    path.write_text(header_part)
    assert headers.read_header(path).thresholds == header.thresholds


# ------------------------------------------------------------------------------
# Missing parts
# ------------------------------------------------------------------------------

def test_missing_delay_template(tmp_path, header_part):
    path = tmp_path / "nodelay.lib"
    path.write_text(DELAY_TEMPLATE.sub("", header_part, count=1))
    with pytest.raises(HeaderError, match="no delay template"):
        headers.read_header(path)


def test_missing_constraint_template(edited_header):
    path = edited_header("lu_table_template (constraint_template_7x7)",
                         "lu_table_template_unused (constraint_template_7x7)")
    with pytest.raises(HeaderError, match="no constraint template"):
        headers.read_header(path)


def test_two_delay_templates(tmp_path, header_part):
    second = DELAY_TEMPLATE.search(header_part).group(0).replace("delay_template_7x7", "delay_copy")
    path = tmp_path / "twodelay.lib"
    path.write_text(header_part.replace("  lu_table_template (mpw", second + "  lu_table_template (mpw"))
    with pytest.raises(HeaderError, match="more than one delay template"):
        headers.read_header(path)


def test_missing_threshold(edited_header):
    path = edited_header("  slew_upper_threshold_pct_rise : 90;\n", "")
    with pytest.raises(HeaderError, match="lacks slew_upper_threshold_pct_rise"):
        headers.read_header(path)


def test_missing_index(edited_header):
    path = edited_header('    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");\n', "",
                         group="delay_template_7x7")
    with pytest.raises(HeaderError, match="delay_template_7x7 lacks index_2"):
        headers.read_header(path)


def test_missing_file(tmp_path):
    with pytest.raises(HeaderError, match="header file missing"):
        headers.read_header(tmp_path / "absent.lib")


# ------------------------------------------------------------------------------
# Garbled values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, group, named", [
    ("nom_voltage : 0.7;", "nom_voltage : 0.7x;", None, "nom_voltage"),
    ("nom_temperature : 25;", "nom_temperature : 25C;", None, "nom_temperature"),
    ('"0.72, 1.44', '"abc, 1.44', "delay_template_7x7", "delay_template_7x7 index_2"),
    ('"0.72, 1.44', '"0.72, 1.4.4', "delay_template_7x7", "delay_template_7x7 index_2"),
    ('time_unit : "1ps"', 'time_unit : "1qs"', None, "time_unit"),
    ("capacitive_load_unit (1,ff)", "capacitive_load_unit (1,xf)", None, "capacitive_load_unit"),
    ("voltage_map (VDD, 0.7);", "voltage_map (VDD, 0.7x);", None, "voltage_map"),
])
def test_garbled_number(edited_header, old, new, group, named):
    with pytest.raises(HeaderError, match=named):
        headers.read_header(edited_header(old, new, group))


@pytest.mark.parametrize("value", ["0", "100", "-5"])
def test_threshold_out_of_range(edited_header, value):
    path = edited_header("slew_upper_threshold_pct_fall : 90;", f"slew_upper_threshold_pct_fall : {value};")
    with pytest.raises(HeaderError, match="not a percentage"):
        headers.read_header(path)


def test_threshold_just_inside_range(edited_header):
    path = edited_header("slew_upper_threshold_pct_fall : 90;", "slew_upper_threshold_pct_fall : 99.9;")
    assert headers.read_header(path).thresholds["slew_upper_threshold_pct_fall"] == 99.9


@pytest.mark.parametrize("index", ["5, 20, 10, 40, 80, 160, 320", "5, 10, 10, 40, 80, 160, 320"])
def test_index_not_increasing(edited_header, index):
    path = edited_header('"5, 10, 20, 40, 80, 160, 320"', f'"{index}"', group="delay_template_7x7")
    with pytest.raises(HeaderError, match="index_1 is not increasing"):
        headers.read_header(path)


def test_unparsable(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text("library (broken) {\n  nom_voltage : ;\n")
    with pytest.raises(HeaderError, match="does not parse"):
        headers.read_header(path)


# ------------------------------------------------------------------------------
# Driver waveform rows
# ------------------------------------------------------------------------------

def test_waveform_rows(header):
    times, voltages = header.waveform("rise").edge(320)
    assert voltages[0] == 0 and voltages[-1] == 1
    assert times[-1] == 426

    # between rows, the shape scaled: the kit's rows are proportional to slew
    five, _ = header.waveform("fall").edge(5)
    seven, _ = header.waveform("fall").edge(7)
    assert list(seven) == pytest.approx([time * 7 / 5 for time in five])
    last, _ = header.waveform("rise").edge(250)
    assert last[-1] == pytest.approx(426 * 250 / 320)
    assert last[8] == pytest.approx(136 * 250 / 320)


@pytest.mark.parametrize("slew", [4.9, 320.5, 0])
def test_waveform_outside_rows(header, slew):
    with pytest.raises(HeaderError, match=f"slew {slew:g} lies outside"):
        header.waveform("fall").edge(slew)


# ------------------------------------------------------------------------------
# Power templates
# ------------------------------------------------------------------------------

def test_power_templates(header):
    slews, loads = header.template("delay").indices
    assert header.template("power").indices == [slews, loads]
    assert header.template("passive_power").indices == [slews]
    assert header.template("power").kind == "power_lut_template"


def test_missing_passive_power_template(edited_header):
    path = edited_header("power_lut_template (passive_power_template_7x1)",
                         "power_lut_template_unused (passive_power_template_7x1)")
    with pytest.raises(HeaderError, match="no passive_power template"):
        headers.read_header(path)


# ------------------------------------------------------------------------------
# Axes of one cell
# ------------------------------------------------------------------------------

CELLS = "axes_cells.lib"
SMALL_LOADS = [0.5, 1, 2]
LARGE_LOADS = [1, 2, 4]
SLEWS = [4, 8, 16]


@pytest.fixture
def edited_cells(tmp_path, cases):
    """Writes the two-cell case with edits inside one cell group and returns its path."""
    def write(cell, *edits):
        text = (cases / CELLS).read_text()
        start = text.index(f"cell ({cell}) {{")
        end = text.index("\n  cell (", start + 1) if "\n  cell (" in text[start + 1:] else len(text)
        block = text[start:end]
        for old, new in edits:
            assert block.count(old) == 1, f"'{old}' is not in {cell} once"
            block = block.replace(old, new)
        path = tmp_path / "cells.lib"
        path.write_text(text[:start] + block + text[end:])
        return path
    return write


def test_each_cell_its_own_axes(cases):
    small = headers.read_header(cases / CELLS, cell="SMALLx1")
    large = headers.read_header(cases / CELLS, cell="LARGEx2")
    for role in ("delay", "power"):
        assert small.template(role).indices == [SLEWS, SMALL_LOADS]
        assert large.template(role).indices == [SLEWS, LARGE_LOADS]
    assert small.template("constraint").indices == [SLEWS, SLEWS]
    assert small.template("passive_power").indices == [SLEWS]
    assert small.template("pulse_width").indices == [SLEWS]
    assert small.cell == "SMALLx1" and large.cell == "LARGEx2"


def test_missing_role_keeps_template(cases):
    large = headers.read_header(cases / CELLS, cell="LARGEx2")
    assert large.axes_source == {"delay": "cell", "constraint": "template", "power": "cell",
                                 "passive_power": "cell", "pulse_width": "template"}
    assert large.template("constraint").indices == [SLEWS, SLEWS]
    record = large.axes_record()
    assert record["delay"] == {"source": "cell", "index_1": SLEWS, "index_2": LARGE_LOADS}
    assert record["pulse_width"] == {"source": "template", "index_1": SLEWS}


def test_missing_index_takes_template(cases, edited_cells):
    # SMALLx1's rise_transition and LARGEx2's passive power carry no index of their own
    small = headers.read_header(cases / CELLS, cell="SMALLx1")
    assert small.template("delay").indices[1] == SMALL_LOADS
    assert headers.read_header(cases / CELLS, cell="LARGEx2").template("passive_power").indices == [SLEWS]

    # without it, LARGEx2's rise_transition falls back to the template loads and disagrees
    path = edited_cells("LARGEx2", ('        rise_transition (clock_to_q_3x3) {\n'
                                    '          index_1 ("4, 8, 16");\n'
                                    '          index_2 ("1, 2, 4");\n',
                                    '        rise_transition (clock_to_q_3x3) {\n'
                                    '          index_1 ("4, 8, 16");\n'))
    with pytest.raises(HeaderError, match=r"delay tables on two axes, index_2 \(1, 2, 4\) .* "
                                          r"and \(0\.5, 1, 2\)"):
        headers.read_header(path, cell="LARGEx2")


def test_template_names_kept(cases):
    library = headers.read_header(cases / CELLS)
    large = headers.for_cell(library, "LARGEx2")
    for role in headers.ROLES:
        assert large.template(role).name == library.template(role).name
        assert large.template(role).kind == library.template(role).kind
    assert large.template("delay").name == "clock_to_q_3x3"


def test_library_templates_unchanged(cases):
    library = headers.read_header(cases / CELLS)
    before = copy.deepcopy(library.templates)
    large = headers.for_cell(library, "LARGEx2")
    assert large.templates == before and library.templates == before
    assert large.templates["clock_to_q_3x3"].indices == [SLEWS, SMALL_LOADS]
    assert library.template("delay").indices == [SLEWS, SMALL_LOADS]
    assert library.cell == "" and set(library.axes_source) == set()
    assert {entry["source"] for entry in library.axes_record().values()} == {"template"}


def test_absent_cell(cases):
    with pytest.raises(HeaderError, match=r"cell 'SMALLx3' is not in axes_cells\.lib; "
                                          r"nearest cells of the file: SMALLx1"):
        headers.read_header(cases / CELLS, cell="SMALLx3")
    with pytest.raises(HeaderError, match="cell 'nokit' is not in .* none close"):
        headers.read_header(cases / CELLS, cell="nokit")


def test_cell_held_twice(tmp_path, cases):
    text = (cases / CELLS).read_text()
    path = tmp_path / "twice.lib"
    path.write_text(text.replace("  cell (LARGEx2) {", "  cell (SMALLx1) {"))
    with pytest.raises(HeaderError, match="holds cell SMALLx1 2 times"):
        headers.read_header(path, cell="SMALLx1")


def test_tables_on_two_axes(edited_cells):
    path = edited_cells("LARGEx2", ('''        cell_fall (clock_to_q_3x3) {
          index_1 ("4, 8, 16");
          index_2 ("1, 2, 4");''', '''        cell_fall (clock_to_q_3x3) {
          index_1 ("4, 8, 16");
          index_2 ("1, 2, 4.001");'''))
    with pytest.raises(HeaderError, match=r"cell LARGEx2 has delay tables on two axes, "
                                          r"index_2 \(1, 2, 4\) in pin \(Q\) .* cell_rise .* "
                                          r"and \(1, 2, 4.001\) in pin \(QN\) .* cell_fall"):
        headers.read_header(path, cell="LARGEx2")


def test_same_axes_written_apart(edited_cells):
    path = edited_cells("LARGEx2", ('''        cell_fall (clock_to_q_3x3) {
          index_1 ("4, 8, 16");
          index_2 ("1, 2, 4");''', '''        cell_fall (clock_to_q_3x3) {
          index_1 ("4.0, 8, 16");
          index_2 ("1.0,2, 4.000");'''))
    assert headers.read_header(path, cell="LARGEx2").template("delay").indices == [SLEWS, LARGE_LOADS]


@pytest.mark.parametrize("index, named", [
    ('"1, x2, 4"', "'x2' is not a number"),
    ('"1, 2.2.2, 4"', "'2.2.2' is not a number"),
    ('""', "index_2 is empty"),
    ('"1,,4"', "index_2 holds an empty item"),
    ('"1, 2, 4,"', "index_2 holds an empty item"),
    ('"1, 2, 2"', "index_2 is not increasing"),
    ('"1, 4, 2"', "index_2 is not increasing"),
    ('"1, 2", "4"', "index_2 is not one quoted list"),
])
def test_garbled_cell_index(edited_cells, index, named):
    path = edited_cells("LARGEx2", ('''        cell_rise (clock_to_q_3x3) {
          index_1 ("4, 8, 16");
          index_2 ("1, 2, 4");''', f'''        cell_rise (clock_to_q_3x3) {{
          index_1 ("4, 8, 16");
          index_2 ({index});'''))
    with pytest.raises(HeaderError, match=rf"cell LARGEx2 pin \(Q\) .* cell_rise .*{named}"):
        headers.read_header(path, cell="LARGEx2")


def test_values_never_read(edited_cells):
    path = edited_cells("LARGEx2",
                        ('values ("20, 21, 22", "23, 24, 25", "26, 27, 28");', 'values ("2, 1");'),
                        ('values ("0.31, 0.32, 0.33");', 'values ("none, of, this");'))
    large = headers.read_header(path, cell="LARGEx2")
    assert large.template("delay").indices == [SLEWS, LARGE_LOADS]
    assert large.template("passive_power").indices == [SLEWS]


def test_scalar_table_skipped(cases):
    assert "rise_power (scalar)" in (cases / CELLS).read_text()
    assert headers.read_header(cases / CELLS, cell="SMALLx1").axes_source["power"] == "cell"


def test_unknown_table_template(edited_cells):
    path = edited_cells("SMALLx1", ("rise_power (scalar)", "rise_power (energy_5x5)"))
    with pytest.raises(HeaderError, match="names template energy_5x5, which the header lacks"):
        headers.read_header(path, cell="SMALLx1")


def test_index_past_variables(edited_cells):
    path = edited_cells("SMALLx1", ('          values ("31, 32, 33");',
                                    '          index_2 ("4, 8, 16");\n          values ("31, 32, 33");'))
    with pytest.raises(HeaderError, match="has index_2, past the variables of pulse_3"):
        headers.read_header(path, cell="SMALLx1")


def test_brace_in_comment_or_string(edited_cells):
    path = edited_cells("LARGEx2", ("    area : 0.2;", '    area : 0.2;\n    /* } */\n    comment : "}";'))
    assert headers.read_header(path, cell="LARGEx2").template("delay").indices[1] == LARGE_LOADS


def test_cell_group_not_closed(tmp_path, cases):
    text = (cases / CELLS).read_text()
    path = tmp_path / "open.lib"
    path.write_text(text[:text.index("    pin (QN) {")])
    with pytest.raises(HeaderError, match="the group of cell LARGEx2 is not closed"):
        headers.read_header(path, cell="LARGEx2")


def test_cell_group_does_not_parse(edited_cells):
    path = edited_cells("LARGEx2", ("    area : 0.2;", "    area 0.2;"))
    with pytest.raises(HeaderError, match="the group of cell LARGEx2 does not parse"):
        headers.read_header(path, cell="LARGEx2")


def test_gzipped(tmp_path, cases):
    path = tmp_path / "cells.lib.gz"
    path.write_bytes(gzip.compress((cases / CELLS).read_bytes()))
    large = headers.read_header(path, cell="LARGEx2")
    assert large.template("delay").indices == [SLEWS, LARGE_LOADS]
    assert headers.cell_axes(path, "SMALLx1", large.templates)["power"] == [SLEWS, SMALL_LOADS]


def test_gzip_broken(tmp_path, cases):
    path = tmp_path / "cells.lib.gz"
    path.write_bytes(gzip.compress((cases / CELLS).read_bytes())[:-40])
    with pytest.raises(HeaderError, match="cells.lib.gz: cannot be read"):
        headers.read_header(path, cell="LARGEx2")
    path.write_bytes((cases / CELLS).read_bytes())
    with pytest.raises(HeaderError, match="cannot be read"):
        headers.read_header(path)


# ------------------------------------------------------------------------------
# Axes of shipped cells
# ------------------------------------------------------------------------------

TEMPLATE_LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
X4_LOADS = [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16]


def test_shipped_cell_axes(header):
    large = headers.for_cell(header, "DFFHQx4_ASAP7_75t_R")
    small = headers.for_cell(header, "DFFHQNx1_ASAP7_75t_R")
    for role in ("delay", "power"):
        assert large.template(role).indices[1] == X4_LOADS
        assert small.template(role).indices[1] == TEMPLATE_LOADS
        assert large.template(role).indices[0] == header.template(role).indices[0]
        assert large.template(role).name == header.template(role).name
    assert header.template("delay").indices[1] == TEMPLATE_LOADS
    assert large.axes_source["delay"] == "cell"


def test_shipped_cell_absent(kit):
    with pytest.raises(HeaderError, match="cell 'nokit' is not in asap7sc7p5t_SEQ_RVT_TT"):
        headers.read_header(kit.header("tt"), cell="nokit")


def test_prepare_takes_cell_axes(tmp_path):
    _, header, cell, _ = build.prepare("DFFHQx4", "tt", tmp_path)
    assert header.cell == cell.kit_cell == "DFFHQx4_ASAP7_75t_R"
    assert header.template("delay").indices[1] == X4_LOADS
    assert header.axes_record()["power"]["index_2"] == X4_LOADS
