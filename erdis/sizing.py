# ==============================================================================
# sizing.py   Sizing file loader and checks
# ==============================================================================

from pathlib import Path

import yaml

from erdis import kit


class SizingError(ValueError):
    pass


FIELDS = {
    "devices":    ("name", "model", "d", "g", "s", "b", "w", "l", "ng"),
    "capacitors": ("name", "model", "plus", "minus", "w", "l", "units"),
    "resistors":  ("name", "model", "p", "n", "b", "w", "l"),
}

POSITIVE = ("w", "l", "ng", "units")


def load(path):
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise SizingError(f"{path}: cannot read sizing: {error}") from error
    if not isinstance(data, dict):
        raise SizingError(f"{path}: sizing is not a mapping")
    check(data, path)
    return data


def check(data, path="sizing"):
    for key in ("kit", "cell", "ports", *FIELDS):
        if key not in data or data[key] is None:
            raise SizingError(f"{path}: missing '{key}'")
    try:
        kit.check_kit(data["kit"])
    except kit.KitError as error:
        raise SizingError(f"{path}: {error}") from error
    check_part(data, path)

    parts = data.get("parts")
    if parts is None:
        return data
    if not isinstance(parts, dict) or not isinstance(data.get("top"), dict):
        raise SizingError(f"{path}: 'parts' needs a mapping of parts and a 'top'")
    for key in ("cell", "ports"):
        if not data["top"].get(key):
            raise SizingError(f"{path}: top has no '{key}'")
    for name, part in parts.items():
        if not isinstance(part, dict):
            raise SizingError(f"{path}: part {name} is not a mapping")
        for key in ("cell", "ports", *FIELDS):
            if key not in part or part[key] is None:
                raise SizingError(f"{path}: part {name} has no '{key}'")
        check_part(part, f"{path}: part {name}")
    return data


def check_part(data, path):
    names = set()
    for group, fields in FIELDS.items():
        for index, entry in enumerate(data[group]):
            label = entry.get("name", f"{group}[{index}]") if isinstance(entry, dict) else f"{group}[{index}]"
            if not isinstance(entry, dict):
                raise SizingError(f"{path}: {label} is not a mapping")
            for field in fields:
                if field not in entry or entry[field] is None:
                    raise SizingError(f"{path}: {label} has no '{field}'")
            try:
                kit.check_device(entry["model"])
            except kit.KitError as error:
                raise SizingError(f"{path}: {label}: {error}") from error
            for field in POSITIVE:
                if field in entry:
                    value = entry[field]
                    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                        raise SizingError(f"{path}: {label}.{field} must be a positive number, not {value!r}")
            if field_integer(entry, "ng") or field_integer(entry, "units"):
                raise SizingError(f"{path}: {label} needs a whole number of fingers or units")
            if entry["name"] in names:
                raise SizingError(f"{path}: '{entry['name']}' is named twice")
            names.add(entry["name"])


def field_integer(entry, field):
    return field in entry and not isinstance(entry[field], int)
