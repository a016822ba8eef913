# ===========================================================================
# record.py: residue record, the measured parameters of one sample
# ===========================================================================
import math
from pathlib import Path

import numpy as np

from model.converter import Converter
from model.stage import FLASH_THRESHOLDS, MERGED_CAPACITORS, SUBADC_THRESHOLDS, Flash, Stage

# plausible ranges; a value outside is a failed measurement
GAIN_RANGE = (0.5, 1.5)
WEIGHT_RANGE = (0.5, 1.5)
OFFSET_RANGE = (-0.5, 0.5)
THRESHOLD_RANGE = (-1.5, 1.5)


class RecordError(Exception):
    pass


def stage_keys(name):
    keys = [f"{name}.gain"]
    keys += [f"{name}.weight{k}" for k in range(1, MERGED_CAPACITORS + 1)]
    keys += [f"{name}.offset"]
    keys += [f"{name}.threshold{j}" for j in range(1, SUBADC_THRESHOLDS.size + 1)]
    return keys


def record_keys():
    flash = [f"flash.threshold{j}" for j in range(1, FLASH_THRESHOLDS.size + 1)]
    return stage_keys("stage1") + stage_keys("stage2") + flash


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------
def stage_values(name, stage):
    values = {f"{name}.gain": stage.gain, f"{name}.offset": stage.offset}
    values.update({f"{name}.weight{k}": w for k, w in enumerate(stage.weights, 1)})
    values.update({f"{name}.threshold{j}": t for j, t in enumerate(stage.thresholds, 1)})
    return values


def write_record(path, converter, title):
    values = stage_values("stage1", converter.stage1)
    values.update(stage_values("stage2", converter.stage2))
    values.update({f"flash.threshold{j}": t for j, t in enumerate(converter.flash.thresholds, 1)})
    lines = [f"# {title}"]
    lines += [f"{key:<20} = {values[key]:.9f}" for key in record_keys()]
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def parse(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"no residue record at {path}: {error}") from error

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        content = line.split("#", 1)[0].strip()
        if not content:
            continue
        key, equals, value = content.partition("=")
        key = key.strip()
        if not equals or not key:
            raise RecordError(f"{path}:{number}: expected 'name = number', got {line!r}")
        if key in values:
            raise RecordError(f"{path}:{number}: {key} is given twice")
        try:
            values[key] = float(value)
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {key} is not a number: {value.strip()!r}") from error
        if not math.isfinite(values[key]):
            raise RecordError(f"{path}:{number}: {key} is not finite")
    return values


def checked(values, path):
    expected = record_keys()
    missing = [key for key in expected if key not in values]
    unknown = [key for key in values if key not in expected]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    if unknown:
        raise RecordError(f"{path}: unknown {', '.join(unknown)}")

    ranges = {"gain": GAIN_RANGE, "weight": WEIGHT_RANGE, "offset": OFFSET_RANGE,
              "threshold": THRESHOLD_RANGE}
    for key, value in values.items():
        kind = key.split(".")[1].rstrip("0123456789")
        low, high = ranges[kind]
        if not low <= value <= high:
            raise RecordError(f"{path}: {key} = {value} lies outside {low} to {high}")
    return values


def read_stage(values, name):
    return Stage(
        thresholds=[values[f"{name}.threshold{j}"] for j in range(1, SUBADC_THRESHOLDS.size + 1)],
        gain=values[f"{name}.gain"],
        weights=[values[f"{name}.weight{k}"] for k in range(1, MERGED_CAPACITORS + 1)],
        offset=values[f"{name}.offset"],
    )


def read_record(path):
    values = checked(parse(path), path)
    flash = Flash([values[f"flash.threshold{j}"] for j in range(1, FLASH_THRESHOLDS.size + 1)])
    return Converter(read_stage(values, "stage1"), read_stage(values, "stage2"), flash)
