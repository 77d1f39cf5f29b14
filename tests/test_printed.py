import sys

import pytest

from elvane import files, quantizer

from .conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "rings"))
import page  # noqa: E402


class OwnError(Exception):
    pass


def test_only_echoed_figures_are_read():
    found = files.read_printed((CASES / "ring_run.out").read_text(), "run.log", OwnError)
    assert found == {"disabled_frac": 0.999892, "freq_mhz": 734.05, "swing_frac": 1.1037, "supply_ua": 207.17,
                     "first_stage_ratio": 2.0003, "output_toggles": 1.0, "ring_supply_ua": 151.64}


@pytest.mark.parametrize("value, number", [("-4", -4.0), ("+.5", 0.5), ("3.", 3.0), ("1.5E-3", 1.5e-3),
                                           ("1e308", 1e308)])
def test_every_form_of_a_number_is_read(value, number):
    assert files.read_printed(f"gain = {value}\n", "run.log", OwnError) == {"gain": number}


@pytest.mark.parametrize("value", ["1e309", "-1e309", "nan", "inf", "-inf", "infinity", "1_000", "0x10", "2.3e-1x",
                                   "1..2", "e5"])
def test_a_value_that_is_no_finite_number_names_the_file_and_the_figure(value):
    with pytest.raises(OwnError, match=f"^run.log: gain is printed as '{value}', which is no finite number$"):
        files.read_printed(f"vm_frac = 0.5\ngain = {value}\n", "run.log", OwnError)


@pytest.mark.parametrize("text", ["gain = 1\ngain = 1\n", "gain = 2\nvm_frac = 0.5\ngain = 1\n"])
def test_a_figure_printed_twice_is_refused(text):
    with pytest.raises(OwnError, match="^run.log: gain is printed twice$"):
        files.read_printed(text, "run.log", OwnError)


def test_each_caller_keeps_its_own_error_class():
    text = (CASES / "ring_run_twice.out").read_text()
    with pytest.raises(quantizer.QuantizerError, match="swing_frac is printed twice"):
        quantizer.figures(text, "run.log")
    with pytest.raises(page.PageError, match="swing_frac is printed twice"):
        page.printed(text, "run.log")
    text = (CASES / "ring_run_nan.out").read_text()
    with pytest.raises(quantizer.QuantizerError, match="freq_mhz is printed as 'nan'"):
        quantizer.figures(text, "run.log")
    with pytest.raises(page.PageError, match="freq_mhz is printed as 'nan'"):
        page.printed(text, "run.log")


def test_each_caller_keeps_its_own_required_figures():
    text = (CASES / "ring_run.out").read_text()
    assert page.printed(text, "run.log")["freq_mhz"] == 734.05
    with pytest.raises(quantizer.QuantizerError, match="run.log: no vm_frac, "):
        quantizer.required(quantizer.figures(text, "run.log"), "run.log")
