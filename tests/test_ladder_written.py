import pytest

from model import blocks
from model.ladder import written_set


def test_each_process_takes_its_own_set():
    text = "tt=binary,ss=A,ff=B"
    assert written_set(text, "tt") == "binary"
    assert written_set(text, "ss") == "A"
    assert written_set(text, "ff") == "B"


@pytest.mark.parametrize("text", ["tt=binary,ss=D", "tt=binary,ss", "=binary", "tt binary", ""])
def test_garbled_mapping_fails(text):
    with pytest.raises(blocks.BlockError):
        written_set(text, "tt")


def test_process_without_a_set_fails():
    with pytest.raises(blocks.BlockError):
        written_set("tt=binary,ff=binary", "ss")
