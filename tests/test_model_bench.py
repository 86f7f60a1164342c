import numpy as np
import pytest

from conftest import CASES, assert_clean_failure
from eupnea import model_bench
from eupnea.model_bench import Corner
from eupnea.wrdata import DataError

HEADER = CASES / "model_bench_header.spice"
NETLIST = CASES / "model_bench_netlist.spice"
VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


@pytest.fixture
def corner(tmp_path, monkeypatch):
    """A corner of stand-in files whose decks come from tests/cases."""
    monkeypatch.setattr(model_bench, "BENCHES", CASES)
    return Corner(HEADER, NETLIST, tmp_path / "run", params={"vicm": 0.95})


# environment

@pytest.mark.parametrize("present, missing", [
    ((), "SIGNOFF_HEADER"),
    (("SIGNOFF_HEADER",), "SIGNOFF_NETLIST"),
    (("SIGNOFF_HEADER", "SIGNOFF_NETLIST"), "SIGNOFF_DIR"),
])
def test_missing_variable_fails(tmp_path, monkeypatch, cli, present, missing):
    values = {"SIGNOFF_HEADER": HEADER, "SIGNOFF_NETLIST": NETLIST, "SIGNOFF_DIR": tmp_path}
    for name in VARIABLES:
        monkeypatch.delenv(name, raising=False)
    for name in present:
        monkeypatch.setenv(name, str(values[name]))
    assert_clean_failure(cli("model_bench"), missing, "is not set")


def test_empty_variable_fails(tmp_path, monkeypatch, cli):
    monkeypatch.setenv("SIGNOFF_HEADER", "")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert_clean_failure(cli("model_bench"), "SIGNOFF_HEADER is not set")


def test_absent_header_fails(tmp_path, monkeypatch, cli):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert_clean_failure(cli("model_bench"), "absent.spice: no such file")


# deck rewriting

def test_deck_takes_the_corner_files(corner):
    path = corner.deck("model_bench_divider")
    assert path == corner.folder / "model_bench_divider.sp"
    lines = path.read_text(encoding="ascii").splitlines()
    source = (CASES / "model_bench_divider.sp").read_text(encoding="ascii").splitlines()

    assert lines[0] == source[0]
    assert lines[1:5] == [f".include {HEADER}", f".include {NETLIST}", f".include {model_bench.PARENT}",
                          f".include {CASES / 'model_bench_source.inc'}"]
    assert model_bench.PARENT.is_absolute() and model_bench.PARENT.is_file()

    # the body stays as written, .ends and .endc too, and only the deck's .end goes
    body = [line for line in source[1:] if not line.startswith((".include", ".end"))
            or line in (".ends", ".endc")]
    assert lines[5:-4] == body
    assert ".param rtop=1k" in body and ".ends" in body and ".endc" in body

    # header parameters, then the corner's own, after the deck's defaults
    assert lines[-4:] == [".param rtop=3k", ".param rbottom=1k", ".param vicm=0.95", ".end"]
    assert lines.count(".end") == 1


def test_absent_deck_fails(corner):
    with pytest.raises(DataError, match="absent.sp"):
        corner.deck("absent")


def test_absent_netlist_fails(tmp_path):
    with pytest.raises(DataError, match="absent.spice: no such file"):
        Corner(HEADER, tmp_path / "absent.spice", tmp_path / "run")


# ngspice runs

def test_run_reads_the_printed_values(corner):
    # the header's rtop=3k must win over the deck's 1k: 750 / 3750, not 750 / 1750
    assert corner.printed("model_bench_divider", "ratio") == [pytest.approx(0.2, abs=1e-9)]
    assert (corner.folder / "model_bench_divider.log").is_file()


def test_value_not_printed_fails(corner):
    with pytest.raises(DataError, match="model_bench_divider: the deck printed no gain"):
        corner.printed("model_bench_divider", "ratio", "gain")


def test_ngspice_exit_status_fails(corner):
    with pytest.raises(DataError, match="model_bench_unknown: ngspice exited with 1, see .*model_bench_unknown.log"):
        corner.run("model_bench_unknown")


def test_ngspice_error_line_fails(corner):
    # this deck prints its ratio and exits 0, but its control block reports an error
    with pytest.raises(DataError, match="model_bench_error: ngspice reported 'Error: "):
        corner.run("model_bench_error")


# parameters from the block decks

class PrintedCorner(Corner):
    """A corner whose runs are already done: the tables sit in its folder and the prints are given."""

    def __init__(self, folder, prints, params=None):
        super().__init__(HEADER, NETLIST, folder, params)
        self.prints = prints

    def run(self, name):
        return dict(self.prints.get(name, {}))


def write_table(path, scale, *vectors):
    columns = []
    for vector in vectors:
        columns.append(scale)
        if np.iscomplexobj(vector):
            columns += [vector.real, vector.imag]
        else:
            columns.append(vector)
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def test_parameters_from_the_block_decks(tmp_path):
    frequency = np.logspace(0, 9, 10)
    loop = 1e8 / (2j * np.pi * frequency + 10)
    zero = np.zeros(len(frequency), dtype=complex)
    folder = tmp_path / "run"
    folder.mkdir()

    # with B = C = D = 0 the Tian probe returns T = A / (1 - A)
    write_table(folder / "loop.txt", frequency, loop / (1 + loop), zero, zero, zero)
    write_table(folder / "aol.txt", np.array([1.0]), np.array([-3.9 + 0j]), np.array([3.9e-3 + 0j]))
    write_table(folder / "noise_spectrum.txt", frequency, np.full(len(frequency), 12e-9),
                np.full(len(frequency), 48e-9))

    prints = {"rnet": {"rin": 4010.0, "rf": 16020.0}, "slew": {"slew_rise": 40.0, "slew_fall": 30.0}}
    p = model_bench.parameters(PrintedCorner(folder, prints, {"rsource": 75}), "tt")

    assert np.allclose(p.loop, loop, rtol=1e-4)
    assert p.a0_db == pytest.approx(60.0, abs=1e-9)
    assert (p.rin, p.rf, p.rs) == (4010.0, 16020.0, 75.0)
    # slew.sp prints V/us
    assert (p.slew_rise, p.slew_fall) == (pytest.approx(40e6), pytest.approx(30e6))
    assert np.allclose(p.noise_density, 12e-9)
    assert np.allclose(p.noise_output, 48e-9)
    assert p.corner == "tt"


RSOURCE_HEADER = """\
* tt rsource=1000
.param MC_MM_SWITCH=0
.include /kit/models.spice
.temp 27
.param vdd=1.8
.param rsource=1000
"""


def header_corner(tmp_path, header, params=None):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "netlist.spice").write_text("* cells\n")
    return Corner(tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "run", params)


# source resistance of the run, from the header

def test_value_comes_from_the_header(tmp_path):
    assert header_corner(tmp_path, RSOURCE_HEADER).value("rsource", 50) == 1000


def test_last_header_line_wins(tmp_path):
    assert header_corner(tmp_path, RSOURCE_HEADER + ".param rsource=200\n").value("rsource", 50) == 200


def test_default_without_a_header_line(tmp_path):
    assert header_corner(tmp_path, RSOURCE_HEADER.replace("rsource", "cload")).value("rsource", 50) == 50


def test_own_value_comes_first(tmp_path):
    assert header_corner(tmp_path, RSOURCE_HEADER, {"rsource": "1k"}).value("rsource", 50) == 1000
    assert header_corner(tmp_path, RSOURCE_HEADER, {"rsource": 75}).value("rsource", 50) == 75


def test_spice_suffix_is_read(tmp_path):
    assert header_corner(tmp_path, RSOURCE_HEADER.replace("=1000", "=0.5k")).value("rsource", 50) == 500


def test_garbled_value_fails(tmp_path):
    with pytest.raises(DataError, match="rsource"):
        header_corner(tmp_path, RSOURCE_HEADER.replace("rsource=1000", "rsource=1OOO")).value("rsource", 50)


def test_missing_header_fails(tmp_path):
    (tmp_path / "netlist.spice").write_text("* cells\n")
    with pytest.raises(DataError, match="no such file"):
        Corner(tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "run")


# input step of the transistor bench

def test_deck_default_reads_the_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "BENCHES", tmp_path)
    (tmp_path / "step.sp").write_text("* step\n.param vdd=1.8\n.param vstep=0.305\n")
    assert model_bench.deck_default("step", "vstep") == pytest.approx(0.305)
    assert model_bench.deck_default("step", "vdd") == pytest.approx(1.8)


@pytest.mark.parametrize("text, message", [
    ("* step\n.param vdd=1.8\n", "no .param vstep"),
    ("* step\n.param vstep=O.3\n", ".param vstep"),
])
def test_deck_default_fails(tmp_path, monkeypatch, text, message):
    monkeypatch.setattr(model_bench, "BENCHES", tmp_path)
    (tmp_path / "step.sp").write_text(text)
    with pytest.raises(DataError, match=message):
        model_bench.deck_default("step", "vstep")


def test_deck_default_without_the_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "BENCHES", tmp_path)
    with pytest.raises(DataError, match="step.sp"):
        model_bench.deck_default("step", "vstep")
