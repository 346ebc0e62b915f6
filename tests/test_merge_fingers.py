import pytest

from measure import merge_fingers
from measure.merge_fingers import NetlistError

CASE = "tests/cases/merge_fingers_magic.spice"


def merged(path=CASE):
    netlist = merge_fingers.read(path)
    return netlist, *merge_fingers.merge(netlist)


def find(devices, **nets):
    found = [d for d in devices if all(d[key] == value for key, value in nets.items())]
    assert len(found) == 1, found
    return found[0]


def test_parallel_fingers_become_one_device_with_their_junction_sums():
    _, devices, _ = merged()
    pair = find(devices, gate="IN", w=pytest.approx(4e-6))
    assert (pair["drain"], pair["source"], pair["m"]) == ("OUT", "tail", 3)
    # the second finger is drawn the other way round, so its drain side lands in as and ps
    assert pair["m"] * pair["junctions"]["ad"] == pytest.approx(3e-12)
    assert pair["m"] * pair["junctions"]["as"] == pytest.approx(6e-12)
    assert pair["m"] * pair["junctions"]["pd"] == pytest.approx(18e-6)
    assert pair["m"] * pair["junctions"]["ps"] == pytest.approx(32e-6)
    assert pair["extra"] == {"pre_layout": "0"}


def test_unlike_fingers_stay_apart_and_shorted_dummies_go():
    _, devices, _ = merged()
    assert len(devices) == 5
    assert find(devices, gate="IN", w=pytest.approx(2e-6))["m"] == 1
    assert find(devices, gate="BIAS", drain="tail")["l"] == pytest.approx(2e-6)
    # a device with drain and source on one net still loads its gate
    assert find(devices, gate="BIAS", drain="VSS")["m"] == 1
    assert find(devices, model="sg13_lv_pmos")["bulk"] == "VDD"


def test_parallel_capacitors_add_in_either_order():
    _, _, capacitors = merged()
    values = {(a, b): value for a, b, value in capacitors}
    assert values == {("OUT", "VSS"): pytest.approx(4e-15), ("IN", "tail"): pytest.approx(0.4e-15),
                      ("IN", "OUT"): pytest.approx(0.12e-15)}


def test_net_loads_are_kept():
    netlist, devices, capacitors = merged()
    worst, _ = merge_fingers.worst_change(netlist, devices, capacitors)
    assert worst == pytest.approx(0, abs=1e-12)
    loads = merge_fingers.net_loads(capacitors, devices)
    assert loads["OUT"][0] == pytest.approx(4.52e-15)
    assert loads["OUT"][1] == pytest.approx(3e-12 + 0.5e-12 + 1.5e-12)
    assert loads["tail"][1] == pytest.approx(6e-12 + 0.5e-12 + 0.8e-12)


def test_worst_change_names_the_net_that_moved_most_in_either_order():
    netlist, devices, capacitors = merged()
    for first, second in ((0.9, 0.97), (0.97, 0.9)):
        factor = {("OUT", "VSS"): first, ("IN", "tail"): second}
        scaled = [(a, b, value * factor.get((a, b), 1)) for a, b, value in capacitors]
        worst, net = merge_fingers.worst_change(netlist, devices, scaled)
        assert net == ("VSS" if first < second else "tail")
        assert worst == pytest.approx(0.1)


def merged_loads(path):
    """Loads of a written netlist, each merged device counted m times."""
    devices, capacitors = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if line.startswith("Xmerged"):
            params = dict(word.split("=") for word in words[6:])
            devices.append({"drain": words[1], "source": words[3], "m": int(params["m"]),
                            "junctions": {key: float(params[key]) for key in merge_fingers.JUNCTIONS}})
        elif line.startswith("Cmerged"):
            capacitors.append((words[1], words[2], float(words[3])))
    return merge_fingers.net_loads(capacitors, devices)


def test_written_netlist_keeps_every_net_load(tmp_path):
    out = tmp_path / "pair_merged.spice"
    assert merge_fingers.main(["merge_fingers", CASE, str(out)]) == 0
    text = out.read_text()
    assert ".subckt pair IN OUT BIAS VDD VSS" in text and text.rstrip().endswith(".ends pair")
    assert "Rfloat0 net_9_1 0 1e15" in text and "X8 IN net_4_2 VSS rppd" in text
    assert text.count("sg13_lv_") == 5
    _, devices, capacitors = merged()
    expected = merge_fingers.net_loads(capacitors, devices)
    written = merged_loads(out)
    assert set(written) == set(expected)
    for net in expected:
        assert written[net] == pytest.approx(expected[net], rel=1e-5)


def test_missing_or_garbled_netlists_fail(tmp_path):
    with pytest.raises(NetlistError, match="can't read"):
        merge_fingers.read(tmp_path / "none.spice")
    text = open(CASE).read()
    cases = {
        "no_area.spice": text.replace("ad=0.8p ", ""),
        "garbled.spice": text.replace("w=5u", "w=5q"),
        "unended.spice": text.replace(".ends pair", ""),
        "outside.spice": "Cw9 A B 1f\n" + text,
        "multiplied.spice": text.replace("w=5u l=0.3u", "w=5u l=0.3u m=2"),
        "empty.spice": ".subckt pair A\nCw0 A 0 1f\n.ends pair\n",
    }
    for name, body in cases.items():
        path = tmp_path / name
        path.write_text(body)
        with pytest.raises(NetlistError):
            merge_fingers.read(path)
    assert merge_fingers.main(["merge_fingers", str(tmp_path / "garbled.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
