import pytest

from oshspur.logicbench import figures


def test_figures_read():
    text = "pass search_tt_n12 band 4\ncases = 32\nfailures = 3\n"
    assert figures(text, ["cases", "failures"]) == {"cases": 32, "failures": 3}


def test_figures_keep_order_of_names():
    text = "failures = 0\ncases = 7\n"
    assert figures(text, ["cases", "failures"]) == {"cases": 7, "failures": 0}
    assert figures(text, ["failures", "cases"]) == {"failures": 0, "cases": 7}


def test_figures_ignore_other_lines():
    text = "in reset: 2 unknown output bits so far\nunknown_outputs = 2\nnote = text\n"
    assert figures(text, ["unknown_outputs"]) == {"unknown_outputs": 2}


@pytest.mark.parametrize("text", [
    "cases = 32\n",
    "",
    "cases = 32\nfailures = x\n",
    "cases = 32\nfailures = 1.5\n",
    "cases = 32\nfailures = 0\nfailures = 0\n",
    "cases = 32\nfailures = -1\n",
])
def test_figures_missing_or_garbled(text):
    with pytest.raises(ValueError):
        figures(text, ["cases", "failures"])
