# ===========================================================================
# ota_bench.py: OTA gain and headroom on any OTA netlist
# ===========================================================================
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from arnad.spice import (ROOT, BenchError, corner_environment, run_ngspice, subckt,
                         write_spiceinit)

DECK = ROOT / "tb" / "ota_ac.sp"
INSTANCE = "xota"
FIGURES = (
    "gain_db", "gain_mid_db", "swing_lo_v", "swing_hi_v", "hr_min_mv",
    "out_cm_err_mv", "out_cm_mv", "beta", "ugf_mhz", "idd_ua", "idd_bench_ua",
)


# ---------------------------------------------------------------------------
# Signal-path devices
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    model: str
    gate: str
    channel: frozenset
    bulk: str


def device(model, drain, gate, source, bulk):
    return Device(model.lower(), gate.lower(), frozenset((drain.lower(), source.lower())),
                  bulk.lower())


# Schematic name, then the connections of cells/ota.spice, which an
# extraction keeps while it renames, splits and swaps the devices.
SIGNAL_PATH = {
    "xm0":   device("sg13_lv_pmos", "TAIL", "VBP",   "VDDI", "VDDI"),
    "xm1a":  device("sg13_lv_pmos", "FA",   "INP",   "TAIL", "TAIL"),
    "xm1b":  device("sg13_lv_pmos", "FB",   "INN",   "TAIL", "TAIL"),
    "xm2a":  device("sg13_lv_pmos", "PA",   "VBQ",   "VDDI", "VDDI"),
    "xm2b":  device("sg13_lv_pmos", "PB",   "VBQ",   "VDDI", "VDDI"),
    "xm3a":  device("sg13_lv_pmos", "X1A",  "VCP",   "PA",   "VDDI"),
    "xm3b":  device("sg13_lv_pmos", "X1B",  "VCP",   "PB",   "VDDI"),
    "xm5a":  device("sg13_lv_nmos", "X1A",  "VCN",   "FA",   "VSS"),
    "xm5b":  device("sg13_lv_nmos", "X1B",  "VCN",   "FB",   "VSS"),
    "xm7a":  device("sg13_lv_nmos", "FA",   "VBL",   "VSS",  "VSS"),
    "xm7b":  device("sg13_lv_nmos", "FB",   "VBL",   "VSS",  "VSS"),
    "xm9a":  device("sg13_lv_pmos", "OUTP", "X1A",   "VDDI", "VDDI"),
    "xm9b":  device("sg13_lv_pmos", "OUTN", "X1B",   "VDDI", "VDDI"),
    "xm11a": device("sg13_lv_nmos", "OUTP", "IBIAS", "VSS",  "VSS"),
    "xm11b": device("sg13_lv_nmos", "OUTN", "IBIAS", "VSS",  "VSS"),
}

# parameters that set a finger's Vdsat; junction areas and perimeters may
# differ between inner and outer fingers
SIZE_PARAMETERS = ("w", "l", "ng", "m")


class DeviceNotFound(BenchError):
    pass


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------
def mos_instances(lines):
    """(name, Device, sizes) of every four-terminal MOS instance.

    The kit's MOS models are subcircuits, so every device is an X line.
    """
    found = []
    for line in lines:
        fields = line.replace(" = ", "=").split()
        if not fields[0].lower().startswith("x"):
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        if len(positional) != 5:
            continue
        drain, gate, source, bulk, model = positional
        if "mos" not in model.lower():
            continue
        sizes = {}
        for field in fields[1:]:
            if "=" in field:
                key, value = field.split("=", 1)
                if key.lower() in SIZE_PARAMETERS:
                    sizes[key.lower()] = spice_number(value)
        sizes.setdefault("ng", 1.0)
        sizes.setdefault("m", 1.0)
        found.append((fields[0].lower(), device(model, drain, gate, source, bulk), sizes))
    return found


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"size {text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# ---------------------------------------------------------------------------
# Device finder
# ---------------------------------------------------------------------------
def find_devices(netlist_text, cell="ota", wanted=SIGNAL_PATH):
    """Instance of the netlist that stands for each wanted device.

    Every instance with the device's model, gate, bulk and drain-source pair
    is one of its fingers or halves. All of them must share one size, so the
    first stands for the rest.
    """
    instances = mos_instances(subckt(netlist_text, cell)[1])
    chosen = {}
    problems = []
    for name, wanted_device in wanted.items():
        candidates = [(instance, sizes) for instance, found, sizes in instances
                      if found == wanted_device]
        if not candidates:
            problems.append(f"{name} ({describe(wanted_device)}): no instance")
            continue
        sizes = {tuple(sorted(size.items())) for _, size in candidates}
        if len(sizes) > 1:
            names = ", ".join(instance for instance, _ in candidates)
            problems.append(f"{name} ({describe(wanted_device)}): instances {names} differ in size")
            continue
        chosen[name] = (candidates[0][0], wanted_device.model, len(candidates))
    if problems:
        raise DeviceNotFound(f".subckt {cell}: " + "; ".join(problems))
    return chosen


def describe(wanted_device):
    channel = "/".join(sorted(wanted_device.channel))
    return f"{wanted_device.model} g={wanted_device.gate} d/s={channel} b={wanted_device.bulk}"


# ---------------------------------------------------------------------------
# Deck writing
# ---------------------------------------------------------------------------
PROBE = re.compile(rf"@n\.{INSTANCE}\.(\w+)\.n(\w+)\[", re.IGNORECASE)


def probed_deck(template, chosen):
    """The deck with each schematic probe moved to the instance found."""
    def rename(match):
        schematic, model = match.group(1).lower(), match.group(2).lower()
        if schematic not in chosen:
            raise DeviceNotFound(f"the deck probes {schematic}, which the bench does not look for")
        instance, found_model, _ = chosen[schematic]
        if found_model != model:
            raise DeviceNotFound(f"the deck probes {schematic} as {model}, the netlist has {found_model}")
        return f"@n.{INSTANCE}.{instance}.n{model}["

    return PROBE.sub(rename, template)


def write_deck(folder, env, chosen):
    title, body = DECK.read_text().split("\n", 1)
    text = f"""{title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
{probed_deck(body, chosen)}"""
    (folder / "ota_ac.sp").write_text(text)


# ---------------------------------------------------------------------------
# Deck report
# ---------------------------------------------------------------------------
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s+=\s+(\S+)")
REMARKS = ("segment from", "worst headroom", "ota_ac:")


def deck_report(log_path):
    """The deck's figures and remarks, in the order that ngspice printed them.

    A figure is a line that starts 'name = number', as for a plain deck, so the
    measures' own lines (probe, vs0, t10, iavg, ...) are passed on too.
    """
    report = []
    names = set()
    for line in Path(log_path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                float(match.group(2))
            except ValueError:
                continue
            report.append(f"{match.group(1)} = {match.group(2)}")
            names.add(match.group(1))
        elif line.startswith(REMARKS):
            report.append(line)
    return report, names


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    try:
        env = corner_environment()
        folder = Path(env["SIGNOFF_DIR"])
        chosen = find_devices(Path(env["SIGNOFF_NETLIST"]).read_text())
        for name, (instance, _, count) in chosen.items():
            print(f"{name} probed at {instance} ({count} found)")

        write_spiceinit(folder)
        write_deck(folder, env, chosen)
        run_ngspice(folder, "ota_ac.sp")
        report, names = deck_report(folder / "ngspice.log")
        print("\n".join(report))
        missing = [name for name in FIGURES if name not in names]
        if missing:
            raise BenchError(f"no {', '.join(missing)} in {folder / 'ngspice.log'}")
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
