"""ngspice runner tests"""

import shutil

import pytest

from mqc import spice


RC = """rc low-pass
v1 a 0 pulse(0 1 0 10p 10p 1n 2n)
r1 a b 1k
c1 b 0 1p
"""


def deck(control):
    return RC + ".control\nset num_threads=1\n" + control + "\n.endc\n.end\n"


@pytest.fixture(autouse=True)
def ngspice_present():
    # fail rather than skip: without ngspice no bench can run
    assert shutil.which("ngspice"), "ngspice is not on the PATH"


# Good runs

def test_clean_run_returns_its_log(tmp_path):
    print("rc transient with one output file")
    text, cpu = spice.run(tmp_path, deck("tran 10p 4n\nwrdata out.dat v(b)\necho \"mark 42\""),
                          outputs=("out.dat",), done_mark="No. of Data Rows", quiet=True)
    assert "mark 42" in text
    assert (tmp_path / "out.dat").is_file()
    assert cpu >= 0


def test_transient_returns_waves(tmp_path):
    print("rc transient through transient()")
    waves = spice.transient(tmp_path, RC + ".tran 10p 4n\n", ["v(a)", "v(b)"], quiet=True)
    assert waves["time"][-1] == pytest.approx(4e-9)
    assert waves["b"].max() < waves["a"].max()


# Failed runs

def test_deck_error_raises(tmp_path):
    print("deck with an unknown subcircuit")
    broken = RC.replace("c1 b 0 1p", "x1 b 0 no_such_cell")
    with pytest.raises(spice.SpiceError, match="no_such_cell"):
        spice.run(tmp_path, broken + ".control\ntran 10p 4n\n.endc\n.end\n",
                  done_mark="No. of Data Rows", quiet=True)


def test_missing_output_raises(tmp_path):
    print("deck that writes no out.dat")
    with pytest.raises(spice.SpiceError, match="out.dat"):
        spice.run(tmp_path, deck("tran 10p 4n"), outputs=("out.dat",),
                  done_mark="No. of Data Rows", quiet=True)


def test_stale_output_is_removed(tmp_path):
    print("out.dat left by an earlier run")
    (tmp_path / "out.dat").write_text("time v(b)\n0 0\n")
    with pytest.raises(spice.SpiceError, match="out.dat"):
        spice.run(tmp_path, deck("tran 10p 4n"), outputs=("out.dat",),
                  done_mark="No. of Data Rows", quiet=True)


def test_abort_with_exit_zero_raises(tmp_path):
    # ngspice exits 0 after 'timestep too small', so the log alone must void the run
    print("log that holds 'timestep too small' after exit 0")
    with pytest.raises(spice.SpiceError, match="(?i)timestep too small"):
        spice.run(tmp_path, deck("tran 10p 4n\necho \"doAnalyses: TRAN:  Timestep too small\""),
                  done_mark="No. of Data Rows", quiet=True)


def test_missing_done_mark_raises(tmp_path):
    print("log without its closing line")
    with pytest.raises(spice.SpiceError, match="did not finish"):
        spice.run(tmp_path, deck("tran 10p 4n"), done_mark="Total analysis time", quiet=True)


# Operating-point messages

def test_gmin_failure_then_source_stepping_passes():
    print("gmin stepping fails, source stepping completes")
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
           "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert not spice.FAILED.search(log)


def test_source_stepping_failure_voids_the_run():
    print("source stepping fails as well")
    log = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
    assert spice.FAILED.search(log)


# Sign-off settings

@pytest.fixture
def settings(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\nosdi /kit/bsimcmg.osdi\n")
    values = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "0.665",
              "SIGNOFF_VT_SIGMA_ONE_FIN": "0.015", "SPICE_USERINIT_DIR": str(init)}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return tmp_path, init


def test_environment_reads_the_settings(settings):
    print("every setting present, with and without the sigma")
    folder, _ = settings
    work, header, netlist, vdd = spice.environment("divider")
    assert (work, header, netlist) == (folder / "run", folder / "header.spice", folder / "cells.spice")
    assert vdd == pytest.approx(0.665)
    *_, sigma = spice.environment("quadrature", sigma=True)
    assert sigma == pytest.approx(0.015)


def test_environment_exits_on_a_missing_setting(settings, monkeypatch):
    print("SIGNOFF_VDD unset, then the sigma unset")
    monkeypatch.delenv("SIGNOFF_VT_SIGMA_ONE_FIN")
    assert len(spice.environment("divider")) == 4
    with pytest.raises(SystemExit, match="quadrature: not set: SIGNOFF_VT_SIGMA_ONE_FIN"):
        spice.environment("quadrature", sigma=True)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(SystemExit, match="divider: not set: SIGNOFF_VDD"):
        spice.environment("divider")


def test_environment_exits_without_the_osdi_model(settings):
    print("user init that does not load the OSDI model")
    _, init = settings
    (init / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(SystemExit, match="does not load the OSDI model"):
        spice.environment("divider")
