# ===========================================================================
# test_ota_bench.py: OTA device finder on schematic and extracted netlists
# ===========================================================================
import pytest

from arnad.ota_bench import DeviceNotFound, SIGNAL_PATH, find_devices, probed_deck
from arnad.spice import ROOT

PORTS = "VDDA VSS INP INN OUTP OUTN VCM IBIAS P1 P2 PD RDY"
PORT_NAMES = set(PORTS.split())


def extracted_net(net):
    return net if net in PORT_NAMES else net.lower()


def extraction(skip=()):
    """Each signal-path device as two halves, the second with source and drain swapped."""
    lines = [f".subckt ota {PORTS}"]
    number = 0
    for line in (ROOT / "cells" / "ota.spice").read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].lower() not in SIGNAL_PATH or fields[0].lower() in skip:
            continue
        drain, gate, source, bulk = (extracted_net(net) for net in fields[1:5])
        model = fields[5]
        for first, second in ((drain, source), (source, drain)):
            lines.append(f"X{number} {first} {gate} {second} {bulk} {model} ad=1.52p pd=8.38u")
            lines.append("+ as=1.52p ps=8.38u w=8u l=0.25u pre_layout=0")
            number += 1
    lines.append("X99 VDDA PD vddi VDDA sg13_lv_pmos w=10u l=0.2u")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_schematic_devices_are_found_under_their_names():
    chosen = find_devices((ROOT / "cells" / "ota.spice").read_text())
    assert set(chosen) == set(SIGNAL_PATH)
    assert chosen["xm1b"] == ("xm1b", "sg13_lv_pmos", 1)
    assert all(instance == name for name, (instance, _, _) in chosen.items())


def test_split_and_swapped_halves_are_found():
    chosen = find_devices(extraction())
    assert set(chosen) == set(SIGNAL_PATH)
    assert chosen["xm1b"][0] in ("x4", "x5")
    assert chosen["xm1b"][2] == 2
    probe = probed_deck("@n.xota.xm1b.nsg13_lv_pmos[vds]", chosen)
    assert probe == f"@n.xota.{chosen['xm1b'][0]}.nsg13_lv_pmos[vds]"


def test_missing_device_fails():
    with pytest.raises(DeviceNotFound, match="xm7a"):
        find_devices(extraction(skip=("xm7a",)))


def test_halves_of_unequal_size_fail():
    text = extraction().replace("w=8u l=0.25u", "w=4u l=0.25u", 1)
    with pytest.raises(DeviceNotFound, match="xm0 .* differ in size"):
        find_devices(text)


def test_unknown_probe_fails():
    chosen = find_devices(extraction())
    with pytest.raises(DeviceNotFound, match="xm4"):
        probed_deck("@n.xota.xm4.nsg13_lv_pmos[vds]", chosen)
