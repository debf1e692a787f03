# ==========================================================================================
# tests/conftest.py: fixtures shared by the command benches' tests
# ==========================================================================================
import pytest

from tests import ngspice


@pytest.fixture
def header(tmp_path):
    """The typical corner's models, as signoff's header gives them."""
    path = tmp_path / "header.spice"
    path.write_text(ngspice.header() + "\n")
    return path
