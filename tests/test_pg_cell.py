import pytest

from afkeep import cells, circuit
from afkeep.cells import pg

PAIRS = {"GX": "GR", "GX_N": "GR", "PX": "PR", "PX_N": "PR"}


@pytest.fixture(scope="module")
def described():
    return circuit.parse("afkeep_pg_1", pg.PG_1)


def pulldown_paths(circuit, node):
    """Every path of NMOS from a node to VSS, as lists of devices from the node down."""
    nmos = [device for device in circuit.devices if device.kind == "nmos"]
    found = []

    def walk(net, path):
        if net == "VSS":
            found.append(path)
            return
        for device in nmos:
            if device in path or net not in (device.drain, device.source):
                continue
            other = device.source if device.drain == net else device.drain
            if other in PAIRS:
                continue
            walk(other, path + [device])

    walk(node, [])
    return found


def precharge_stacks(circuit, node, reset):
    """The gates of the PMOS between VDD and each precharge device of a node, from VDD down."""
    pmos = [device for device in circuit.devices if device.kind == "pmos"]
    stacks = []
    for device in pmos:
        if device.gate != reset or node not in (device.drain, device.source):
            continue
        net = device.source if device.drain == node else device.drain
        gates, below = [], device
        while net != "VDD":
            above = [other for other in pmos if other.gate not in ("VSS", reset) and net in (other.drain, other.source)
                     and other is not below]
            assert len(above) == 1, f"{node}: no single lockout device above {net}"
            gates.insert(0, above[0].gate)
            net = above[0].source if above[0].drain == net else above[0].drain
            below = above[0]
        stacks.append(gates)
    return stacks


def test_description_has_the_ports(described):
    assert described.ports == ("A", "A_N", "B", "B_N", "G", "G_N", "P", "P_N", "VDD", "VSS")


@pytest.mark.xfail(reason="afkeep_pg_1 is not registered: its layout did not route within the router's rip-up limit", strict=True)
def test_cell_is_registered_as_a_dual_rail_domino_cell():
    cell = cells.get("afkeep_pg_1")
    assert cell.kind == "domino"
    assert cell.inputs == ("A", "A_N", "B", "B_N")
    assert cell.legal == cells.DUAL_RAIL
    assert cell.outputs == {"G": "A & B", "G_N": "A_N | B_N", "P": "A & B_N | A_N & B", "P_N": "A & B | A_N & B_N"}
    assert cell.sites == pg.PG_SITES == pg.P_HALF_SITES + pg.G_HALF_SITES


@pytest.mark.parametrize("node", sorted(PAIRS))
def test_every_pulldown_path_has_two_devices(described, node):
    paths = pulldown_paths(described, node)
    assert paths
    assert {len(path) for path in paths} == {2}


@pytest.mark.parametrize("node, paths", [
    ("GX", {("A", "B")}),
    ("GX_N", {("A_N", "B"), ("B_N", "VDD")}),
    ("PX", {("A_N", "B"), ("A", "B_N")}),
    ("PX_N", {("A", "B"), ("A_N", "B_N")}),
])
def test_pulldowns_compute_the_rails(described, node, paths):
    assert {tuple(device.gate for device in path) for path in pulldown_paths(described, node)} == paths


def test_p_pair_shares_its_feet(described):
    feet = {path[-1].name for node in ("PX", "PX_N") for path in pulldown_paths(described, node)}
    assert feet == {"MNPB", "MNPBN"}
    for foot in feet:
        users = {node for node in ("PX", "PX_N") for path in pulldown_paths(described, node) if path[-1].name == foot}
        assert users == {"PX", "PX_N"}


@pytest.mark.parametrize("node, gates", [
    ("GX", ["B"]),
    ("GX_N", ["B", "B_N"]),
    ("PX", ["B", "B_N"]),
    ("PX_N", ["B", "B_N"]),
])
def test_lockouts_are_gated_as_described(described, node, gates):
    stacks = precharge_stacks(described, node, PAIRS[node])
    assert stacks
    assert all(stack == gates for stack in stacks)


@pytest.mark.parametrize("node", sorted(PAIRS))
def test_lockout_rails_are_those_next_to_vss(described, node):
    feet = {path[-1].gate for path in pulldown_paths(described, node)} - {"VDD"}
    paths = pulldown_paths(described, node)
    # the pad path of GX_N is cut by B_N, the gate above its always-on foot
    feet |= {path[-2].gate for path in paths if path[-1].gate == "VDD"}
    for stack in precharge_stacks(described, node, PAIRS[node]):
        assert set(stack) == feet
        assert all(any(device.gate in stack for device in path) for path in paths)


@pytest.mark.parametrize("node", sorted(PAIRS))
def test_each_node_has_a_keeper_and_a_restorer(described, node):
    partner = node[:-2] if node.endswith("_N") else f"{node}_N"
    keepers = [device for device in described.devices if device.kind == "pmos" and device.gate == partner
               and node in (device.drain, device.source) and "VDD" in (device.drain, device.source)]
    restorers = [device for device in described.devices if device.kind == "pmos" and device.gate == "VSS"
                 and node in (device.drain, device.source)]
    assert len(keepers) == 1
    assert len(restorers) == 1


def test_output_inverters_lean_to_the_nmos(described):
    for output, node in (("G", "GX"), ("G_N", "GX_N"), ("P", "PX"), ("P_N", "PX_N")):
        inverter = [device for device in described.devices if device.gate == node and output in
                    (device.drain, device.source)]
        widths = {device.kind: device.width for device in inverter}
        assert widths["nmos"] >= widths["pmos"]


def test_chains_place_every_device_once(described):
    chains = [items for _, items, _ in pg.P_HALF_P + pg.G_HALF_P] + [items for _, items, _, _ in pg.P_HALF_N + pg.G_HALF_N]
    placed = {}
    for items in chains:
        for item in items[1::2]:
            placed[item] = placed.get(item, 0) + 1
    assert placed == {device.name: device.fingers for device in described.devices}


def test_bars_nest_inside_each_other():
    assert list(pg.BAR_HEIGHTS) == sorted(pg.BAR_HEIGHTS)
    assert sorted(pg.BARS) == sorted(pg.INPUTS)


@pytest.mark.xfail(reason="afkeep_pg_1 is not registered: its layout did not route within the router's rip-up limit", strict=True)
def test_layout_has_every_pin(library):
    canvas = library["gds/afkeep_pg_1.gds"]
    assert canvas.width == pytest.approx(pg.PG_SITES * 0.48)
    for net in ("A", "A_N", "B", "B_N", "G", "G_N", "P", "P_N"):
        assert net in canvas.pins
