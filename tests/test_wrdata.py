import numpy as np
import pytest

from conftest import run_ngspice
from eupnea.wrdata import DataError, read_json, read_wrdata, spice_number

RC = 1e3 * 1e-12


# files written by ngspice

@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    return run_ngspice("wrdata_layout.cir", tmp_path_factory.mktemp("wrdata_layout"))


def test_transient_vectors_share_the_scale(layouts):
    one = read_wrdata(layouts / "tran_one.txt", 1)
    two = read_wrdata(layouts / "tran_two.txt", 2)
    three = read_wrdata(layouts / "tran_three.txt", 3)

    assert np.array_equal(one.scale, two.scale) and np.array_equal(one.scale, three.scale)
    assert np.array_equal(one.vectors[0], two.vectors[0])
    np.testing.assert_allclose(three.vectors[2], three.vectors[1] - three.vectors[0], atol=2e-8)

    # the pulse source is 0 before 1 ns and 1 from 2 ns to 7 ns
    source = two.vectors[1]
    assert np.all(source[two.scale < 0.99e-9] == 0)
    assert np.all(source[(two.scale > 2.01e-9) & (two.scale < 6.99e-9)] == 1)
    assert two.scale[-1] == pytest.approx(10e-9)


def test_complex_vectors_match_the_rc_response(layouts):
    table = read_wrdata(layouts / "ac_two.txt", 2, complex_values=True)
    expected = 1 / (1 + 2j * np.pi * table.scale * RC)
    np.testing.assert_allclose(table.vectors[0], expected, rtol=1e-7)
    np.testing.assert_allclose(table.vectors[1], 1)
    assert table.scale[0] == pytest.approx(1e6) and table.scale[-1] == pytest.approx(1e10)


@pytest.mark.parametrize("name, message", [
    ("ac_two_single.txt", "5 columns, expected 6"),
    ("ac_two_names.txt", "line 1: could not convert string 'frequency'"),
    ("ac_two_single_names.txt", "line 1: could not convert string 'frequency'"),
])
def test_single_scale_and_names_are_refused(layouts, name, message):
    with pytest.raises(DataError, match=message):
        read_wrdata(layouts / name, 2, complex_values=True)


def test_wrong_count_or_kind_fails(layouts):
    with pytest.raises(DataError, match="columns"):
        read_wrdata(layouts / "ac_two.txt", 1, complex_values=True)
    with pytest.raises(DataError, match="columns"):
        read_wrdata(layouts / "tran_two.txt", 1)
    with pytest.raises(DataError, match="scale column"):
        read_wrdata(layouts / "tran_three.txt", 2, complex_values=True)


# hand-made files

GOOD = " 0.0e+00  1.0e+00  0.0e+00  2.0e+00 \n 1.0e-09  3.0e+00  1.0e-09  4.0e+00 \n"


def write(tmp_path, text, mode="w"):
    path = tmp_path / "data.txt"
    if mode == "wb":
        path.write_bytes(text)
    else:
        path.write_text(text)
    return path


def test_good_file(tmp_path):
    table = read_wrdata(write(tmp_path, GOOD), 2)
    assert list(table.scale) == [0, 1e-9]
    assert list(table.vectors[0]) == [1, 3] and list(table.vectors[1]) == [2, 4]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("  \n\n", "empty"),
    (GOOD.replace("3.0e+00", "3.0x+00"), "line 2: could not convert string '3.0x"),
    (GOOD.replace("3.0e+00", "1_0"), "line 2: could not convert string '1_0'"),
    (GOOD.replace("3.0e+00", "nan"), "line 2: .* not finite"),
    (GOOD.replace("3.0e+00", "-inf"), "not finite"),
    (GOOD + " 2.0e-09  5.0e+00  2.0e-09 \n", "line 3: the number of columns changed from 4 to 3"),
    (GOOD.replace("\n 1.0", "\n\n 1.0"), "line 2: empty line"),
    (GOOD.replace(" 1.0e-09  4.0", " 2.0e-09  4.0"), "scale column of vector 2"),
    (GOOD + " 1.0e-09  5.0e+00  1.0e-09  6.0e+00 \n", "line 3: scale is not strictly increasing"),
    (" time v(a) time \n" + GOOD, "line 1: could not convert string 'time'"),
    (" time v(a) \n" + GOOD, "line 1: could not convert string 'time'"),
    (" 0.0e+00  1.0e+00  0.0e+00  2.0e+00  3.0e+00 \n", "5 columns, expected 4"),
])
def test_bad_file_fails(tmp_path, text, message):
    with pytest.raises(DataError, match=message):
        read_wrdata(write(tmp_path, text), 2)


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("3.0e+00", "3.0x+00"),
    GOOD + " 2.0e-09  5.0e+00  2.0e-09 \n",
    GOOD.replace("3.0e+00", "inf"),
    b"\xff\xfe\x00\x01",
])
def test_failure_is_one_line_naming_the_file(tmp_path, text):
    path = write(tmp_path, text, "wb" if isinstance(text, bytes) else "w")
    with pytest.raises(DataError) as raised:
        read_wrdata(path, 2)
    message = str(raised.value)
    assert message.startswith(f"{path}: ") and "\n" not in message


def test_binary_and_missing_files_fail(tmp_path):
    with pytest.raises(DataError, match="not a text file"):
        read_wrdata(write(tmp_path, b"\xff\xfe\x00\x01", "wb"), 1)
    with pytest.raises(DataError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", 1)


# JSON files

def test_json_object_is_read(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text('{"gain": -3.95}')
    assert read_json(path, "figure file") == {"gain": -3.95}


@pytest.mark.parametrize("text, words", [
    (None, "no such figure file"), (b"\xff\xfe{", "cannot read the figure file"),
    ('{"gain": ', "figures.json: not JSON: .* at line 1"), ("[1, 2]", "expected an object as the figure file")])
def test_bad_json_file_fails(tmp_path, text, words):
    path = tmp_path / "figures.json"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    with pytest.raises(DataError, match=words):
        read_json(path, "figure file")


# SPICE numbers

@pytest.mark.parametrize("text, value", [
    ("50n", 50e-9), ("350ns", 350e-9), ("1.5meg", 1.5e6), ("2k", 2e3), ("1e-9", 1e-9),
    ("20N", 20e-9), (".5p", 0.5e-12), ("1m", 1e-3), ("10Hz", 10.0),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["35On", "abc", "", "1e", "50n5", "1MHz"])
def test_spice_number_rejects(text):
    with pytest.raises(ValueError):
        spice_number(text)
