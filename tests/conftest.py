import pytest

from trpass import cells
from trpass.netlist import Network


@pytest.fixture(scope="module")
def cell():
    return cells.load("xor2_cpl_1")


@pytest.fixture(scope="module")
def network(cell):
    return Network.from_cell(cell)
