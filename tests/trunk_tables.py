import pytest

import drawing


def assert_trunks_are_their_blocks_own(devices, trunk_table, blocks, currents):
    """Each trunk carries the current of its own block's devices on its net, and every net of a block that carries
    current has a trunk."""
    for block, trunks in trunk_table.items():
        members = {name: devices[name] for name in blocks[block]}
        own = drawing.net_currents(members, {name: currents[name] for name in blocks[block]})
        for net, _, _, current in trunks:
            assert current == pytest.approx(own.get(net, 0.0)), (block, net)
        missing = {net for net, current in own.items() if current > 0} - {net for net, *_ in trunks}
        assert not missing, (block, missing)
