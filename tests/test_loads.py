import pathlib

import pytest

from laotaperosc import loads, model

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# READINGS
def test_core_susceptance_reads_every_code():
    found = loads.core_susceptance((CASES / "load_ac_output.txt").read_text())
    assert found == {0: pytest.approx(2.0e-2, rel=1e-12), 1: pytest.approx(2.03e-2, rel=1e-12),
                     31: pytest.approx(3.1e-2, rel=1e-12)}


def test_core_susceptance_needs_code_zero():
    text = (CASES / "load_ac_output.txt").read_text().replace("code 0 g", "code 2 g")
    with pytest.raises(loads.RunError):
        loads.core_susceptance(text)


def test_bank_bits_in_farads_bit_zero_first():
    bits = loads.bank_bits((CASES / "bank_ac_output.txt").read_text())
    assert bits == pytest.approx((3.5e-15, 7.1e-15, 14.0e-15, 28.1e-15, 56.3e-15), rel=1e-12, abs=0.0)


@pytest.mark.parametrize("case", ["bank_ac_missing_bit.txt", "bank_ac_garbled.txt"])
def test_bank_bits_refuse_bad_output(case):
    with pytest.raises((loads.RunError, ValueError)):
        loads.bank_bits((CASES / case).read_text())


def test_bank_bits_refuse_a_repeated_bit():
    text = (CASES / "bank_ac_output.txt").read_text() + "c_bit2_ff = 1.5e+01\n"
    with pytest.raises(loads.RunError):
        loads.bank_bits(text)


def test_empty_output_is_refused():
    with pytest.raises(loads.RunError):
        loads.bank_bits("")
    with pytest.raises(loads.RunError):
        loads.core_susceptance("")


# DECKS
def test_deck_puts_preamble_after_title(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("* title\n.include ../spice/swo_core.spice\nr1 a 0 1k\n.end\n")
    text = loads.deck(template, ".include header.spice\n")
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1] == ".include header.spice"
    assert lines[2] == f".include {loads.ROOT}/spice/swo_core.spice"


def test_failed_run_is_refused(tmp_path):
    with pytest.raises(loads.RunError):
        loads.run("* broken deck\nx1 a 0 nosuch\n.control\nop\n.endc\n.end\n", tmp_path, "broken")
