import pytest

from cellgen.cdl import CdlError, read

CASES = "tests/cases"


def test_reads_the_test_inverter():
    circuit = read(f"{CASES}/inverter.cdl")
    assert circuit.name == "test_inv"
    assert circuit.ports == ["A", "Y", "VDD", "VSS"]
    assert [(d.name, d.kind, d.w, d.l) for d in circuit.devices] == [
        ("MN", "nmos", 740, 130), ("MP", "pmos", 1120, 130)]


def test_reads_the_reference_shifter():
    circuit = read("cells/chb_lsup_dcvs_1/chb_lsup_dcvs_1.cdl")
    assert circuit.ports == ["A", "X", "VDDL", "VDD", "VSS"]
    assert {d.name for d in circuit.devices} == {"MPI", "MNI", "MN1", "MN2", "MP1", "MP2", "MPO", "MNO"}


def test_garbled_line_names_file_and_line():
    with pytest.raises(CdlError, match=r"garbled_width\.cdl:4: cannot read the value '0\.74q'"):
        read(f"{CASES}/garbled_width.cdl")


def test_unknown_line_fails():
    with pytest.raises(CdlError, match=r"garbled_line\.cdl:3: cannot read the line"):
        read(f"{CASES}/garbled_line.cdl")


def test_missing_ends_fails():
    with pytest.raises(CdlError, match="has no .ENDS"):
        read(f"{CASES}/no_ends.cdl")
