# ==============================================================================
# test_header.py      Header reading and its refusals
# ==============================================================================

import re

import pytest

from strobewave import header as headers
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
