import pytest

from deft_ring import kit, liberty


SMALL = """library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell (pad_in) {
    pin (p2c) {
      direction : "output";
      timing () {
        related_pin : "pad";
        cell_rise (delay_2x3) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.02, 0.04");
          values ( \\
            "1.0, 2.0, 4.0", \\
            "3.0, 4.0, 6.0" \\
          );
        }
        cell_fall (delay_2x3) {
          values ("10, 20, 30", "40, 50, 60");
        }
        rise_transition (delay_2x3) {
          values ("1, 1, 1", "1, 1, 1");
        }
        fall_transition (delay_2x3) {
          values ("2, 2, 2", "2, 2, 2");
        }
      }
    }
  }
}
"""


def small(text=SMALL):
    return liberty.parse(text)


def test_grid_points_and_bilinear_middle():
    rise = liberty.timing_tables(small(), "pad_in", "p2c", "pad")["cell_rise"]
    assert rise.at(0.1, 0.01) == pytest.approx(1.0)
    assert rise.at(0.3, 0.04) == pytest.approx(6.0)
    # halfway in slew and a third of the way in load between 0.02 and 0.04 pF
    assert rise.at(0.2, 0.02 + 0.02 / 3) == pytest.approx(((2.0 + 2.0 / 3) + (4.0 + 2.0 / 3)) / 2)


def test_template_index_stands_where_the_table_has_none():
    fall = liberty.timing_tables(small(), "pad_in", "p2c", "pad")["cell_fall"]
    assert fall.slews == [1.0, 2.0] and fall.loads == [1.0, 2.0, 3.0]
    assert fall.at(2, 3) == 60


@pytest.mark.parametrize("slew, load", [(0.099, 0.02), (0.301, 0.02), (0.2, 0.0099), (0.2, 0.0401)])
def test_a_point_just_outside_the_table_fails(slew, load):
    rise = liberty.timing_tables(small(), "pad_in", "p2c", "pad")["cell_rise"]
    with pytest.raises(liberty.LibertyError, match="outside the table"):
        rise.at(slew, load)


def test_a_table_in_load_by_slew_order_is_refused():
    swapped = SMALL.replace("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
                            "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;")
    with pytest.raises(liberty.LibertyError, match="not slew by load"):
        liberty.timing_tables(small(swapped), "pad_in", "p2c", "pad")


@pytest.mark.parametrize("broken, message", [
    (SMALL.replace('"3.0, 4.0, 6.0" \\\n', ""), "rows of values"),
    (SMALL.replace('"1.0, 2.0, 4.0"', '"1.0, 2.0, x4"'), "not a list of numbers"),
    (SMALL.replace("rise_transition (delay_2x3)", "rise_slew (delay_2x3)"), "expected one rise_transition"),
    (SMALL.replace('related_pin : "pad";', 'related_pin : "c2p";'), "expected one timing arc"),
    (SMALL.replace("cell (pad_in)", "cell (pad_out)"), "expected one cell"),
    (SMALL.replace('index_2 ("0.01, 0.02, 0.04")', 'index_2 ("0.04, 0.02, 0.01")'), "not ascending"),
])
def test_garbled_tables_fail(broken, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.timing_tables(small(broken), "pad_in", "p2c", "pad")


@pytest.mark.parametrize("broken", [SMALL[:-3], SMALL.replace("time_unit :", "time_unit"), SMALL + "}", "@" + SMALL])
def test_garbled_text_fails(broken):
    with pytest.raises(liberty.LibertyError):
        liberty.parse(broken)


def test_other_units_are_refused(tmp_path):
    path = tmp_path / "ps.lib"
    path.write_text(SMALL.replace('"1ns"', '"1ps"'))
    with pytest.raises(liberty.LibertyError, match="units"):
        liberty.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.read(tmp_path / "none.lib")


@pytest.mark.parametrize("corner, name", [
    (("tt", 1.2, 3.3, 25), "sg13g2_io_typ_1p2V_3p3V_25C.lib"),
    (("ss", 1.08, 3.0, 125), "sg13g2_io_slow_1p08V_3p0V_125C.lib"),
    (("ff", 1.32, 3.6, -40), "sg13g2_io_fast_1p32V_3p6V_m40C.lib"),
])
def test_kit_file_of_each_locked_corner(corner, name):
    assert liberty.kit_io_liberty(kit.kit_root(), *corner).name == name


def test_a_corner_the_kit_has_no_file_for_fails():
    with pytest.raises(liberty.LibertyError, match="no IO Liberty file"):
        liberty.kit_io_liberty(kit.kit_root(), "tt", 1.1, 3.3, 25)
    with pytest.raises(liberty.LibertyError, match="process sf"):
        liberty.kit_io_liberty(kit.kit_root(), "sf", 1.2, 3.3, 25)


def test_kit_input_pad_at_its_first_point():
    path = liberty.kit_io_liberty(kit.kit_root(), "tt", 1.2, 3.3, 25)
    tables = liberty.timing_tables(liberty.read(path), "sg13g2_IOPadIn", "p2c", "pad")
    # the first value of each table, as printed in the file
    assert tables["cell_rise"].at(0.12, 0.024) == pytest.approx(0.0829273)
    assert tables["cell_fall"].at(0.12, 0.024) == pytest.approx(0.449604)
