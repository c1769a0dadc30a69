# ----------------------------------------------------------------------------
# test_magic.py    batch Magic runs end without a time limit
# ----------------------------------------------------------------------------

import pytest

from stimlayout import magic


def test_clean_script_reaches_its_end(tmp_path):
    text = magic.run("puts stdout {cell drawn}", tmp_path)
    assert "cell drawn" in text.splitlines()
    assert magic.DONE in text.splitlines()


def test_unparsed_script_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="missing close-brace"):
        magic.run("if {1} {\n    puts stdout open", tmp_path)


def test_script_reads_no_input(tmp_path):
    # Magic's stdin is empty, so a read returns at once instead of waiting
    text = magic.run("puts stdout \"read [gets stdin line]\"", tmp_path)
    assert "read -1" in text.splitlines()


def test_script_that_quits_early_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="stopped before the end"):
        magic.run("puts stdout early\nquit -noprompt\nputs stdout late", tmp_path)
