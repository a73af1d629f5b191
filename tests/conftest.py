import pytest

from knownpad import netlist


@pytest.fixture(scope="session")
def schematic_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "sky130_fd_io__top_gpiov2.spice"
    path.write_text(netlist.schematic())
    return path
